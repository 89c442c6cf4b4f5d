"""Second-order incremental loop of the fast and fine modes, cycle by cycle."""
import numpy as np

CYCLES = {"fast": 32, "fine": 128}
FEED = 0.5                         # C21 over Cint2, and the comparator's weight of x2
C21_UNITS = 4
CINT2_UNITS = 8
BOLTZMANN = 1.380649e-23


def weight(cycles):
    """R per unit of density: (N + 1) (N + 2) / 2.

    The controller adds the running count of ones into R once a cycle. The first cycle's packet
    follows the cleared decision, and the last decision is counted but never fed back, so R is the
    fed-back sum of N + 1 cycles, not N (N + 1) / 2 D.
    """
    return (cycles + 1) * (cycles + 2) / 2


def accumulate(after_zero, after_one, start, limit, cycles, start2=0.0, step2=0.0, feed=FEED,
               noise=None, rng=None):
    """R of every element of the broadcast inputs.

    x1 moves as in the first-order mode. C21 samples x1 at the end of P2 and dumps it onto Cint2 in
    the next P1, so x2 gains feed x1 one cycle late, plus step2. The comparator decides on
    x1 + feed x2 at the end of P2, and the decision sets x1's packet of the next cycle.
    after_zero and after_one are x1's change in a cycle after a decision of 0 and of 1 (drift
    included), start and start2 the integrators' levels after the reset, step2 x2's own change a
    cycle, limit the comparator's threshold on x1 + feed x2. noise is a pair of rms sizes, of x1's
    and of x2's kT/C noise a cycle, drawn from rng.
    """
    if cycles < 1:
        raise ValueError("a conversion needs at least one cycle")
    if noise is not None and rng is None:
        raise ValueError("noise needs a seeded generator")
    shape = np.broadcast(after_zero, after_one, start, limit, start2, step2, feed).shape
    x1 = np.broadcast_to(start, shape).astype(float)
    x2 = np.broadcast_to(start2, shape).astype(float)
    one = np.zeros(shape, bool)
    ones = np.zeros(shape, np.int64)
    total = np.zeros(shape, np.int64)
    for _ in range(cycles):
        x2 = x2 + feed * x1 + step2
        x1 = x1 + np.where(one, after_one, after_zero)
        if noise is not None:
            x1 = x1 + rng.normal(0.0, 1.0, shape) * noise[0]
            x2 = x2 + rng.normal(0.0, 1.0, shape) * noise[1]
        one = x1 + feed * x2 > limit
        ones += one
        total += ones
    return total


def convert(dv, vbe, a0, a1, b, cu_over_cint, cycles, start=0.0, step=0.0, threshold=0.0, start2=0.0,
            step2=0.0):
    """R of one conversion with the first-order loop's arguments (see loop.convert)."""
    after_zero = (a0 * dv - b * vbe) * cu_over_cint + step
    after_one = (a1 * dv - b * vbe) * cu_over_cint + step
    return int(accumulate(after_zero, after_one, start, threshold, cycles, start2, step2))


def mean_r(density, feedback, cycles, step=0.0, start=0.0, step2=0.0, start2=0.0, threshold=0.0, feed=FEED):
    """R without quantization, from the loop's charge balance.

    feedback is x1's step between a decision of 0 and of 1, (a0 - a1) Cu dV / Cint. The reset levels
    and x2's drift enter through x2. On average x1 sits at -step2 / feed, so that x2 stops drifting,
    and x1 + feed x2 at the threshold, so x2 ends near threshold / feed + step2 / feed^2.
    """
    balanced = np.asarray(density) + np.asarray(step) / feedback
    held = threshold / feed + step2 / feed ** 2
    return (weight(cycles) * balanced
            + (cycles + 2) * (np.asarray(start) + np.asarray(step2) / feed) / feedback
            + (np.asarray(start2) - held) / (feed * feedback))


def noise_sizes(kelvin, top_units, cint_units, unit_cap):
    """rms kT/C noise a cycle of x1 and of x2 (V), an estimate from the capacitor sizes.

    The first integrator's input node (top_units of Cu with Cint) and C21 are each sampled twice a
    cycle. The OTAs' own noise is left out, so these are estimates, not .noise results.
    """
    kelvin = np.asarray(kelvin, float)
    first = np.sqrt(2 * BOLTZMANN * kelvin * top_units * unit_cap) / (cint_units * unit_cap)
    second = np.sqrt(2 * BOLTZMANN * kelvin * C21_UNITS * unit_cap) / (CINT2_UNITS * unit_cap)
    return first, second

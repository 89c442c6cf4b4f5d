"""Error after a one-point trim over many chips with mismatch, kT/C noise and quantization."""
from dataclasses import dataclass

import numpy as np

from . import kit
from .decode import READING_STEPS, decode, reading_code

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GROUP_UNITS = (16, 8, 8, 4, 2, 1)          # DV5 .. DV0
VBE_GROUP_UNITS = (2, 1)                   # VB1, VB0
CINT_UNITS = 8
UNIT_CAP = 25e-15
TRIM_STEP = 1 / 16                         # C, the unit of TRIM and READING
TRIM_RANGE = 127
MIRROR_WIDTH = 1.5                         # each front-end mirror unit is two stacked pfets of this size
MIRROR_LENGTH = 20.0


def groups(units):
    """Groups of the delta-VBE bank (DV5 to DV0) that make up a unit count, as the controller enables them."""
    enabled = []
    rest = units
    for size in (16, 8, 8):
        on = rest >= size
        enabled.append(on)
        rest -= size if on else 0
    return enabled + [bool(rest & 4), bool(rest & 2), bool(rest & 1)]


@dataclass
class Chips:
    """Per-chip draws, each an array over chips."""
    dv_offset: np.ndarray      # delta-VBE error at 27 C (V)
    dv_slope: np.ndarray       # its change per K (V/K)
    vbe_offset: np.ndarray     # VBE error at 27 C (V)
    vbe_slope: np.ndarray      # its change per K (V/K)
    group_caps: np.ndarray     # chips x 6, delta-VBE groups in units of Cu
    vbe_caps: np.ndarray       # chips x 2, VBE groups in units of Cu
    cint: np.ndarray           # in units of Cu
    drift: np.ndarray          # added to the integrator's drift per cycle (V)
    threshold: np.ndarray      # added to the comparator threshold (V)


def draw(count, seed, front_covariance, drift_sigma=0.0, threshold_sigma=0.0):
    """Front-end, capacitor, drift and threshold mismatch of each chip.

    front_covariance is the 4 x 4 covariance of the front-end errors' lines in temperature
    (delta-VBE offset and slope, VBE offset and slope). The capacitors take the kit's Pelgrom
    coefficient for the MIM units.
    """
    covariance = np.asarray(front_covariance, float)
    if covariance.shape != (4, 4) or not np.all(np.isfinite(covariance)) or not np.allclose(covariance, covariance.T):
        raise ValueError("front-end covariance must be a finite, symmetric 4 x 4 matrix")
    eigenvalues = np.linalg.eigvalsh(covariance)
    if np.any(eigenvalues < -1e-9 * max(eigenvalues.max(), 0.0)):
        raise ValueError("front-end covariance has a negative variance")
    if not (drift_sigma >= 0 and threshold_sigma >= 0):
        raise ValueError("a sigma cannot be negative")
    rng = np.random.default_rng(seed)
    front = rng.multivariate_normal(np.zeros(4), covariance, count, method="eigh")
    cap_sigma = kit.mim_sigma(3.5, 3.5)
    caps = 1.0 + rng.normal(0.0, cap_sigma, (count, 42 + CINT_UNITS))
    edges = np.cumsum((0,) + GROUP_UNITS + VBE_GROUP_UNITS + (CINT_UNITS,))
    sums = np.array([caps[:, a:b].sum(axis=1) for a, b in zip(edges[:-1], edges[1:])]).T
    return Chips(*front.T, group_caps=sums[:, :6], vbe_caps=sums[:, 6:8], cint=sums[:, 8],
                 drift=rng.normal(0.0, drift_sigma, count), threshold=rng.normal(0.0, threshold_sigma, count))


def nominal(count=1):
    return Chips(*np.zeros((4, count)), np.tile(np.array(GROUP_UNITS, float), (count, 1)),
                 np.tile(np.array(VBE_GROUP_UNITS, float), (count, 1)), np.full(count, float(CINT_UNITS)),
                 *np.zeros((2, count)))


def along(front, name, temps, count):
    """A front-end level at the given temperatures, one row for all chips or one row a chip."""
    values = np.asarray(front[name], float)
    if values.ndim == 1:
        return np.interp(temps, front["temp"], values)[None, :]
    if values.shape[0] != count:
        raise ValueError(f"front end {name} has {values.shape[0]} rows for {count} chips")
    return np.array([np.interp(temps, front["temp"], row) for row in values])


def counts(chips, front, subrange, temps, idle, threshold, noise_seed=None, cycles=128):
    """Counts of every chip at every temperature in one sub-range: an array chips x temperatures.

    The loop runs cycle by cycle with each chip's own capacitor sums. The front end's dv and vbe are
    either shared or one row a chip. idle maps a temperature to the reset level and the drift per
    cycle of the integrator output.
    """
    temps = np.asarray(temps, float)
    kelvin = temps + 273.15
    offset = (temps - 27.0)[None, :]
    dv = along(front, "dv", temps, len(chips.cint)) + chips.dv_offset[:, None] + chips.dv_slope[:, None] * offset
    vbe = along(front, "vbe", temps, len(chips.cint)) + chips.vbe_offset[:, None] + chips.vbe_slope[:, None] * offset
    cap_after_zero = chips.group_caps @ np.array(groups(subrange.a0)) / chips.cint
    cap_after_one = chips.group_caps @ np.array(groups(subrange.a1)) / chips.cint
    vbe_bits = np.array([bool(subrange.b & 2), bool(subrange.b & 1)])
    cap_vbe = chips.vbe_caps @ vbe_bits / chips.cint
    start = np.interp(temps, idle["temp"], idle["start"])[None, :]
    step = np.interp(temps, idle["temp"], idle["step"])[None, :] + chips.drift[:, None]
    limit = np.interp(temps, idle["temp"], threshold)[None, :] + chips.threshold[:, None]
    # kT/C noise of the charge on the integrator's input node, sampled twice a cycle
    top = (42 + CINT_UNITS) * UNIT_CAP
    noise_sigma = np.sqrt(2 * BOLTZMANN * kelvin * top)[None, :] / (CINT_UNITS * UNIT_CAP)
    rng = np.random.default_rng(noise_seed) if noise_seed is not None else None

    u = np.broadcast_to(start, dv.shape).copy()
    one = np.zeros(dv.shape, bool)
    ones = np.zeros(dv.shape, int)
    for _ in range(cycles):
        gain = np.where(one, cap_after_one[:, None], cap_after_zero[:, None])
        u = u + gain * dv - cap_vbe[:, None] * vbe + step
        if rng is not None:
            u = u + rng.normal(0.0, 1.0, u.shape) * noise_sigma
        one = u > limit
        ones += one
    return ones


def readings(count_array, range_name, table):
    """READING in C, as the controller computes it where its constants exist."""
    if table.fixed and range_name in table.fixed:
        return reading_code(count_array, table.fixed[range_name]) / READING_STEPS
    return np.round(decode(count_array, range_name, table) / TRIM_STEP) * TRIM_STEP


def error_after_trim(chips, fronts, table, idle, threshold, temps, trim_temp=27.0, noise_seed=1, trim=None):
    """Worst error after a one-point trim at trim_temp, over chips, sub-ranges and temperatures.

    The trim reading is taken in the sub-range whose core holds trim_temp, unless each chip's TRIM
    word (1/16 C) is given. Every sub-range is then read over the part of its guarded span inside temps.
    """
    if trim is None:
        trim_range = next(r for r in table.ranges if r.core[0] <= trim_temp <= r.core[1])
        at_trim = readings(counts(chips, fronts[trim_range.name], trim_range, [trim_temp], idle, threshold,
                                  noise_seed), trim_range.name, table)[:, 0]
        trim = np.clip(np.round((trim_temp - at_trim) / TRIM_STEP), -TRIM_RANGE - 1, TRIM_RANGE) * TRIM_STEP
    else:
        trim = np.asarray(trim, float) * TRIM_STEP
        if trim.shape != chips.cint.shape:
            raise ValueError(f"{trim.size} trim words for {chips.cint.size} chips")
    worst = np.zeros(len(trim))
    per_range = {}
    for subrange in table.ranges:
        inside = temps[(temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])]
        if len(inside) == 0:
            continue
        reading = readings(counts(chips, fronts[subrange.name], subrange, inside, idle, threshold,
                                  noise_seed), subrange.name, table)
        error = np.abs(reading + trim[:, None] - inside[None, :])
        per_range[subrange.name] = float(error.max())
        worst = np.maximum(worst, error.max(axis=1))
    return worst, per_range

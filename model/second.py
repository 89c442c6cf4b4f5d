"""Fast and fine modes over many chips: R, READING, the trim of each mode and the error after it."""
from dataclasses import dataclass

import numpy as np

from . import kit, loop2, subranges
from .chips import CINT_UNITS, TRIM_RANGE, TRIM_STEP, UNIT_CAP, along, groups
from .decode import READING_STEPS, decode, reading_code_r

MODES = {1: "fast", 2: "fine"}
TRIM_READINGS = {"fast": 8, "fine": 1}    # fast readings carry 0.14 C of noise, so the trim takes a mean
TOP_UNITS = 42 + CINT_UNITS
READING_LIMITS = (-2048, 2047)


def mode_name(mode):
    if mode in MODES.values():
        return mode
    if mode in MODES:
        return MODES[mode]
    raise ValueError(f"{mode!r} is not a second-order mode (1 fast, 2 fine)")


@dataclass
class Second:
    """Per-chip draws of the second-order loop, each an array over chips."""
    first_offset: np.ndarray   # first ota's offset (V), seen by the comparator on OUT1 in P2
    second_offset: np.ndarray  # second ota's offset (V), on OUT2 and in every packet of C21
    feed: np.ndarray           # C21 over Cint2
    drift2: np.ndarray         # added to integrator2's injection a cycle (V)


def draw(count, seed, offset_sigma, drift_sigma=0.0):
    """Both otas' offsets, integrator2's injection, and C21 and Cint2 from the kit's MIM mismatch."""
    for sigma in (offset_sigma, drift_sigma):
        if not (np.isfinite(sigma) and sigma >= 0):
            raise ValueError("a sigma must be a finite, non-negative voltage")
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, offset_sigma, (2, count))
    units = 1.0 + rng.normal(0.0, kit.mim_sigma(3.5, 3.5), (count, loop2.C21_UNITS + loop2.CINT2_UNITS))
    feed = units[:, :loop2.C21_UNITS].sum(axis=1) / units[:, loop2.C21_UNITS:].sum(axis=1)
    return Second(offsets[0], offsets[1], feed, rng.normal(0.0, drift_sigma, count))


def nominal(count=1, first_offset=0.0, second_offset=0.0):
    return Second(np.full(count, float(first_offset)), np.full(count, float(second_offset)),
                  np.full(count, loop2.FEED), np.zeros(count))


def at(levels, name, temps):
    """A loop level at the given temperatures, one row for all chips."""
    return np.interp(temps, levels["temp"], levels[name])[None, :]


def residues(chips, second, front, subrange, temps, levels, threshold, cycles, noise_seed=None):
    """R of every chip at every temperature in one sub-range: an array chips x temperatures.

    chips holds the first-order draws (front end, capacitors, drift, comparator threshold). levels
    maps temperature to the loop's levels of the mode: start and step of x1, start2 and step2 of x2.
    Each chip's second ota offset rides on OUT2 and on every packet of C21, and its first ota offset
    is seen by the comparator on OUT1.
    """
    temps = np.asarray(temps, float)
    count = len(chips.cint)
    if len(second.feed) != count:
        raise ValueError(f"{len(second.feed)} second-order draws for {count} chips")
    offset = (temps - 27.0)[None, :]
    dv = along(front, "dv", temps, count) + chips.dv_offset[:, None] + chips.dv_slope[:, None] * offset
    vbe = along(front, "vbe", temps, count) + chips.vbe_offset[:, None] + chips.vbe_slope[:, None] * offset
    cap_after_zero = (chips.group_caps @ np.array(groups(subrange.a0)) / chips.cint)[:, None]
    cap_after_one = (chips.group_caps @ np.array(groups(subrange.a1)) / chips.cint)[:, None]
    vbe_bits = np.array([bool(subrange.b & 2), bool(subrange.b & 1)])
    cap_vbe = (chips.vbe_caps @ vbe_bits / chips.cint)[:, None]
    step = at(levels, "step", temps) + chips.drift[:, None]
    feed = second.feed[:, None]
    vos2 = second.second_offset[:, None]
    limit = np.interp(temps, levels["temp"], threshold)[None, :] + chips.threshold[:, None] \
        - second.first_offset[:, None]
    rng = np.random.default_rng(noise_seed) if noise_seed is not None else None
    noise = loop2.noise_sizes(temps[None, :] + 273.15, TOP_UNITS, CINT_UNITS, UNIT_CAP) if rng else None
    return loop2.accumulate(cap_after_zero * dv - cap_vbe * vbe + step, cap_after_one * dv - cap_vbe * vbe + step,
                            at(levels, "start", temps), limit, cycles,
                            start2=at(levels, "start2", temps) + vos2,
                            step2=at(levels, "step2", temps) + feed * vos2 + second.drift2[:, None], feed=feed,
                            noise=noise, rng=rng)


def readings(values, range_name, table):
    """READING in C before TRIM, as the controller computes it where its constants exist."""
    if table.fixed and range_name in table.fixed:
        return reading_code_r(values, table.fixed[range_name]) / READING_STEPS
    return np.round(decode(values, range_name, table) / TRIM_STEP) * TRIM_STEP


def reading_code(value, range_name, table, trim=0):
    """READING as the controller outputs it in a second-order mode: 1/16 C, with TRIM, saturated."""
    return np.clip(reading_code_r(value, table.fixed[range_name], trim), *READING_LIMITS)


def controller_reading(value, mode, range_name, trim=0):
    """READING of one R in a mode and sub-range, with the project's generated constants."""
    return int(reading_code(value, range_name, subranges.load_mode(mode_name(mode)), trim))


def trim_word(chips, second, fronts, table, levels, threshold, cycles, repeats, trim_temp=27.0, noise_seed=2):
    """TRIM of every chip from the mean of `repeats` readings at trim_temp, in 1/16 C (no noise for seed None)."""
    trim_range = next(r for r in table.ranges if r.core[0] <= trim_temp <= r.core[1])
    values = residues(chips, second, fronts[trim_range.name], trim_range, np.full(repeats, trim_temp), levels,
                      threshold, cycles, noise_seed)
    mean = readings(values, trim_range.name, table).mean(axis=1)
    return np.clip(np.round((trim_temp - mean) / TRIM_STEP), -TRIM_RANGE - 1, TRIM_RANGE).astype(int)


def error_after_trim(chips, second, fronts, table, levels, threshold, temps, mode, noise_seed=1):
    """Worst error after the mode's trim at 27 C, over chips, sub-ranges and temperatures.

    Returns each chip's worst, the worst of each sub-range and each chip's TRIM word.
    """
    name = mode_name(mode)
    cycles = loop2.CYCLES[name]
    trim = trim_word(chips, second, fronts, table, levels, threshold, cycles, TRIM_READINGS[name],
                     noise_seed=None if noise_seed is None else noise_seed + 1)
    worst = np.zeros(len(trim))
    per_range = {}
    for subrange in table.ranges:
        inside = temps[(temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])]
        if len(inside) == 0:
            continue
        reading = readings(residues(chips, second, fronts[subrange.name], subrange, inside, levels, threshold,
                                    cycles, noise_seed), subrange.name, table)
        error = np.abs(reading + trim[:, None] * TRIM_STEP - inside[None, :])
        per_range[subrange.name] = float(error.max())
        worst = np.maximum(worst, error.max(axis=1))
    return worst, per_range, trim


def noise(front, subrange, table, levels, threshold, mode, temps=np.arange(25.0, 29.01, 0.1), repeats=200,
          seed=3):
    """rms kT/C noise of a nominal chip's R (R units) and of its reading (C), near 27 C in one sub-range."""
    from .chips import nominal as nominal_chips
    cycles = loop2.CYCLES[mode_name(mode)]
    chips = nominal_chips(repeats)
    second = nominal(repeats)
    quiet = residues(chips, second, front, subrange, temps, levels, threshold, cycles)
    noisy = residues(chips, second, front, subrange, temps, levels, threshold, cycles, seed)
    rms = float(np.sqrt(np.mean((noisy - quiet).astype(float) ** 2)))
    c0, c1, c2 = table.decode[subrange.name]
    middle = float(np.mean(quiet))
    return rms, rms * abs(c1 + 2 * c2 * middle)


def nominal_r(parameters, levels, mode, subrange, temp, first_offset=0.0, second_offset=0.0):
    """R of a nominal chip with no noise, for the conversion bench.

    parameters holds the corner's fronts, idle levels and comparator threshold (runners.corner), and
    levels the mode's loop levels (runners.second). The ota offsets are each chip's own, added to
    the nominal ones that the block runs hold.
    """
    from .chips import nominal as nominal_chips
    values = residues(nominal_chips(), nominal(1, first_offset, second_offset), parameters.fronts[subrange.name],
                      subrange, [temp], levels, parameters.threshold, loop2.CYCLES[mode_name(mode)])
    return int(values[0, 0])

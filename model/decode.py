"""Counts to temperature: a second-order polynomial in the count for each sub-range."""
import numpy as np

from . import loop, loop2

CYCLES = 128


CINT_UNITS = 8


def mean_count(front, subrange, step=0.0):
    """The count without quantization against the front end's temperatures.

    With no drift it is 128 D. A drift of the integrator output of `step` volts a cycle adds the
    charge Cint step each cycle, which the loop balances with (a0 - a1) Cu dV.
    """
    density = loop.density(front["dv"], front["vbe"], subrange.a0, subrange.a1, subrange.b)
    return CYCLES * (density + CINT_UNITS * step / ((subrange.a0 - subrange.a1) * front["dv"]))


def fit(front, subrange, step=0.0):
    """Coefficients c0, c1, c2 of T = c0 + c1 N + c2 N^2 over the guarded span."""
    temps = np.asarray(front["temp"])
    inside = (temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])
    counts = mean_count(front, subrange, step)[inside]
    return np.polynomial.polynomial.polyfit(counts, temps[inside], 2)


def decode(count, range_name, table, coefficients=None):
    coefficients = coefficients or table.decode
    c0, c1, c2 = coefficients[range_name]
    return c0 + c1 * count + c2 * count * count


FRACTION_BITS = 20
READING_STEPS = 16                 # READING counts 1/16 C


def fixed_point(coefficients):
    """The controller's integer constants: each coefficient in 1/16 C, scaled by 2^16."""
    return tuple(int(round(c * READING_STEPS * 2 ** FRACTION_BITS)) for c in coefficients)


def reading_code(count, constants, trim=0):
    """READING as the controller computes it: round(k0 + k1 N + k2 N^2) in 1/16 C, plus TRIM."""
    k0, k1, k2 = constants
    count = np.asarray(count, dtype=np.int64)
    wide = k0 + k1 * count + k2 * count * count
    return ((wide + 2 ** (FRACTION_BITS - 1)) >> FRACTION_BITS) + trim


def along_temps(front, levels):
    """Levels given at a few temperatures (a dict with "temp"), interpolated to the front end's."""
    temps = np.asarray(levels["temp"], float)
    if temps.ndim != 1 or len(temps) < 2 or not np.all(np.diff(temps) > 0):
        raise ValueError("levels need at least two increasing temperatures")
    result = {}
    for name, values in levels.items():
        if name == "temp":
            continue
        values = np.asarray(values, float)
        if values.shape != temps.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"level {name} needs one finite value at each of {len(temps)} temperatures")
        result[name] = np.interp(front["temp"], temps, values)
    return result


def thresholds(table, fronts, step):
    """Core limits in counts, guarded span and decode constants of every sub-range.

    step is the drift per cycle, one value or a dict of temp and step that is followed over the
    front end's temperatures.
    """
    result = {}
    for subrange in table.ranges:
        front = fronts[subrange.name]
        if isinstance(step, dict):
            step_here = along_temps(front, {"temp": step["temp"], "step": step["step"]})["step"]
        else:
            step_here = step
        counts = mean_count(front, subrange, step_here)
        core = np.interp(subrange.core, front["temp"], counts)
        guarded = np.interp(subrange.guarded, front["temp"], counts)
        result[subrange.name] = {
            "core_low": int(round(core[0])), "core_high": int(round(core[1])),
            "guarded_counts": [round(float(g), 2) for g in guarded],
            "decode": [float(c) for c in fit(front, subrange, step_here)],
        }
        result[subrange.name]["decode_fixed"] = list(fixed_point(result[subrange.name]["decode"]))
    return result


# SECOND-ORDER MODES
MODE_FRACTION_BITS = 32


def mean_r(front, subrange, cycles, levels=None):
    """R without quantization against the front end's temperatures.

    levels holds the loop's drift and reset levels (step, start, step2, start2, threshold, in
    volts), each one value or, with a "temp" entry, one value at each of those temperatures, or
    None for the ideal loop.
    """
    levels = levels or {}
    if "temp" in levels:
        levels = along_temps(front, levels)
    density = loop.density(front["dv"], front["vbe"], subrange.a0, subrange.a1, subrange.b)
    feedback = (subrange.a0 - subrange.a1) * front["dv"] / CINT_UNITS
    return loop2.mean_r(density, feedback, cycles, **{name: levels.get(name, 0.0) for name in LEVELS})


LEVELS = ("step", "start", "step2", "start2", "threshold")


def fit_r(front, subrange, cycles, levels=None):
    """Coefficients c0, c1, c2 of T = c0 + c1 R + c2 R^2 over the guarded span."""
    temps = np.asarray(front["temp"])
    inside = (temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])
    values = mean_r(front, subrange, cycles, levels)[inside]
    return np.polynomial.polynomial.polyfit(values, temps[inside], 2)


def fixed_point_r(coefficients):
    """The controller's 48-bit constants of a second-order mode: 1/16 C scaled by 2^32."""
    constants = tuple(int(round(c * READING_STEPS * 2 ** MODE_FRACTION_BITS)) for c in coefficients)
    if any(abs(k) >= 2 ** 47 for k in constants):
        raise ValueError(f"decode constants {constants} do not fit 48 signed bits")
    return constants


def reading_code_r(value, constants, trim=0):
    """READING of a second-order mode: round(k0 + R (k1 + R k2)) in 1/16 C, plus TRIM."""
    k0, k1, k2 = constants
    value = np.asarray(value, dtype=np.int64)
    if np.any(value < 0) or np.any(value >= 2 ** 14):
        raise ValueError("R must fit 14 unsigned bits")
    wide = k0 + value * (k1 + value * k2)
    return ((wide + 2 ** (MODE_FRACTION_BITS - 1)) >> MODE_FRACTION_BITS) + trim


def thresholds_r(table, fronts, cycles, levels=None):
    """Window, core limits in R, guarded span and decode constants of one second-order mode.

    The window's counts of the first-order mode are densities of 128 cycles, and each becomes R at
    that density.
    """
    result = {"window_low": int(round(loop2.weight(cycles) * table.window_low / CYCLES)),
              "window_high": int(round(loop2.weight(cycles) * table.window_high / CYCLES))}
    for subrange in table.ranges:
        front = fronts[subrange.name]
        values = mean_r(front, subrange, cycles, levels)
        core = np.interp(subrange.core, front["temp"], values)
        guarded = np.interp(subrange.guarded, front["temp"], values)
        coefficients = [float(c) for c in fit_r(front, subrange, cycles, levels)]
        result[subrange.name] = {
            "core_low": int(round(core[0])), "core_high": int(round(core[1])),
            "guarded_r": [round(float(g), 2) for g in guarded],
            "decode": coefficients, "decode_fixed": list(fixed_point_r(coefficients))}
    return result

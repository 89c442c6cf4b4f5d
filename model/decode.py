"""Counts to temperature: a second-order polynomial in the count for each sub-range."""
import numpy as np

from . import loop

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


def thresholds(table, fronts, step):
    """Core limits in counts, guarded span and decode constants of every sub-range."""
    result = {}
    for subrange in table.ranges:
        front = fronts[subrange.name]
        counts = mean_count(front, subrange, step)
        core = np.interp(subrange.core, front["temp"], counts)
        guarded = np.interp(subrange.guarded, front["temp"], counts)
        result[subrange.name] = {
            "core_low": int(round(core[0])), "core_high": int(round(core[1])),
            "guarded_counts": [round(float(g), 2) for g in guarded],
            "decode": [float(c) for c in fit(front, subrange, step)],
        }
        result[subrange.name]["decode_fixed"] = list(fixed_point(result[subrange.name]["decode"]))
    return result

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

"""Counts to temperature: a second-order polynomial in the count for each sub-range."""
import numpy as np

from . import loop

CYCLES = 128


def mean_count(front, subrange):
    """The count without quantization, 128 D, against the front end's temperatures."""
    return CYCLES * loop.density(front["dv"], front["vbe"], subrange.a0, subrange.a1, subrange.b)


def fit(front, subrange):
    """Coefficients c0, c1, c2 of T = c0 + c1 N + c2 N^2 over the guarded span."""
    temps = np.asarray(front["temp"])
    inside = (temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])
    counts = mean_count(front, subrange)[inside]
    return np.polynomial.polynomial.polyfit(counts, temps[inside], 2)


def decode(count, range_name, table, coefficients=None):
    coefficients = coefficients or table.decode
    c0, c1, c2 = coefficients[range_name]
    return c0 + c1 * count + c2 * count * count

"""Sampler groups' effective capacitances to unit counts, readings and the shift after trim."""
import numpy as np

from . import subranges
from .chips import BOLTZMANN, CHARGE, groups
from .decode import CYCLES

DV_GROUPS = ("DV5", "DV4", "DV3", "DV2", "DV1", "DV0")
VB_GROUPS = ("VB1", "VB0")
NAMES = DV_GROUPS + VB_GROUPS
SPAN = (-20.0, 60.0)
TRIM_TEMP = 27.0
RATIO_AGREEMENT = 0.005    # relative, between neighbouring sub-ranges' decodes


def delta_vbe(temp):
    """Ideal delta-VBE of the 1:8 pair at temp (C)."""
    return BOLTZMANN * (np.asarray(temp, float) + 273.15) / CHARGE * np.log(8.0)


def check(caps):
    missing = [name for name in NAMES if name not in caps]
    if missing:
        raise ValueError(f"no effective capacitance for {', '.join(missing)}")
    values = np.array([caps[name] for name in NAMES], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every effective capacitance must be finite and positive")


def weights(caps, subrange):
    """Effective a0, a1 and b of a sub-range in farads: the sums of the groups that it enables."""
    check(caps)
    dv = np.array([caps[name] for name in DV_GROUPS], float)
    vb = np.array([caps[name] for name in VB_GROUPS], float)
    bits = np.array([bool(subrange.b & 2), bool(subrange.b & 1)])
    return float(dv @ np.array(groups(subrange.a0))), float(dv @ np.array(groups(subrange.a1))), float(vb @ bits)


def ratio(table, temps):
    """VBE over delta-VBE against temperature, from each sub-range's decode over its guarded span.

    The decode is the model's fit at the typical corner, so each sub-range's count gives back the
    ratio that its capacitors balance. Where two spans overlap, both must give the same ratio.
    """
    temps = np.asarray(temps, float)
    found = np.full(temps.shape, np.nan)
    for subrange in table.ranges:
        if subrange.name not in table.decode:
            raise ValueError(f"no decode for {subrange.name}: run make params")
        c0, c1, c2 = table.decode[subrange.name]
        inside = (temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])
        count = (-c1 + np.sqrt(c1 * c1 - 4 * c2 * (c0 - temps[inside]))) / (2 * c2)
        density = count / CYCLES
        value = (subrange.a0 - density * (subrange.a0 - subrange.a1)) / subrange.b
        known = ~np.isnan(found[inside])
        if np.any(np.abs(value[known] / found[inside][known] - 1) > RATIO_AGREEMENT):
            raise ValueError(f"the decode of {subrange.name} disagrees with its neighbour's: "
                             "the sub-range table and its thresholds differ")
        found[inside] = np.where(known, found[inside], value)
    if np.any(np.isnan(found)):
        raise ValueError("the sub-ranges' guarded spans leave a temperature uncovered")
    return found


def mean_counts(caps, injection, subrange, temps, table):
    """Count without quantization: D = (A0 dV - B VBE + Q0) / ((A0 - A1) dV), times 128."""
    a0, a1, b = weights(caps, subrange)
    dv = delta_vbe(temps)
    vbe = ratio(table, temps) * dv
    return CYCLES * (a0 * dv - b * vbe + injection) / ((a0 - a1) * dv)


def readings(caps, injection, reference, reference_injection, table=None, step=0.5):
    """Trimmed readings of every sub-range over its guarded span within -20 to 60 C.

    Each sub-range's decode is fitted to the reference capacitances, as make params would fit it
    to the schematic, and one trim at 27 C in the sub-range that holds it takes out the offset.
    """
    table = table or subranges.load()
    temps = np.arange(SPAN[0], SPAN[1] + step / 2, step)
    result = {}
    for subrange in table.ranges:
        low, high = max(subrange.guarded[0], SPAN[0]), min(subrange.guarded[1], SPAN[1])
        inside = temps[(temps >= low) & (temps <= high)]
        fitted = np.polynomial.polynomial.polyfit(
            mean_counts(reference, reference_injection, subrange, inside, table), inside, 2)
        reading = np.polynomial.polynomial.polyval(mean_counts(caps, injection, subrange, inside, table), fitted)
        result[subrange.name] = (inside, reading, fitted)
    trim_range = next(r for r in table.ranges if r.core[0] <= TRIM_TEMP <= r.core[1])
    fitted = result[trim_range.name][2]
    at_trim = np.polynomial.polynomial.polyval(
        mean_counts(caps, injection, trim_range, np.array([TRIM_TEMP]), table), fitted)[0]
    return {name: (inside, reading - (at_trim - TRIM_TEMP)) for name, (inside, reading, _) in result.items()}


def shift(caps, injection, reference, reference_injection, table=None):
    """Largest move of the trimmed reading from the reference's, in C, and the signed worst of each sub-range."""
    table = table or subranges.load()
    check(reference)
    moved = readings(caps, injection, reference, reference_injection, table)
    plain = readings(reference, reference_injection, reference, reference_injection, table)
    per_range = {}
    for name, (inside, reading) in moved.items():
        difference = reading - plain[name][1]
        per_range[name] = float(difference[np.argmax(np.abs(difference))])
    return max(abs(value) for value in per_range.values()), per_range


def unit_counts(caps, table=None, unit=None):
    """Effective a0, a1 and b of each sub-range in units of the mean DV unit (or of `unit`)."""
    table = table or subranges.load()
    check(caps)
    unit = unit or sum(caps[name] for name in DV_GROUPS) / 39.0
    return {r.name: tuple(value / unit for value in weights(caps, r)) for r in table.ranges}

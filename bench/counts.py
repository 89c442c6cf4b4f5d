"""Conversions read back from a transistor-level run's waveforms."""
import numpy as np

GROUP_UNITS = np.array([16, 8, 8, 4, 2, 1])     # DV5 .. DV0
VBE_UNITS = np.array([2, 1])                    # VB1, VB0
CYCLES = 128


class WaveformError(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def level_at(time, signal, when, threshold):
    return np.interp(when, time, signal) > threshold


def checked_time(waves, needed):
    """The time axis of waves, once every needed waveform is there, finite and as long as time."""
    missing = [name for name in needed if name not in waves]
    if missing:
        raise WaveformError(f"missing waveforms: {', '.join(missing)}")
    time = np.asarray(waves["time"], float)
    # a simulator repeats a time point at a breakpoint, so time only has to not go back
    if time.ndim != 1 or len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError("time must increase")
    for name in needed:
        if name != "time" and (np.shape(waves[name]) != time.shape or not np.all(np.isfinite(waves[name]))):
            raise WaveformError(f"waveform {name} is garbled")
    return time


def conversions(waves, vdd, table, cycles=CYCLES, guard=50e-9, cut_short=False, skip=None):
    """Every complete conversion as a dict of range, count, a0, a1, b and decisions.

    A conversion starts at the rising clock edge where INT_RST falls. Its decisions are COMP at the
    next `cycles` rising edges, each read `guard` ahead of the edge, and its unit counts are DV and
    VB read early in each clock-high phase, where the integrator takes its charge. With cut_short,
    the last conversion may end early, and it is returned with the decisions it has.

    skip = (first, to) reads the first conversion as the bench's wrapper cuts an overload short:
    after `first` cycles the controller's cycle count moves on to `to`, so the conversion holds
    to - first fewer edges, and its count takes each skipped cycle as a repeat of decision `first`.
    """
    if skip is not None and not 0 < skip[0] < skip[1] <= cycles:
        raise WaveformError(f"skip {skip} does not lie within {cycles} cycles")
    needed = ["time", "clk", "comp", "int_rst"] + [f"dv{k}" for k in range(5, -1, -1)] + ["vb1", "vb0"]
    time = checked_time(waves, needed)
    half = vdd / 2
    edges = crossings(time, np.asarray(waves["clk"]), half, rising=True)
    starts = crossings(time, np.asarray(waves["int_rst"]), half, rising=False)
    if len(edges) > 1:
        period = float(np.median(np.diff(edges)))
    else:
        raise WaveformError("no clock")
    found = []
    for index, start in enumerate(starts):
        skipped = skip[1] - skip[0] if skip is not None and index == 0 else 0
        opening = edges[edges <= start]
        following = edges[edges > start][:cycles - skipped]
        last = index == len(starts) - 1
        whole = len(following) == cycles - skipped
        cut = cut_short and last and len(following) >= (skip[0] if skipped else 1)
        if len(opening) == 0 or len(following) == 0 or not (whole or cut):
            raise WaveformError(f"conversion from {start:.6g} s has only {len(following)} clock edges")
        decisions = level_at(time, np.asarray(waves["comp"]), following - guard, half)
        # cycle k integrates after edge k-1 with the units that decision k-1 chose
        middle = np.r_[opening[-1], following[:-1]] + period / 4
        dv = np.array([level_at(time, np.asarray(waves[f"dv{k}"]), middle, half) for k in range(5, -1, -1)])
        vb = np.array([level_at(time, np.asarray(waves[f"vb{k}"]), middle, half) for k in (1, 0)])
        units = GROUP_UNITS @ dv
        vbe_units = set((VBE_UNITS @ vb).tolist())
        # the first cycle after the reset runs with a0; a one selects a1 for the next cycle
        after_zero = set(units[np.r_[True, ~decisions[:-1]]].tolist())
        after_one = set(units[np.r_[False, decisions[:-1]]].tolist())
        if len(after_zero) != 1 or len(after_one) > 1 or len(vbe_units) != 1:
            raise WaveformError(f"conversion from {start:.6g} s has unit counts that change "
                                f"against its decisions: {sorted(after_zero)} {sorted(after_one)}")
        a0 = after_zero.pop()
        a1 = after_one.pop() if after_one else None
        b = vbe_units.pop()
        name = next((r.name for r in table.ranges if r.a0 == a0 and r.b == b
                     and (a1 is None or r.a1 == a1)), None)
        if name is None:
            raise WaveformError(f"conversion from {start:.6g} s has units a0={a0} a1={a1} b={b} "
                                "that match no sub-range")
        count = int(decisions.sum()) + (skipped * int(decisions[skip[0] - 1]) if skipped else 0)
        found.append({"start": float(start), "end": float(following[-1]), "range": name, "count": count,
                      "a0": int(a0), "a1": a1, "b": int(b), "cycles": len(following) + skipped,
                      "skipped": skipped, "decisions": "".join("1" if one else "0" for one in decisions)})
    return found


def end_levels(waves, end, lead=20e-9):
    """OUT - VCM and VG - VCM (V) at the end of the integrating phase of a conversion's last cycle,
    read `lead` ahead of the clock fall before `end`, the conversion's last rising edge."""
    needed = ["time", "clk", "out", "vg", "vcm"]
    time = checked_time(waves, needed)
    clock = np.asarray(waves["clk"], float)
    falls = crossings(time, clock, (np.max(clock) + np.min(clock)) / 2, rising=False)
    before = falls[falls < end]
    if len(before) == 0 or before[-1] - lead < time[0]:
        raise WaveformError(f"no clock fall before the conversion's end at {end:.6g} s")
    when = before[-1] - lead
    vcm = float(np.interp(when, time, np.asarray(waves["vcm"], float)))
    return (float(np.interp(when, time, np.asarray(waves["out"], float))) - vcm,
            float(np.interp(when, time, np.asarray(waves["vg"], float))) - vcm)


def railed(waves, start, first, cycles=4, lead=20e-9):
    """The largest change of OUT - VCM (V) from one cycle to the next over the `cycles` cycles that
    end with cycle `first` of the conversion that starts at `start`, read as levels_after_reset reads."""
    if first <= cycles:
        raise WaveformError(f"{cycles} cycles before cycle {first} reach back into the reset")
    levels = levels_after_reset(waves, start, first, lead)[-cycles - 1:]
    return float(np.max(np.abs(np.diff(levels))))


def residue(decisions):
    """R of a second-order conversion: the running count of ones summed over its cycles."""
    if not decisions or set(decisions) - {"0", "1"}:
        raise WaveformError(f"decisions {decisions!r} are not a string of 0 and 1")
    ones = np.array([d == "1" for d in decisions], int)
    return int(np.cumsum(ones).sum())


def decision_swaps(waves, vdd):
    """STROBE rises whose decision the StrongARM latch reversed before the next STROBE.

    OUTP - OUTN beyond half the supply either way is a decision. A STROBE period that holds both
    signs is a reversal, whenever it happened (late in STROBE or in the reset after it). A slow
    decision holds one sign only. COMP alone can't tell a reversal from a slow decision, because
    the SR latch keeps the previous decision until the new one arrives.
    """
    needed = ["time", "strobe", "outp", "outn"]
    time = checked_time(waves, needed)
    rises = crossings(time, np.asarray(waves["strobe"], float), vdd / 2, rising=True)
    if len(rises) == 0:
        raise WaveformError("no STROBE pulse")
    difference = np.asarray(waves["outp"], float) - np.asarray(waves["outn"], float)
    ends = np.append(rises[1:], np.inf)
    swapped = []
    for rise, end in zip(rises, ends):
        inside = difference[(time >= rise) & (time < end)]
        if np.any(inside > vdd / 2) and np.any(inside < -vdd / 2):
            swapped.append(float(rise))
    return np.array(swapped)


def levels_after_reset(waves, start, cycles, lead=20e-9):
    """OUT - VCM at the end of the integrating phase of the reset cycle before `start` and of the
    first `cycles` conversion cycles after it, read `lead` ahead of each falling clock edge."""
    needed = ["time", "clk", "out", "vcm"]
    time = checked_time(waves, needed)
    clock = np.asarray(waves["clk"], float)
    half = (np.max(clock) + np.min(clock)) / 2
    falls = crossings(time, clock, half, rising=False)
    before = falls[falls < start]
    after = falls[falls > start][:cycles]
    if len(before) == 0 or len(after) < cycles:
        raise WaveformError(f"the run holds {len(after)} of {cycles} cycles after the reset at {start:.6g} s")
    when = np.r_[before[-1], after] - lead
    if when[0] < time[0]:
        raise WaveformError("the reset cycle starts before the run")
    out = np.interp(when, time, np.asarray(waves["out"], float))
    return out - np.interp(when, time, np.asarray(waves["vcm"], float))


def overload_sequence(found, table, neighbour):
    """The overloaded first conversion in M and the start of its repeat in `neighbour`.

    The first conversion must be a whole one in M with its count outside the window on the side of
    the neighbour, and the run must go on into the neighbour and hold no third conversion.
    """
    ranges = [conversion["range"] for conversion in found]
    if len(found) != 2:
        raise WaveformError(f"the overload run holds the conversions {ranges}, not M and its repeat")
    first, repeat = found
    if first["range"] != "M" or first["cycles"] != CYCLES:
        raise WaveformError(f"the overload run starts with {first['range']} over {first['cycles']} cycles, "
                            "not a whole conversion in M")
    below = first["count"] < table.window_low
    above = first["count"] > table.window_high
    expected = "L" if below else "H" if above else None
    if expected is None:
        raise WaveformError(f"M read {first['count']}, inside the window {table.window_low} to {table.window_high}")
    if expected != neighbour or repeat["range"] != neighbour:
        raise WaveformError(f"M read {first['count']} and the repeat ran in {repeat['range']}, "
                            f"where an overload toward {neighbour} was expected")
    return first, repeat

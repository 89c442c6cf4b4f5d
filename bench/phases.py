#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

SIGNALS = ("vdd", "clk", "p1", "p1e", "p2", "p2e", "strobe")


class TimingError(Exception):
    pass


def read_waves(path):
    """Columns as ngspice wrdata writes them: a time and a value for each signal."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TimingError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 3:
        raise TimingError(f"{path}: expected {2 * len(SIGNALS)} columns and a record, "
                          f"found {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise TimingError(f"{path}: time is not increasing or a value is not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def paired(references, others, windows, end):
    """For each reference edge, the first other edge in the same window.

    A window runs from one edge of `windows` to the next. A reference in the last,
    open window may have no partner yet when the record ends, and is dropped.
    """
    pairs = []
    for reference in references:
        before = windows[windows <= reference]
        after = windows[windows > reference]
        start = before[-1] if before.size else -np.inf
        stop = after[0] if after.size else end
        inside = others[(others >= start) & (others < stop)]
        if inside.size:
            pairs.append((reference, inside[0]))
        elif after.size:
            raise TimingError(f"no partner edge for the edge at {reference * 1e9:.1f} ns")
    if not pairs:
        raise TimingError("no pair of edges found")
    return np.array(pairs)


def measure(time, waves):
    level = float(np.median(waves["vdd"])) / 2
    if level <= 0:
        raise TimingError("supply column is not positive")
    end = time[-1]

    def edges(name, rising):
        return crossings(time, waves[name], level, rising)

    p1_rise, p1_fall = edges("p1", True), edges("p1", False)
    p2_rise, p2_fall = edges("p2", True), edges("p2", False)
    p1e_rise, p1e_fall = edges("p1e", True), edges("p1e", False)
    p2e_rise, p2e_fall = edges("p2e", True), edges("p2e", False)
    strobe_rise = edges("strobe", True)

    # non-overlap gaps, both directions
    gaps = []
    for fall, rise, windows in ((p1_fall, p2_rise, p1_rise), (p2_fall, p1_rise, p2_rise)):
        pairs = paired(fall, rise, windows, end)
        gaps.append(pairs[:, 1] - pairs[:, 0])

    # early phases open ahead of their phase
    early = []
    for phase_fall, early_fall, windows in ((p1_fall, p1e_fall, p1_rise),
                                            (p2_fall, p2e_fall, p2_rise)):
        pairs = paired(phase_fall, early_fall, windows, end)
        early.append(pairs[:, 0] - pairs[:, 1])

    # early phases close with or after their phase
    lag = []
    for phase_rise, early_rise, windows in ((p1_rise, p1e_rise, p1_fall),
                                            (p2_rise, p2e_rise, p2_fall)):
        pairs = paired(phase_rise, early_rise, windows, end)
        lag.append(pairs[:, 1] - pairs[:, 0])

    # comparator decision ahead of P2E
    pairs = paired(strobe_rise, p2e_fall, p2_rise, end)
    lead = pairs[:, 1] - pairs[:, 0]

    return {
        "gap_ns": 1e9 * min(np.min(values) for values in gaps),
        "gap_max_ns": 1e9 * max(np.max(values) for values in gaps),
        "early_ns": 1e9 * min(np.min(values) for values in early),
        "rise_lag_ns": 1e9 * min(np.min(values) for values in lag),
        "strobe_lead_ns": 1e9 * np.min(lead),
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ["SIGNOFF_DIR"]) / "phases.dat"
    try:
        figures = measure(*read_waves(path))
    except TimingError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Datasheet plots from the typical-corner model (block simulations with the extracted front end).

Run from the project root as `python3 doc/plots.py`; writes doc/img/*.png.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from accuracy import CHIPS, population, simulate   # noqa: E402
from model import chips, subranges                # noqa: E402
from runners.ngspice import typical               # noqa: E402

IMAGES = ROOT / "doc/img"
WORK = ROOT / "build/plots"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    IMAGES.mkdir(parents=True, exist_ok=True)
    header, netlist = typical(WORK)
    table = subranges.load()
    runs = simulate(header, netlist, WORK, table, 27.0)
    fronts, levels, threshold = runs.parameters.fronts, runs.parameters.idle, runs.parameters.threshold

    # COUNTS AGAINST TEMPERATURE
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for subrange, colour in zip(table.ranges, ("tab:blue", "tab:green", "tab:red")):
        temps = np.arange(subrange.guarded[0], subrange.guarded[1] + 0.01, 0.5)
        counts = chips.counts(chips.nominal(), fronts[subrange.name], subrange, temps, levels, threshold)[0]
        axes.step(temps, counts, where="mid", color=colour, label=f"{subrange.name}")
        axes.axvspan(*subrange.core, color=colour, alpha=0.06)
    axes.axhline(table.window_low, color="grey", linestyle=":")
    axes.axhline(table.window_high, color="grey", linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("count of 128")
    axes.set_title("Count per sub-range, model at tt (extracted front end)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(IMAGES / "counts.png")

    # ERROR AFTER TRIM
    drawn, spread, _, _ = population(runs)
    at_trim = chips.readings(chips.counts(drawn, spread["M"], table["M"], [27.0], levels, threshold, 1),
                             "M", table)[:, 0]
    trim = np.round((27.0 - at_trim) / chips.TRIM_STEP) * chips.TRIM_STEP
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for subrange, colour in zip(table.ranges, ("tab:blue", "tab:green", "tab:red")):
        temps = np.arange(max(subrange.guarded[0], -20.0), min(subrange.guarded[1], 60.0) + 0.01, 0.5)
        reading = chips.readings(chips.counts(drawn, spread[subrange.name], subrange, temps, levels,
                                              threshold, 1), subrange.name, table)
        error = reading + trim[:, None] - temps[None, :]
        axes.fill_between(temps, error.min(axis=0), error.max(axis=0), color=colour, alpha=0.3,
                          label=f"{subrange.name}, all of {CHIPS} chips")
        axes.plot(temps, np.median(error, axis=0), color=colour)
    axes.axhline(2.0, color="black", linestyle="--")
    axes.axhline(-2.0, color="black", linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim at 27 C (C)")
    axes.set_title("Error after a one-point trim, model with mismatch and process spread at tt\n"
                   "(extracted front end)", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "error.png")
    print("wrote", IMAGES / "counts.png", IMAGES / "error.png")


if __name__ == "__main__":
    main()

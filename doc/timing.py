#!/usr/bin/env python3
"""Timing diagram of one reading, from the controller's RTL in Icarus.

Run from the project root as `python3 doc/timing.py` (`make timing`); writes doc/img/timing.png.
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/timing"
SIGNALS = ("rst_n", "enable", "start", "busy", "en", "int_rst", "valid")
LINE = re.compile(r"^edge (\d+)" + "".join(rf" {name} ([01])" for name in SIGNALS) + r" count (\d+)$")
PERIOD_US = 10.0


class LogError(ValueError):
    pass


def parse(text):
    """Levels just after each rising clock edge, as arrays over edges."""
    lines = text.strip().splitlines()
    if not any(line.strip() == "done" for line in lines):
        raise LogError("the testbench did not finish")
    rows = []
    for line in lines:
        if line.strip() == "done" or line.startswith(("VCD", "WARNING")) or "$finish" in line:
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LogError(f"unparsed line: {line!r}")
        rows.append([int(value) for value in match.groups()])
    data = np.array(rows)
    if len(data) < 2 or np.any(data[:, 0] != np.arange(len(data))):
        raise LogError("edges missing or out of order")
    levels = {name: data[:, index + 1].astype(bool) for index, name in enumerate(SIGNALS)}
    levels["count"] = data[:, -1]
    return levels


def phases(levels):
    """Clock cycles of each part of the first reading: wake-up, reset, conversion, decode."""
    def first(mask, after=0):
        hits = np.flatnonzero(mask[after:])
        if len(hits) == 0:
            raise LogError("the reading did not run to VALID")
        return after + int(hits[0])

    busy = first(levels["busy"])
    reset = first(levels["int_rst"], busy)
    enabled_end = first(~levels["en"], reset)
    valid = first(levels["valid"], enabled_end)
    return {"start_edge": busy, "wake": reset - busy, "reset": 1 if levels["int_rst"][reset] else 0,
            "converting": enabled_end - reset - 1, "decode": valid - enabled_end,
            "busy": valid - busy}


def draw(levels, parts, output):
    edges = np.arange(len(levels["busy"]))
    start = parts["start_edge"]
    end = start + parts["busy"]
    windows = [(max(start - 3, 0), start + 7), (end - 21, min(end + 4, len(edges) - 1))]
    names = ["CLK", "RST_N", "ENABLE", "START", "BUSY", "EN (analog)", "INT_RST", "VALID"]
    keys = [None, "rst_n", "enable", "start", "busy", "en", "int_rst", "valid"]
    figure, axes = plt.subplots(1, 2, figsize=(10.0, 4.6), dpi=100, sharey=True,
                                gridspec_kw={"width_ratios": [1.3, 2]})
    for axis, (low, high) in zip(axes, windows):
        for row, key in enumerate(keys):
            base = -1.5 * row
            if key is None:
                times = np.arange(low, high + 1, 0.5)
                wave = (np.arange(len(times)) % 2 == 0).astype(float)
                axis.step(times, base + 0.8 * wave, where="post", color="black", linewidth=0.8)
            else:
                span = edges[low:high + 1]
                axis.step(span, base + 0.8 * levels[key][low:high + 1], where="post", color="tab:blue")
        axis.set_xlim(low, high)
        axis.set_xlabel("rising clock edge (10 us a cycle)")
        axis.grid(axis="x", color="0.9")
    axes[0].set_yticks([-1.5 * row + 0.4 for row in range(len(names))])
    axes[0].set_yticklabels(names)

    reset = start + parts["wake"]
    marks = [(axes[0], start, reset, f"wake-up, {parts['wake']}", 1.3),
             (axes[0], reset, reset + 1, "reset, 1", 2.3),
             (axes[0], reset + 1, windows[0][1], "conversion ...", 1.3),
             (axes[1], windows[1][0], end - parts["decode"],
              f"... {parts['converting']} (128 + judge)", 1.3),
             (axes[1], end - parts["decode"], end, f"decode, {parts['decode']}", 1.3)]
    for axis, left, right, text, height in marks:
        axis.annotate("", (left, height), (right, height), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        axis.text((left + right) / 2, height + 0.25, text, ha="center", fontsize=7)
    axes[1].set_ylim(-1.5 * 7 - 0.5, 3.2)
    axes[1].text(end + 0.3, -1.5 * 7 + 0.3, "COUNT, READING", fontsize=7)
    figure.suptitle(f"One reading: START to VALID in {parts['busy']} cycles "
                    f"({parts['busy'] * PERIOD_US / 1000:.2f} ms at 100 kHz), controller RTL in Icarus",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    vvp = WORK / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(vvp),
                    str(ROOT / "doc/timing_tb.sv"), str(ROOT / "rtl/thermo_ctrl.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    levels = parse(result.stdout)
    parts = phases(levels)
    output = ROOT / "doc/img/timing.png"
    draw(levels, parts, output)
    print(", ".join(f"{name} {value}" for name, value in parts.items()))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

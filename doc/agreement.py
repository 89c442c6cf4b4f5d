#!/usr/bin/env python3
"""Counts of the transistor-level conversions against the model, from one sign-off run.

Run from the project root as
`python3 doc/agreement.py --run build/signoff/thermo --name "sign-off run of commit abc1234"`;
reads spec/conversion/CORNER/conversion.json of the run and writes doc/img/agreement.png. With
`--bench fast` it reads the fast readings' R at tt (spec/conversion/tt/fast.json) and writes
doc/img/fast_agreement.png.
"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
WINDOW = (13, 115)                 # counts outside it are repeated, not compared
BENCHES = {                        # value read, corners, axis label, top of the axis and report
    "conversion": ("count", CORNERS, "count of 128", 132, "conversion.json"),
    "fast": ("r", ("tt",), "R of the fast mode", 580, "fast.json"),
}
COLOURS = {"L": "tab:blue", "M": "tab:green", "H": "tab:red"}


class RunError(ValueError):
    pass


def load(run, corners=CORNERS, bench="conversion"):
    """Each corner's conversion report, checked for the fields that the figure uses."""
    key = BENCHES[bench][0]
    reports = {}
    for corner in corners:
        path = Path(run) / "spec" / "conversion" / corner / BENCHES[bench][4]
        if not path.exists():
            raise RunError(f"{path} is missing")
        try:
            report = json.loads(path.read_text())
            points = [(float(reading["temp"]), conversion["range"], int(conversion[key]),
                       int(conversion["model"]), bool(conversion["compared"]))
                      for reading in report["readings"] for conversion in reading["conversions"]]
            curves = {name: (list(map(float, curve["temp"])), list(map(int, curve[key])))
                      for name, curve in report["model"].items()}
        except (ValueError, KeyError, TypeError) as error:
            raise RunError(f"{path} is garbled: {error!r}") from error
        if not points:
            raise RunError(f"{path} holds no conversion")
        for _, name, _, _, _ in points:
            if name not in curves:
                raise RunError(f"{path} has a conversion in {name} but no model curve for it")
        for name, (temps, counts) in curves.items():
            if len(temps) != len(counts) or len(temps) < 2:
                raise RunError(f"{path}: model curve {name} is garbled")
        reports[corner] = {"points": points, "curves": curves}
    return reports


def worst_difference(reports):
    """Largest |transistors - model| over the compared conversions of every corner."""
    return max(abs(count - model) for report in reports.values()
               for _, _, count, model, compared in report["points"] if compared)


def draw(reports, name, output, bench="conversion", window=WINDOW):
    _, _, label, top, _ = BENCHES[bench]
    figure, axes = plt.subplots(1, len(reports), figsize=(10.0, 3.8), dpi=100, sharey=True)
    axes = [axes] if len(reports) == 1 else axes
    for axis, (corner, report) in zip(axes, reports.items()):
        for range_name, (temps, counts) in report["curves"].items():
            axis.step(temps, counts, where="mid", color=COLOURS.get(range_name, "grey"), linewidth=1,
                      label=f"model, {range_name}")
        for temp, range_name, count, model, compared in report["points"]:
            axis.plot(temp, count, "o" if compared else "x", color=COLOURS.get(range_name, "grey"),
                      markerfacecolor="none", markersize=8)
            if compared:
                axis.annotate(f"{count - model:+d}", (temp, count), textcoords="offset points",
                              xytext=(5, 4), fontsize=7)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("temperature (C)")
        axis.set_xlim(-25, 65)
        axis.set_ylim(-top / 33, top)
        for edge in window:
            axis.axhline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel(label)
    axes[0].plot([], [], "ko", markerfacecolor="none", label="transistors (o), outside window (x)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Conversions on transistors (extracted front end) against the model, {name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a sign-off run's folder, e.g. build/signoff/thermo")
    parser.add_argument("--name", required=True, help="the run's name for the title")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="conversion")
    parser.add_argument("--output")
    args = parser.parse_args()
    output = args.output or str(ROOT / "doc/img" / ("agreement.png" if args.bench == "conversion"
                                                   else f"{args.bench}_agreement.png"))
    window = WINDOW
    if args.bench != "conversion":
        sys.path.insert(0, str(ROOT))
        from model import subranges
        table = subranges.load_mode(args.bench)
        window = (table.window_low, table.window_high)
    reports = load(args.run, BENCHES[args.bench][1], args.bench)
    draw(reports, args.name, output, args.bench, window)
    print(f"largest difference {worst_difference(reports)}; wrote {output}")


if __name__ == "__main__":
    main()

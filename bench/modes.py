#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

HEADINGS = ["Run", "Mode", "Corner", "Temperature (C)", "Sub-range", "R", "Model R", "R - model", "In C",
            "READING (C)", "Model decode (C)", "Status"]
R_LIMIT = 4                     # R units, the fast conversion row's limit


class ModesError(Exception):
    pass


def read_report(folder):
    """The one report (conversion.json, or mismatch.json of the mismatch run) that a
    `signoff sim --out FOLDER` run of a second-order bench left."""
    found = sorted(Path(folder).glob("spec/*/*/conversion.json")) + sorted(Path(folder).glob("spec/*/*/mismatch.json"))
    if not found:
        raise ModesError(f"{folder}: no conversion.json or mismatch.json")
    if len(found) > 1:
        raise ModesError(f"{folder}: {len(found)} reports, expected one")
    try:
        report = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise ModesError(f"{found[0]}: {error}") from error
    if found[0].name == "mismatch.json":
        return mismatch_report(report, found[0])
    for key in ("mode", "corner", "readings"):
        if key not in report:
            raise ModesError(f"{found[0]}: no {key!r}")
    if report["mode"] not in ("fast", "fine"):
        raise ModesError(f"{found[0]}: mode {report['mode']!r} is not a second-order mode")
    return report


def mismatch_report(report, path):
    """The mismatch run's report in the shape of a conversion report, one reading a run."""
    try:
        readings = [{"temp": report["temp"], "run": run["run"], "reading_c": None, "decoded_c": None,
                     "conversions": [{"range": run["range"], "r": run["r"], "model": run["model"],
                                      "error_c": run["error_c"], "compared": True}]}
                    for run in report["runs"]]
        return {"mode": "fast", "corner": report["corner"], "readings": readings}
    except (KeyError, TypeError) as error:
        raise ModesError(f"{path}: garbled mismatch report ({error!r})") from error


def rows(name, report):
    """One table line a conversion, with its R against the model in R units and in C."""
    lines = []
    for reading in report["readings"]:
        for conversion in reading["conversions"]:
            try:
                r, model, error_c = int(conversion["r"]), int(conversion["model"]), float(conversion["error_c"])
                compared = bool(conversion["compared"])
                temp = float(reading["temp"])
                read, decoded = (reading["reading_c"], reading["decoded_c"])
                read, decoded = ("not read", "not read") if read is None else (f"{float(read):.4f}",
                                                                                f"{float(decoded):.4f}")
            except (KeyError, TypeError, ValueError) as error:
                raise ModesError(f"{name}: garbled conversion {conversion!r}") from error
            difference = r - model
            if not compared:
                status = "outside the window, not compared"
            elif abs(difference) <= R_LIMIT:
                status = f"within {R_LIMIT}"
            else:
                status = f"missed, off by {abs(difference)}"
            label = f"{name} ({reading['run']})" if "run" in reading else name
            lines.append([label, report["mode"], report["corner"], f"{temp:g}", conversion["range"], str(r),
                          str(model), f"{difference:+d}", f"{error_c:+.3f}", read, decoded,
                          status])
    if not lines:
        raise ModesError(f"{name}: no conversion")
    return lines


def table(records, title):
    text = [title, "=" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    for record in [HEADINGS] + records:
        text.append("   * - " + record[0])
        text += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the second-order transistor conversions")
    parser.add_argument("--run", action="append", required=True, help="NAME=FOLDER of a signoff sim run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="Second-order conversions on transistors")
    args = parser.parse_args(argv)
    records, failures = [], []
    for entry in args.run:
        name, _, folder = entry.partition("=")
        if not name or not folder:
            parser.error(f"--run {entry!r} is not NAME=FOLDER")
        try:
            records += rows(name, read_report(folder))
        except ModesError as error:
            failures.append(str(error))
            records.append([name] + ["none"] * (len(HEADINGS) - 2) + [f"no result: {error}"])
    Path(args.output).write_text(table(records, args.title))
    missed = [r for r in records if r[-1].startswith("missed")]
    for failure in failures:
        print(f"modes: {failure}", file=sys.stderr)
    if failures or missed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

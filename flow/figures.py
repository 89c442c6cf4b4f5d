import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

TIME_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}

UNIT_LINE = re.compile(r"^\s*time\s+1\s*(fs|ps|ns|us|ms|s)\s*$", re.M)
CORNER_LINE = re.compile(r"^\s*Corner:\s*(\S+)\s*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack\s+\((?:MET|VIOLATED)\)\s*$")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\.?\s*$", re.M)
ANTENNA_LINE = re.compile(r"\[INFO ANT-0001\]\s+Found\s+(\d+)\s+pin violations\.?\s*$", re.M)


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def corner_slacks(path, corners=CORNERS):
    """Worst slack (ns) of each corner in an OpenSTA report_checks report."""
    text = read(path)

    units = UNIT_LINE.findall(text)
    if len(set(units)) != 1:
        raise ReportError(f"{path} gives no single time unit")
    scale = TIME_SCALE_NS[units[0]]

    worst = {}
    corner = None
    for line in text.splitlines():
        if found := CORNER_LINE.match(line):
            corner = found[1]
        elif found := SLACK_LINE.match(line):
            if corner is None:
                raise ReportError(f"{path} has a slack outside any corner")
            slack = float(found[1]) * scale
            worst[corner] = min(slack, worst.get(corner, slack))
            corner = None

    missing = [name for name in corners if name not in worst]
    if missing:
        raise ReportError(f"{path} has no slack at {', '.join(missing)}")
    return worst


def worst_slack(path, corners=CORNERS):
    return min(corner_slacks(path, corners).values())


def last_count(path, pattern, what):
    counts = pattern.findall(read(path))
    if not counts:
        raise ReportError(f"{path} reports no {what}")
    return int(counts[-1])


def route_violations(path):
    return last_count(path, ROUTE_LINE, "routing violation count")


def antenna_violations(path):
    return last_count(path, ANTENNA_LINE, "antenna check")


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    return {
        "setup_slack_ns": worst_slack(reports / "6_setup_slack.rpt"),
        "hold_slack_ns": worst_slack(reports / "6_hold_slack.rpt"),
        "violations": route_violations(logs / "5_2_route.log") + antenna_violations(logs / "6_report.log"),
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py REPORTS_DIR LOG_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

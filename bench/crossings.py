#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met on the", "missed on the", "measured on the", "not measured")
HEADINGS = ["Block", "Bench", "Crossing", "Figure", "Limit", "Value", "Unit", "Status"]


class CrossingError(Exception):
    pass


# CONFIGURATION

def read_config(path, root):
    """Rows and corners of a signoff configuration, with its includes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from error
    rows, corners, drawn = {}, {}, set()
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        included_rows, included_corners, included_drawn = read_config(Path(root) / name, root)
        rows.update(included_rows)
        corners.update(included_corners)
        drawn |= included_drawn
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise CrossingError(f"{path}: a [[spec]] row without a name or figure")
        rows[row["name"]] = row
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return rows, corners, drawn


def expected_rows(rows, bench):
    """Rows that a single-corner run of the bench with --samples 0 judges."""
    return {name: row for name, row in rows.items()
            if row["figure"].split(".", 1)[0] == bench and "samples" not in row}


# RUN RESULTS

def read_table(path):
    """Lines of signoff's table.md, keyed by the Row column."""
    if not path.is_file():
        raise CrossingError(f"no table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise CrossingError(f"{path}: columns {header}, expected {TABLE_COLUMNS}")
    table = {}
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingError(f"{path}: unreadable line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise CrossingError(f"{path}: {len(cells)} cells in {line!r}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if not entry["Status"].startswith(STATUSES):
            raise CrossingError(f"{path}: unknown status {entry['Status']!r}")
        if entry["Row"] in table:
            raise CrossingError(f"{path}: row {entry['Row']!r} twice")
        table[entry["Row"]] = entry
    return table


def read_values(path):
    """Values of signoff's values.csv, keyed by row name."""
    if not path.is_file():
        raise CrossingError(f"no values {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise CrossingError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
        values = {}
        for entry in reader:
            if None in entry or None in entry.values():
                raise CrossingError(f"{path}: line {reader.line_num} has the wrong number of cells")
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise CrossingError(f"{path}: line {reader.line_num}: {entry['value']!r} is no number") from None
            if entry["row"] in values:
                raise CrossingError(f"{path}: row {entry['row']!r} twice")
            values[entry["row"]] = entry
    return values


def run_figures(folder, block, bench, corner, rows):
    """Table lines of one run, one for each row that the run judges."""
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    wanted = expected_rows(rows, bench)
    labels = {row.get("about", name): name for name, row in wanted.items()}
    if len(labels) != len(wanted):
        raise CrossingError(f"rows of bench {bench} share a label, so table.md can't tell them apart")
    unknown = set(table) - set(labels)
    if unknown:
        raise CrossingError(f"{folder}: rows {sorted(unknown)} are not rows of bench {bench}")
    missing = set(labels) - set(table)
    if missing:
        raise CrossingError(f"{folder}: table.md lacks {sorted(labels[label] for label in missing)}")
    stray = set(values) - set(wanted)
    if stray:
        raise CrossingError(f"{folder}: values.csv holds rows {sorted(stray)} of no table line")

    lines = []
    for label, entry in table.items():
        name = labels[label]
        row = wanted[name]
        value = values.get(name)
        measured = not entry["Status"].startswith("not measured")
        if measured != (value is not None):
            raise CrossingError(f"{folder}: row {name} is {entry['Status']!r} in table.md "
                                f"but {'has no' if value is None else 'has a'} value in values.csv")
        if value is not None and value["where"] != corner:
            raise CrossingError(f"{folder}: row {name} ran at {value['where']}, not {corner}")
        if measured and entry["Where"] != corner:
            raise CrossingError(f"{folder}: table.md places row {name} at {entry['Where']}, not {corner}")

        unit = row.get("unit", "")
        if entry["Unit"] not in ("", unit):
            raise CrossingError(f"{folder}: row {name} in {entry['Unit']!r}, not {unit!r}")

        limit = entry["Limit"]
        if "corners" in row and corner not in row["corners"]:
            limit += f" (stated at {', '.join(row['corners'])})"
        status = "no limit" if entry["Limit"] == "no limit" and measured else entry["Status"]
        lines.append({
            "Block": block,
            "Bench": bench,
            "Crossing": corner,
            "Figure": row["figure"],
            "Limit": limit,
            "Value": f"{value['value']:.4g}" if value else "none",
            "Unit": unit,
            "Status": status,
            "row": name,
            "netlist": value["netlist"] if value else None,
        })
    check_exit_status(folder, lines)
    return lines


def check_exit_status(folder, lines):
    """The exit status of signoff sim must agree with its table: 1 for a missed row, else 0."""
    path = folder.parent / f"{folder.name}.status"
    if not path.is_file():
        raise CrossingError(f"no exit status {path}")
    text = path.read_text().strip()
    if text not in ("0", "1"):
        raise CrossingError(f"{path}: signoff sim ended with status {text!r}")
    failed = any(line["Status"].startswith(("missed", "not measured")) and "(stretch)" not in line["Status"]
                 for line in lines)
    if failed != (text == "1"):
        raise CrossingError(f"{path}: status {text} disagrees with the table of {folder}")


def collect(config, runs, corners, benches, root="."):
    rows, known_corners, drawn = read_config(config, root)
    for corner in corners:
        if corner not in known_corners:
            raise CrossingError(f"{config} defines no corner {corner}")
    lines = []
    for block, bench in benches:
        if not expected_rows(rows, bench):
            raise CrossingError(f"{config} has no row on bench {bench}")
        order = list(expected_rows(rows, bench))
        bench_lines = []
        for corner in corners:
            bench_lines += run_figures(Path(runs) / bench / corner, block, bench, corner, rows)
        lines += sorted(bench_lines, key=lambda line: order.index(line["row"]))
    return lines, [known_corners[name] for name in corners], sorted(drawn)


# DOCUMENT

def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"


def list_table(headings, records, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [headings] + records:
        text.append(f"   * - {record[0]}")
        text += [f"     - {cell}" for cell in record[1:]]
    return text


def render(lines, corners, config, drawn=()):
    netlists = sorted({line["netlist"] for line in lines if line["netlist"]})
    misses = [line for line in lines if line["Status"].startswith(("missed", "not measured"))]
    command = f"signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1"

    text = [
        f".. Generated by bench/crossings.py from the runs of make crossings ({command}).",
        "   Do not edit. Run make crossings again.",
        "",
        "Crossings of the ranges",
        "=======================",
        "",
        "The specification's corners pair fast process with high supply and heat, and slow process",
        "with low supply and cold. We run each block's shortest benches once more at the other",
        "ends of the supply (1.62 to 1.98 V) and temperature (-20 to 60 C) ranges, and with the",
        "passives set against the transistors. These runs are not part of CI.",
        "",
        f"Every figure below comes from ``{command}``, on the {' and '.join(netlists) or 'no'} netlist"
        + (" with the blocks' estimated wire loads" if netlists == ["schematic"] else "")
        + (f", except the drawn {', '.join(drawn)}, whose extraction is simulated." if drawn else "."),
        "The ratio bench runs its nominal sample alone, since mismatch is covered by its own row.",
        "Limit and status are signoff's own. A limit stated at fewer corners is applied here for",
        "information, and a figure that no row bounds reads \"no limit\".",
        "",
        "Corners",
        "-------",
        "",
    ]
    text += list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         passives(corner)] for corner in corners],
                       [8, 4, 4, 4, 6])
    text += ["", "Figures", "-------", ""]
    if misses:
        text.append(f"{len(misses)} figures missed their limit or were not measured:")
        text.append("")
        for line in misses:
            value = "" if line["Value"] == "none" else " ".join(filter(None, [line["Value"], line["Unit"]])) + ", "
            text.append(f"* {line['Figure']} at {line['Crossing']}: {value}limit {line['Limit']}, "
                        f"{line['Status']}")
    else:
        text.append("Every figure with a limit met it at every crossing.")
    text.append("")
    text += list_table(HEADINGS, [[line[key] for key in HEADINGS] for line in lines],
                       [5, 5, 8, 9, 7, 4, 3, 7])
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the crossing runs")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with BENCH/CORNER/spec of each run")
    parser.add_argument("--corners", required=True, help="crossings, with commas between them")
    parser.add_argument("--bench", action="append", required=True, metavar="BLOCK:BENCH")
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".", help="project root for the configuration's includes")
    arguments = parser.parse_args(argv)

    benches = []
    for pair in arguments.bench:
        block, _, bench = pair.partition(":")
        if not block or not bench:
            parser.error(f"--bench {pair!r} is not BLOCK:BENCH")
        benches.append((block, bench))
    corners = [name for name in arguments.corners.split(",") if name]
    try:
        lines, corner_data, drawn = collect(arguments.config, arguments.runs, corners, benches, arguments.root)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(render(lines, corner_data, arguments.config, drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())

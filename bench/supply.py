#!/usr/bin/env python3
"""Shift of the reading between the low and high supply at the typical corner and 27 C."""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from conversion import compile_controller, transistor_run     # noqa: E402
from model import chips, controller, decode, subranges         # noqa: E402
from runners import corner                                     # noqa: E402
from runners.ngspice import cells_netlist, corner_header   # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
LOW, NOMINAL, HIGH = SUPPLIES
TEMP = 27.0
FIELDS = {"model_count": float, "model_range": str, "model_c": float,
          "count": int, "range": str, "reading_c": float}


class SupplyError(ValueError):
    pass


# MODEL

def fractional_count(front, subrange, idle, threshold, temp):
    """The model's count without quantization at one temperature.

    mean_count gives 128 D with the drift per cycle. The reset level and the comparator threshold
    shift the count once, by their difference over the step that one decision makes on the
    integrator output, (a0 - a1) dV Cu / Cint.
    """
    temps = np.asarray(front["temp"], float)
    for name in ("dv", "vbe"):
        if np.shape(front[name]) != temps.shape or not np.all(np.isfinite(front[name])):
            raise SupplyError(f"front end {name} is garbled")
    if not temps[0] <= temp <= temps[-1]:
        raise SupplyError(f"{temp} C lies outside the front end's sweep")
    idle_temps = np.asarray(idle["temp"], float)
    if not idle_temps.min() <= temp <= idle_temps.max():
        raise SupplyError(f"{temp} C lies outside the idle runs' temperatures")
    levels = [np.asarray(idle["start"], float), np.asarray(idle["step"], float), np.asarray(threshold, float)]
    if any(np.shape(level) != idle_temps.shape or not np.all(np.isfinite(level)) for level in levels):
        raise SupplyError("idle levels or threshold are garbled")
    start, step, limit = (float(np.interp(temp, idle_temps, level)) for level in levels)
    count = float(np.interp(temp, temps, decode.mean_count(front, subrange, step)))
    dv = float(np.interp(temp, temps, front["dv"]))
    decision = (subrange.a0 - subrange.a1) * dv / decode.CINT_UNITS
    return count + (start - limit) / decision


def model_reading(parameters, table, temp=TEMP):
    """Range, fractional count and decoded reading (C) of the model at one temperature."""
    def count(name):
        subrange = table[name]
        return fractional_count(parameters.fronts[name], subrange, parameters.idle, parameters.threshold, temp)

    return decoded_reading(count, table)


def decoded_reading(count, table):
    """Range, fractional count and decoded reading (C), with the range picked as the controller
    picks it from the rounded counts that `count` gives for each sub-range's name."""
    conversions, _, _ = controller.reading(lambda name: int(round(count(name))), table)
    name = conversions[-1][0]
    value = count(name)
    return name, value, float(decode.decode(value, name, table))


# TRANSISTORS

def final_conversion(conversions):
    """Range and count of the reading, the last conversion of the run."""
    if not conversions:
        raise SupplyError("the run has no complete conversion")
    last = conversions[-1]
    return last["range"], int(last["count"])


# FIGURES

def shift(figures, key, low=LOW, high=HIGH):
    """Change of a figure from the low to the high supply; positive when it rises with supply."""
    for supply in (low, high):
        if supply not in figures:
            raise SupplyError(f"no figures at {supply} V")
    return figures[high][key] - figures[low][key]


def load(path):
    """Figures of a finished run, keyed by supply."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no figures {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SupplyError(f"{path}: {error}") from error
    if not isinstance(raw, dict) or not raw:
        raise SupplyError(f"{path}: no supplies")
    figures = {}
    for supply, entry in raw.items():
        try:
            volts = float(supply)
        except ValueError:
            raise SupplyError(f"{path}: supply {supply!r} is not a number") from None
        if not isinstance(entry, dict) or set(entry) != set(FIELDS):
            raise SupplyError(f"{path}: figures at {supply} V are not {', '.join(FIELDS)}")
        for name, kind in FIELDS.items():
            value = entry[name]
            if kind is str:
                if value not in subranges.NAMES:
                    raise SupplyError(f"{path}: {name} {value!r} at {supply} V is no sub-range")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SupplyError(f"{path}: {name} at {supply} V is not a number")
            elif kind is int and value != int(value):
                raise SupplyError(f"{path}: {name} at {supply} V is not a whole count")
        figures[volts] = {name: kind(entry[name]) for name, kind in FIELDS.items()}
    return figures


def report(figures, low=LOW, high=HIGH, nominal=NOMINAL):
    lines = []
    for supply in sorted(figures):
        entry = figures[supply]
        lines.append(f"{supply:.2f} V  model {entry['model_range']} {entry['model_count']:.3f}, "
                     f"{entry['model_c']:.3f} C  transistors {entry['range']} {entry['count']}, "
                     f"{entry['reading_c']:.4f} C")
    if nominal not in figures:
        raise SupplyError(f"no figures at {nominal} V")
    model_shift = shift(figures, "model_c", low, high)
    count_shift = shift(figures, "model_count", low, high)
    lines.append(f"model_shift_c = {model_shift:.4f}")
    lines.append(f"model_shift_counts = {count_shift:.4f}")
    if figures[low]["range"] == figures[high]["range"]:
        lines.append(f"transistor_shift_counts = {shift(figures, 'count', low, high)}")
    lines.append(f"transistor_shift_c = {shift(figures, 'reading_c', low, high):.4f}")
    lines.append(f"model_c_nominal = {figures[nominal]['model_c']:.4f}")
    return lines


# RUNS

def model_figures(workdir, header, netlist, table):
    parameters = corner.simulate(header, netlist, workdir / "model", table, (TEMP,), 1)
    name, count, reading = model_reading(parameters, table)
    return {"model_count": count, "model_range": name, "model_c": reading}


def transistor_figures(workdir, header, netlist, supply, table, vvp):
    found = transistor_run(header, netlist, workdir / "conversion", TEMP, vvp, supply, table)[0]
    name, count = final_conversion(found)
    return {"count": count, "range": name, "reading_c": float(chips.readings(count, name, table))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build/supply"))
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    table = subranges.load()
    inputs = {}
    for supply in SUPPLIES:
        folder = workdir / f"{supply:g}V"
        folder.mkdir(parents=True, exist_ok=True)
        inputs[supply] = (folder, corner_header(folder / "header.spice", vdd=supply, temp=TEMP),
                          cells_netlist(folder / "cells.spice"))
    vvp = compile_controller(workdir)

    # A model's block runs take two threads, so the supplies' models go one at a time ahead of the
    # three conversions.
    figures = {f"{supply:g}": model_figures(*inputs[supply], table) for supply in SUPPLIES}
    with ThreadPoolExecutor(max_workers=len(SUPPLIES)) as pool:
        jobs = {supply: pool.submit(transistor_figures, *inputs[supply], supply, table, vvp) for supply in SUPPLIES}
        for supply, job in jobs.items():
            figures[f"{supply:g}"].update(job.result())

    path = workdir / "supply.json"
    path.write_text(json.dumps(figures, indent=1))
    print("\n".join(report(load(path))))


if __name__ == "__main__":
    main()

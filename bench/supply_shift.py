#!/usr/bin/env python3
"""Shift of the reading from the low to the high supply, from the front end's DC levels at one corner."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model import decode, subranges                             # noqa: E402
from runners.ngspice import SimulationError, run               # noqa: E402
from runners.samples import figures                             # noqa: E402
from supply import HIGH, LOW, SupplyError, decoded_reading, shift   # noqa: E402

UNIT_FLOOR = 0.1e-6       # A, a unit below this is a beta multiplier left in its zero-current state
LEVELS = ("vbe", "dv", "unit")


# DECK

def deck(header, netlist, supplies=(LOW, HIGH)):
    """Bias, front end and the OTA as the bias's load, at DC at each supply."""
    lines = ["* front end at two supplies", Path(header).read_text(), f".include {Path(netlist).resolve()}",
             "Vdda vdda 0 {vdd}",
             "Venable enable 0 {vdd}",
             "Renable enable en 1k",
             "Xbias vdda 0 en bias_iref ibias vcm 0 vdda bias",
             "Viref iref bias_iref 0",
             "Xfrontend vdda 0 en iref veh vel vbe frontend",
             "Xota vdda 0 en vcm out out ibias ota",
             ".control", "set num_threads=1", "set numdgt=10"]
    for index, supply in enumerate(supplies):
        lines += [f"alter vdda dc={supply:g}", f"alter venable dc={supply:g}", "op",
                  f"let vbe_{index} = v(vbe)", f"let dv_{index} = v(veh) - v(vel)", f"let unit_{index} = i(viref) / 2",
                  f"print vbe_{index}", f"print dv_{index}", f"print unit_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def levels_from_log(log, supplies=(LOW, HIGH)):
    """VBE, delta-VBE (V) and the unit current (A) at each supply, from the deck's echoed lines."""
    names = [f"{level}_{index}" for index in range(len(supplies)) for level in LEVELS]
    found = figures(log, names)
    return {supply: {level: found[f"{level}_{index}"] for level in LEVELS} for index, supply in enumerate(supplies)}


# READING

def reading(levels, table):
    """Sub-range and decoded reading (C) of the front end's levels, as the controller picks the sub-range."""
    values = [levels.get(level) for level in LEVELS]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values):
        raise SupplyError(f"front-end levels {levels} are not all numbers")
    if levels["unit"] < UNIT_FLOOR:
        raise SupplyError(f"unit current {levels['unit'] * 1e6:.4f} uA: the bias did not start")
    if not 0 < levels["dv"] < levels["vbe"]:
        raise SupplyError(f"delta-VBE {levels['dv']} V and VBE {levels['vbe']} V are not a front end's levels")
    front = {"dv": levels["dv"], "vbe": levels["vbe"]}

    def count(name):
        return float(decode.mean_count(front, table[name]))

    name, _, value = decoded_reading(count, table)
    return name, value


def supply_shift(levels, table, low=LOW, high=HIGH):
    """Readings at each supply, and the signed shift (C) from the low to the high one."""
    readings = {}
    for supply, entry in levels.items():
        name, value = reading(entry, table)
        readings[supply] = {"range": name, "reading_c": value}
    return readings, shift(readings, "reading_c", low, high)


def report(levels, table, low=LOW, high=HIGH):
    readings, signed = supply_shift(levels, table, low, high)
    lines = []
    for supply in (low, high):
        entry, result = levels[supply], readings[supply]
        lines.append(f"{supply:.2f} V: VBE {entry['vbe'] * 1e3:.4f} mV, delta-VBE {entry['dv'] * 1e3:.4f} mV, "
                     f"unit {entry['unit'] * 1e6:.4f} uA, {result['range']} {result['reading_c']:.4f} C")
    lines += [f"shift_c = {abs(signed):.4f}", f"signed_shift_c = {signed:.4f}",
              f"unit_shift_pct = {100 * (levels[high]['unit'] / levels[low]['unit'] - 1):.4f}"]
    return lines


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = run(deck(header, netlist), workdir, "supply_shift")
        print("\n".join(report(levels_from_log(log), subranges.load())))
    except (SimulationError, SupplyError) as error:
        sys.exit(f"supply_shift: {error}")


if __name__ == "__main__":
    main()

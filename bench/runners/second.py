"""Block runs of the second-order modes: both integrators with no input, and the ota's offset spread."""
import re
from pathlib import Path

import numpy as np

from model import loop2

from . import decks, samples
from .ngspice import ROOT, SimulationError, read_columns, run

OTA_CURRENT = 0.25e-6              # one bias unit at 27 C, sunk from the ota's IBIAS
OTA_INPUT = 0.55                   # VCM


def check_netlist(netlist, top_level=ROOT / "spice/thermo_analog.spice", controls=None):
    """Fail plainly where the netlist or the analog top level lacks the second integrator."""
    if not re.search(r"^\.subckt\s+integrator2\b", Path(netlist).read_text(), re.M | re.I):
        raise SimulationError(f"{netlist} has no integrator2 subcircuit: list the cell in the bench")
    top = Path(top_level).read_text()
    ports = re.search(r"^\.subckt\s+thermo_analog\s+(.*)$", top, re.M | re.I)
    if not ports or ports.group(1).split()[-1].upper() != "EN2":
        raise SimulationError("thermo_analog does not end its ports with EN2")
    if not re.search(r"^Xintegrator2\s.*\bOUT2\b", top, re.M | re.I):
        raise SimulationError("thermo_analog has no Xintegrator2 driving OUT2")
    if "en2" not in (decks.CONTROLS if controls is None else controls):
        raise SimulationError("bench/runners/decks.py drives no EN2")


def idle_modulator2(header, netlist, workdir, temp, cycles=4):
    """Reset levels and drifts a cycle of both integrators with EN2 high and no group switching.

    As the first-order idle run, with EN2 raised together with EN as the controller raises it for a
    second-order reading. OUT1 and OUT2 are read against VCM at each clock fall. x2 holds feed times
    the sum of x1 over the cycles before, which is taken out before its line is fitted.
    """
    check_netlist(netlist)
    run(idle2_deck(header, netlist, temp, cycles), workdir, "idle2", "second-order idle runs")
    columns = read_columns(f"{workdir}/idle2.dat", ["clk", "out", "out2", "vcm"])
    reset_end = decks.PERIOD / 2 + 4 * decks.PERIOD
    falls = reset_end + decks.PERIOD / 2 + decks.PERIOD * np.arange(cycles) - 20e-9
    first = np.interp(falls, columns["x"], columns["out"] - columns["vcm"])
    second = np.interp(falls, columns["x"], columns["out2"] - columns["vcm"])
    return fit_levels(first, second)


def idle2_deck(header, netlist, temp, cycles):
    period = decks.PERIOD
    reset_start = decks.PERIOD / 2 + 3 * period
    reset_end = reset_start + period
    stop = reset_end + (cycles + 0.6) * period
    # the top level may hold EN2 low for the first-order decks, so its own EN2 source is replaced
    top = [line for line in decks.top_level() if not line.lower().startswith("ven2 ")]
    lines = decks.preamble("both integrators with no input", header, netlist, temp) + top
    lines += [
        ".options trtol=1",
        "Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})",
        f"Vint_rst int_rst_drive 0 pwl(0 0 {reset_start + 20e-9} 0 {reset_start + 25e-9} {{vddd}}"
        f" {reset_end + 20e-9} {{vddd}} {reset_end + 25e-9} 0)",
    ]
    for name in decks.CONTROLS[2:]:
        lines.append(f"V{name} {name}_drive 0 pwl(0 0 1u 0 1.005u {{vddd}})" if name == "en2"
                     else f"V{name} {name}_drive 0 0")
    saves = ["v(clk)", "v(xanalog.out)", "v(xanalog.out2)", "v(xanalog.vcm)"]
    return "\n".join(lines + decks.control(f"tran 10n {stop:.9g} 0 20n", saves, "idle2.dat"))


def fit_levels(first, second, feed=loop2.FEED):
    """start, step, start2 and step2 from x1 and x2 at the end of cycles 1, 2, ...

    x1[k] = start + k step, and x2[k] = start2 + k step2 + feed (x1[0] + ... + x1[k - 1]).
    """
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.ndim != 1 or first.shape != second.shape or len(first) < 3 or not np.all(np.isfinite(first + second)):
        raise SimulationError("the idle run needs at least three finite levels of each integrator")
    cycle = np.arange(1, len(first) + 1)
    step, start = np.polyfit(cycle, first, 1)
    carried = feed * (cycle * start + step * cycle * (cycle - 1) / 2)
    step2, start2 = np.polyfit(cycle, second - carried, 1)
    return {"start": float(start), "step": float(step), "start2": float(start2), "step2": float(step2)}


def ota_deck(header, netlist):
    return "\n".join([
        "* ota offset in unity gain", Path(header).read_text(), f".include {Path(netlist).resolve()}",
        "Vdda vdda 0 {vdd}",
        "Venable en 0 {vdd}",
        f"Ibias ibias 0 {OTA_CURRENT}",
        f"Vinput input 0 {OTA_INPUT}",
        "Xota vdda 0 en input out out ibias ota",
        ".control", "set num_threads=1", "op", "let offset = v(out) - v(input)", "print offset",
        ".endc", ".end", ""])


def ota_offset(header, netlist, workdir, seed):
    """The ota's input offset in unity gain (V), one mismatch sample or none for seed None."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sampled = samples.sample_header(header, seed, workdir / "header.spice")
    log = run(ota_deck(sampled, netlist), workdir, "ota", "ota offset samples", samples.INIT)
    return samples.figures(log, ["offset"])["offset"]


def ota_offsets(header, netlist, workdir, pool, seeds=samples.SEEDS):
    """Futures of the nominal offset and of one offset a seed, at the corner's temperature."""
    nominal = pool.submit(ota_offset, header, netlist, Path(workdir) / "nominal", None)
    return nominal, [pool.submit(ota_offset, header, netlist, Path(workdir) / f"sample_{seed}", seed) for seed in seeds]


def levels(header, netlist, workdir, idle, temp=27.0):
    """The loop levels of the second-order modes at idle's temperatures.

    One run at `temp` keeps the cost near a CPU-minute, so x1 follows the first-order levels in
    temperature with the run's difference at `temp`, and x2's levels are taken as constant. It
    fails where the netlist lacks integrator2.
    """
    check_netlist(netlist)
    found = idle_modulator2(header, netlist, Path(workdir) / "idle2", temp)
    temps = np.asarray(idle["temp"], float)
    result = {"temp": temps, "source": "block runs"}
    for name in ("start", "step"):
        values = np.asarray(idle[name], float)
        result[name] = values + found[name] - float(np.interp(temp, temps, values))
    for name in ("start2", "step2"):
        result[name] = np.full(len(temps), found[name])
    return result


def over_temps(levels, threshold):
    """The levels and the comparator threshold at each of the block runs' temperatures, as the decode
    fit follows them."""
    values = {name: np.asarray(levels[name], float) for name in ("temp", "start", "step", "start2", "step2")}
    values["threshold"] = np.asarray(threshold, float)
    return values

"""Front end at DC with the pnp's p-diffusion and the bias resistor's sheet resistances set by hand."""
import re
from pathlib import Path

import numpy as np

from model import kit, process

from . import blocks
from .ngspice import SimulationError

STEP = 5.0              # C between the grid's points in temperature


def sheet_header(header_path, values, path):
    """The corner header with the kit's resistor parameters inlined and the given sheets fixed.

    models_global.spice derives sw_func_rdp (and with it the pnp's IS) from sw_rdp as it is read,
    so a .param placed after it changes nothing. The values are therefore set in the copy of
    parameters_res_*.spice that stands where the header includes it.
    """
    text = Path(header_path).read_text()
    match = re.search(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", text, re.M)
    if not match:
        raise SimulationError(f"{header_path}: no parameters_res include")
    later = text.find("models_global.spice")
    if later < match.end():
        raise SimulationError(f"{header_path}: models_global is read ahead of the resistor parameters")
    source = Path(match.group(1))
    if not source.exists():
        raise SimulationError(f"{source} is missing")
    parameters = source.read_text()
    for name, value in values.items():
        parameters, found = re.subn(rf"^\.param\s+{re.escape(name)}\s*=.*$", f".param {name} = {value:.6g}",
                                    parameters, flags=re.M)
        if found != 1:
            raise SimulationError(f"{source}: {name} defined {found} times")
    inlined = f"* {source.name} with {', '.join(values)} set by hand\n{parameters}\n"
    Path(path).write_text(text[:match.start()] + inlined + text[match.end():])
    return Path(path)


def spans():
    return kit.sheet_span(process.RDP), kit.sheet_span(process.HIGH_PO)


def grid(header, netlist, workdir, reference, pool, step=STEP):
    """The front-end sweep at low, nominal and high sw_rdp and res_high_po: a process.Grid.

    Each point of the grid is swept every `step` C, and its difference from the corner's own
    sweep (`reference`, from blocks.frontend_sweep) is taken back to the reference's temperatures.
    """
    temps = np.asarray(reference["temp"], float)
    coarse = coarse_temps(temps, step)
    rdp_span, high_po_span = spans()
    rdp = sorted(rdp_span)
    high_po = sorted(high_po_span)
    jobs = {}
    for i, rdp_value in enumerate(rdp):
        for j, high_po_value in enumerate(high_po):
            folder = Path(workdir) / f"sheets_{i}{j}"
            folder.mkdir(parents=True, exist_ok=True)
            fixed = sheet_header(header, {process.RDP: rdp_value, process.HIGH_PO: high_po_value},
                                 folder / "header.spice")
            jobs[i, j] = pool.submit(blocks.frontend_sweep, fixed, netlist, folder, "sheets", coarse, "sheets")
    shape = (len(rdp), len(high_po), len(temps))
    dv, vbe = np.zeros(shape), np.zeros(shape)
    for (i, j), job in jobs.items():
        sweep = job.result()
        dv[i, j] = on_reference(reference["temp"], reference["dv"], coarse, sweep["dv"])
        vbe[i, j] = on_reference(reference["temp"], reference["vbe"], coarse, sweep["vbe"])
    result = process.Grid(np.array(rdp, float), np.array(high_po, float), temps, dv, vbe)
    result.check()
    return result


def coarse_temps(temps, step):
    """Every temperature of `temps` that lies a whole number of steps from the first, ends included."""
    temps = np.asarray(temps, float)
    if temps.ndim != 1 or len(temps) < 2 or not np.all(np.diff(temps) > 0) or step <= 0:
        raise ValueError("the temperatures must increase, and the step must be positive")
    spans = (temps - temps[0]) / step
    kept = temps[np.isclose(spans, np.round(spans), rtol=0, atol=1e-9)]
    if len(kept) < 2 or kept[-1] != temps[-1]:
        raise ValueError(f"a step of {step:g} C does not reach {temps[-1]:g} C from {temps[0]:g} C")
    return kept


def on_reference(reference_temps, reference, temps, values):
    """values, taken at temps, moved onto the reference's temperatures.

    The difference from the reference is interpolated, and the reference supplies the curvature.
    """
    reference_temps = np.asarray(reference_temps, float)
    reference = np.asarray(reference, float)
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if reference.shape != reference_temps.shape or values.shape != temps.shape or len(temps) < 2:
        raise ValueError("one value a temperature, and at least two temperatures")
    if temps[0] != reference_temps[0] or temps[-1] != reference_temps[-1] or np.any(np.diff(temps) <= 0):
        raise ValueError("the sweep must increase and span the reference's temperatures")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(reference)):
        raise ValueError("a level is not finite")
    difference = values - np.interp(temps, reference_temps, reference)
    return reference + np.interp(reference_temps, temps, difference)

"""Front end at DC with the pnp's p-diffusion and the bias resistor's sheet resistances set by hand."""
import re
from pathlib import Path

import numpy as np

from model import kit, process

from . import blocks
from .ngspice import SimulationError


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


def grid(header, netlist, workdir, temps, pool):
    """The front-end sweep at low, nominal and high sw_rdp and res_high_po: a process.Grid."""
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
            jobs[i, j] = pool.submit(blocks.frontend_sweep, fixed, netlist, folder, "sheets", temps, "sheets")
    shape = (len(rdp), len(high_po), len(temps))
    dv, vbe = np.zeros(shape), np.zeros(shape)
    for (i, j), job in jobs.items():
        sweep = job.result()
        dv[i, j], vbe[i, j] = sweep["dv"], sweep["vbe"]
    result = process.Grid(np.array(rdp, float), np.array(high_po, float), np.asarray(temps, float), dv, vbe)
    result.check()
    return result

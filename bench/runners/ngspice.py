"""Running ngspice on decks made from a corner header and the cells' netlist."""
import os
import re
import subprocess
import threading
from collections import Counter
from pathlib import Path

import numpy as np

from model.kit import KIT

from . import turns

CELL_LIBRARY = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = Path(__file__).resolve().parents[2]


class SimulationError(RuntimeError):
    pass


def header_without_temp(header_path):
    """The corner header with its .temp line removed, and the supply it sets."""
    text = Path(header_path).read_text()
    if not re.search(r"^\.param vdd=", text, re.M):
        raise SimulationError(f"{header_path}: no .param vdd line")
    return re.sub(r"^\.temp .*$", "", text, flags=re.M)


def kit_cell(name):
    """One subcircuit of the kit's standard-cell netlist, copied for a run."""
    text = CELL_LIBRARY.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SimulationError(f"{name} is not in {CELL_LIBRARY}")
    return match.group(0) + "\n"


CPU_SECONDS = Counter()           # ngspice CPU time by group of runs
_cpu_lock = threading.Lock()


def run(deck_text, workdir, name, group=None, init=(), priority=0):
    """Write the deck, run ngspice in batch mode and return its log. Any error raises.

    init holds lines for a .spiceinit in the run folder. The run's CPU time is added to
    CPU_SECONDS under `group` (default: the run's name). The run waits for a turn on the
    machine's cores (runners.turns), the highest priority first.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if init:
        (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    return _run(deck, log, group or name, priority)


def _run(deck, log, group, priority):
    with open(log, "w") as handle, turns.turn(priority) as turn:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        turn.started()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _cpu_lock:
        CPU_SECONDS[group] += usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    failed = log_failures(text)
    if process.returncode != 0 or failed:
        raise SimulationError(f"{deck}: ngspice failed ({process.returncode}): " + " | ".join(failed[:5]))
    return text


AFTER_STOP = ("pause requested", "too many iterations", "simulation interrupted")


def log_failures(text):
    """The lines of an ngspice log that make the run a failure.

    A `stop when` ends the analysis on purpose. ngspice then reports the pause or, at times, a stale
    "too many iterations", and the interruption. These are accepted only right after the stop.
    """
    failed = []
    stopped = False
    for line in text.splitlines():
        lower = line.lower()
        if "condition met: stop" in lower:
            stopped = True
            continue
        if stopped and any(said in lower for said in AFTER_STOP):
            continue
        if not line.strip() or lower.startswith("note:"):
            continue
        stopped = False
        if re.search(r"\berror\b|simulation interrupted|timestep too small|unable to open|too many iterations",
                     line, re.I) and "no error" not in lower:
            failed.append(line)
    return failed


def read_columns(path, names):
    """wrdata output as a dict of arrays: x first, then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def corner_header(path, process="tt", res="typical", cap="typical", vdd=1.8, temp=27):
    """A corner header of the kit's combined models, for runs made outside the sign-off command."""
    combined = KIT / "libs.tech/combined"
    res_file = {"typical": "nom", "high": "high", "low": "low"}[res]
    cap_file = {"typical": "nom", "high": "high", "low": "low"}[cap]
    lines = [f"* {process} corner", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{process}.spice",
             f".include {combined}/continuous/parameters_res_{res_file}.spice",
             f".include {combined}/continuous/parameters_cap_{cap_file}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", f".param vddd={vdd}", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


EXTRACTED_FRONTEND = ROOT / "build/extracted/frontend.spice"
CELLS = ("bias", "frontend", "ota", "sampler", "integrator", "integrator2", "comparator", "phasegen")


def cells_netlist(path):
    """The leaf blocks of spice/ in one file, with the front end as extracted from its layout."""
    frontend = EXTRACTED_FRONTEND
    if not frontend.exists():
        raise SimulationError(f"{frontend} is missing: run `make extract` first")
    texts = [frontend.read_text() if name == "frontend" else (ROOT / "spice" / f"{name}.spice").read_text()
             for name in CELLS]
    if not re.search(r"^\.subckt frontend\b", texts[CELLS.index("frontend")], re.M | re.I):
        raise SimulationError(f"{frontend} has no frontend subcircuit")
    Path(path).write_text("\n".join(texts))
    return Path(path)


def typical(workdir):
    """Corner header and cells' netlist of the typical corner, written into workdir."""
    return corner_header(Path(workdir) / "header.spice"), cells_netlist(Path(workdir) / "cells.spice")

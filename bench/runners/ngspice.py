"""Running ngspice on decks made from a corner header and the cells' netlist."""
import fcntl
import hashlib
import os
import re
import shutil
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


def run(deck_text, workdir, name, group=None, init=(), priority=0, shared=False):
    """Write the deck, run ngspice in batch mode and return its log. Any error raises.

    init holds lines for a .spiceinit in the run folder. The run's CPU time is added to
    CPU_SECONDS under `group` (default: the run's name). The run waits for a turn on the
    machine's cores (runners.turns), the highest priority first. With shared, a run of the same
    deck made by another bench of the same sign-off run is copied in place of a run of its own.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if init:
        (workdir / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    store = shared_store() if shared else None
    if store is None:
        return _run(deck, log, group or name, priority)
    # the run's name is part of the entry: its log and deck are named after it
    key = f"{name}-{deck_key(deck_text, init)}"
    entry = store / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / ".done").exists():
            for kept in entry.iterdir():
                if kept.name != ".done":
                    shutil.copy2(kept, workdir / kept.name)
            with _cpu_lock:
                REUSED[group or name] += 1
            return log.read_text(errors="replace")
        before = {p.name: p.stat().st_mtime_ns for p in workdir.iterdir() if p.is_file()}
        text = _run(deck, log, group or name, priority)
        entry.mkdir(exist_ok=True)
        for made in workdir.iterdir():
            if made.is_file() and made != deck and before.get(made.name) != made.stat().st_mtime_ns:
                shutil.copy2(made, entry / made.name)
        (entry / ".done").touch()
        return text


REUSED = Counter()                # runs copied from another bench's run, by group


def reused_line():
    """The bench's line on the runs that it copied from another bench of its sign-off run."""
    return ("runs copied from another bench of this sign-off run: "
            + (", ".join(f"{group} {count}" for group, count in sorted(REUSED.items())) or "none"))


def shared_store():
    """The folder where the runs of one sign-off run are kept for its other benches, or None outside one.

    signoff runs a bench in OUT/spec/BENCH/CORNER (or BENCH/CORNER_sample_N) and a planted fault's
    benches in OUT/faults/NAME/run/spec/BENCH/CORNER, and empties OUT first. A fault's run shares
    the runs whose decks reach none of the subcircuits that its patch changed.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    parents = Path(folder).resolve().parents
    if len(parents) < 3 or parents[1].name != "spec":
        return None
    out = parents[2]
    if out.name == "run" and out.parent.parent.name == "faults":
        out = out.parent.parent.parent
    return out / ".shared"


def _statements(text):
    """The lines of a netlist with continuations joined, without comments and blank lines."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def _project_file(word):
    """A file that a deck names and that is not the kit's: a planted fault's run reads the project
    from a copy elsewhere, and its netlist from the sign-off run's folder."""
    path = Path(word.strip("\"'[]"))
    if not path.is_absolute() or not path.is_file():
        return None
    return None if KIT.resolve() in path.resolve().parents else path


def deck_key(deck_text, init=()):
    """A digest of what a run computes: the deck's own lines, its .spiceinit and the subcircuits that
    it reaches, whichever file holds them. Comments leave it, so that the copies of the cells'
    netlist that two benches hold, which differ in their title, give the same key, and so do the
    netlists of a planted fault where the deck reaches none of the subcircuits that it changed."""
    subcircuits, top = {}, []

    def read(text):
        current = None
        for line in _statements(text):
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = lower.split()[1]
                subcircuits[current] = [line]
            elif current is not None:
                subcircuits[current].append(line)
                if lower.startswith(".ends"):
                    current = None
            else:
                words = line.split()
                included = _project_file(words[1]) if lower.startswith(".include") and len(words) > 1 else None
                if included is not None:
                    read(included.read_text(errors="replace"))
                else:
                    top.append(line)

    read(deck_text)

    def named(line):
        words = [w for w in line.split() if "=" not in w]
        return words[-1].lower() if line[0] in "xX" and len(words) > 1 else None

    reached, queue = set(), [n for n in map(named, top) if n]
    while queue:
        name = queue.pop()
        if name in reached or name not in subcircuits:
            continue
        reached.add(name)
        queue += [n for n in map(named, subcircuits[name][1:]) if n]

    def hashed(match):
        path = _project_file(match.group(0))
        return "file:" + hashlib.sha256(path.read_bytes()).hexdigest() if path else match.group(0)

    lines = [re.sub(r"/[^\s\"'\]]+", hashed, line) for line in top]
    for name in sorted(reached):
        lines += subcircuits[name]
    lines += [".spiceinit"] + list(init)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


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

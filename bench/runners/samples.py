"""Bench decks run as the sign-off command runs a mismatch sample, at its fixed seeds."""
import re
from pathlib import Path

import numpy as np

from .ngspice import ROOT, SimulationError, read_columns, run

SEEDS = tuple(range(1, 31))       # the sign-off command's seeds of samples 1 to 30
# The sign-off command's deck runs use ngspice's HSPICE compatibility mode, which draws other
# values from a seed than the default mode. The samples take it too, so that seed N gives the
# mismatch of the sign-off command's sample N.
INIT = ("set ngbehavior=hsa",)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def sample_header(header_path, seed, path):
    """The corner header with device mismatch on and the given seed, or mismatch off for seed None."""
    text = Path(header_path).read_text()
    switch = ".param MC_MM_SWITCH=1" if seed is not None else ".param MC_MM_SWITCH=0"
    text, found = re.subn(r"^\.param MC_MM_SWITCH=\S+[ \t]*$", switch, text, flags=re.M)
    if found != 1:
        raise SimulationError(f"{header_path}: MC_MM_SWITCH set {found} times")
    text = re.sub(r"^\.option seed=.*$\n?", "", text, flags=re.M)
    if seed is not None:
        text = text.replace(switch, f"{switch}\n.option seed={seed}")
    Path(path).write_text(text)
    return Path(path)


def bench_deck(deck_path, header_path, netlist_path):
    """A bench deck with the header and the cells' netlist in place of its own cell includes."""
    lines = Path(deck_path).read_text().splitlines()
    netlist = Path(netlist_path).read_text()
    kept = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+\$ROOT/spice/(\w+)\.spice\s*$", line, re.I)
        if include and re.search(rf"^\.subckt\s+{include.group(1)}\b", netlist, re.M | re.I):
            continue
        kept.append(line.replace("$ROOT", str(ROOT)))
    if not any(line.strip().lower() == "set num_threads=1" for line in kept):
        raise SimulationError(f"{deck_path}: no `set num_threads=1`")
    return [lines[0], Path(header_path).read_text(), f".include {Path(netlist_path).resolve()}"] + kept


def live_front(deck_lines, temps, data):
    """The ratio deck with its emitters freed and EN held high, swept over temperature at DC."""
    held = [line for line in deck_lines if re.match(r"^Vheld_(high|low)\s", line)]
    enable = [line for line in deck_lines if re.match(r"^Ven\s+endrive\s+0\s", line)]
    if len(held) != 2 or len(enable) != 1:
        raise SimulationError("the ratio deck does not hold VEH and VEL by two sources and drive EN by one")
    body = [line if line not in enable else "Ven endrive 0 {vdd}" for line in deck_lines if line not in held]
    step = temps[1] - temps[0]
    return body[:body.index(".control")] + [
        ".control", "set num_threads=1", "save veh vel vbe", f"dc temp {temps[0]} {temps[-1]} {step}",
        f"wrdata {data} v(veh) v(vel) v(vbe)", ".endc", ".end", ""]


def figures(log, names):
    """The named figures that a deck echoed as `name = value`."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the log")
    return found


def ratio_sample(header, netlist, workdir, seed, temps):
    """The ratio bench's error with the emitters held, and delta-VBE and VBE against temperature with them live."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sampled = sample_header(header, seed, workdir / "header.spice")
    deck = bench_deck(ROOT / "bench/ratio.sp", sampled, netlist)
    held = run("\n".join(deck) + "\n", workdir, "ratio", "ratio samples", INIT)
    run("\n".join(live_front(deck, temps, "live.dat")), workdir, "live", "live front-end samples", INIT)
    columns = read_columns(workdir / "live.dat", ["veh", "vel", "vbe"])
    if len(columns["x"]) != len(temps) or np.max(np.abs(columns["x"] - temps)) > 1e-6:
        raise SimulationError(f"{workdir}: the live sweep did not cover the temperatures asked for")
    return {**figures(held, ["error_pct"]), "dv": columns["veh"] - columns["vel"], "vbe": columns["vbe"]}


def ratio_samples(header, netlist, workdir, pool, temps, seeds=SEEDS):
    """The nominal run and one run a seed: dicts of error_pct, and dv and vbe at temps."""
    temps = np.asarray(temps, float)
    nominal = pool.submit(ratio_sample, header, netlist, Path(workdir) / "nominal", None, temps)
    jobs = [pool.submit(ratio_sample, header, netlist, Path(workdir) / f"sample_{seed}", seed, temps)
            for seed in seeds]
    return nominal.result(), [job.result() for job in jobs]

"""Every block simulation that the model needs at one corner."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import blocks

TEMPS = (-20.0, 27.0, 60.0)
SWEEP = np.arange(-25.0, 66.0, 1.0)


@dataclass
class Parameters:
    fronts: dict          # sub-range name to its loaded front end against temperature
    idle: dict            # temp, start and step of the integrator with no input
    threshold: np.ndarray  # comparator threshold at each of idle["temp"]
    sweep: dict            # the front end's DC sweep, without the sampler's load


def simulate(header, netlist, workdir, table, temps=TEMPS, threads=3):
    """Front end (DC sweep, sampled levels once a sub-range), idle modulator and comparator at the given temperatures."""
    with ThreadPoolExecutor(max_workers=threads) as pool:
        idle = [pool.submit(blocks.idle_modulator, header, netlist, workdir / f"idle{t:g}", t) for t in temps]
        threshold = [pool.submit(blocks.comparator_threshold, header, netlist, workdir / f"comparator{t:g}", t)
                     for t in temps]
        sweep = blocks.frontend_sweep(header, netlist, workdir / "frontend", "dc", SWEEP)
        fronts = blocks.loaded_front(header, netlist, workdir, table, sweep, pool)
        runs = [future.result() for future in idle]
        levels = {"temp": np.array(temps), "start": np.array([r["start"] for r in runs]),
                  "step": np.array([r["step"] for r in runs])}
        return Parameters(fronts, levels, np.array([future.result() for future in threshold]), sweep)

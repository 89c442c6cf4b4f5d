#!/usr/bin/env python3
"""Unit counts a0, a1 and b of each sub-range that keep its guarded span inside the density limits.

Prints the best candidates from the typical-corner front end at DC; the chosen ones are written
into model/subranges.toml by hand. Run from the project root as `python3 -m model.allocate`.
"""
import argparse
from pathlib import Path

import numpy as np

from . import blocks, loop, subranges
from .ngspice import ROOT, typical

DV_UNITS = 39
VBE_UNITS = 3


def candidates(front, guarded, low=0.1, high=0.9, centre=0.5):
    """(score, a0, a1, b, density at the guarded ends), best first.

    A candidate must keep the guarded span inside [low, high]. The score prefers a wide swing of
    density (fine resolution) centred on `centre`, so that a corner's shift keeps inside the limits.
    """
    ends = [np.interp(t, front["temp"], front["dv"]) for t in guarded], \
           [np.interp(t, front["temp"], front["vbe"]) for t in guarded]
    found = []
    for b in range(1, VBE_UNITS + 1):
        for a0 in range(1, DV_UNITS + 1):
            for a1 in range(0, a0):
                d = [loop.density(dv, vbe, a0, a1, b) for dv, vbe in zip(*ends)]
                if min(d) < low or max(d) > high:
                    continue
                swing = abs(d[1] - d[0])
                score = swing - 2 * abs(0.5 * (d[0] + d[1]) - centre)
                found.append((score, a0, a1, b, d))
    return sorted(found, key=lambda c: -c[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build/allocate"))
    parser.add_argument("--low", type=float, default=0.15)
    parser.add_argument("--high", type=float, default=0.85)
    args = parser.parse_args()
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = typical(workdir)
    table = subranges.load(thresholds=None)
    front = blocks.frontend_sweep(header, netlist, workdir, "dc", np.arange(-25.0, 66.0, 1.0))
    for subrange in table.ranges:
        print(f"{subrange.name} guarded {subrange.guarded[0]} to {subrange.guarded[1]} C")
        for score, a0, a1, b, d in candidates(front, subrange.guarded, args.low, args.high)[:5]:
            print(f"  a0={a0:>2} a1={a1:>2} b={b}  density {d[0]:.3f} to {d[1]:.3f}  score {score:.3f}")


if __name__ == "__main__":
    main()

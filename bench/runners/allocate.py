"""Unit counts a0, a1 and b of each sub-range that keep its guarded span inside the density limits.

Prints the best candidates from the typical-corner front end at DC; the chosen ones are written
into model/subranges.toml by hand. Run from the project root as
`PYTHONPATH=bench python3 -m runners.allocate`.
"""
import argparse
from pathlib import Path

import numpy as np

from model import subranges
from model.allocate import candidates

from . import blocks
from .ngspice import ROOT, typical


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

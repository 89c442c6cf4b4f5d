#!/usr/bin/env python3
"""Build gm/ID tables of the kit's core MOS devices at the typical corner."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LIBRARY = KIT / "libs.tech/combined/sky130.lib.spice"
LENGTHS = [0.5, 1, 2, 4, 8, 16]
WIDTH = 4.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def deck(kind, temp, outfile):
    model = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep of {model}", f".lib {LIBRARY} tt", f".temp {temp}",
             f"Vd d 0 {sign * 0.6}", "Vg g 0 0"]
    columns = []
    saved = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"X{index} d g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        inner = f"@m.x{index}.m{model}"
        columns += [f"abs({inner}[id])", f"{inner}[gm]", f"{inner}[gds]", f"abs({inner}[cgg])"]
        saved += [f"{inner}[{name}]" for name in ("id", "gm", "gds", "cgg")]
    lines += [".control", "set num_threads=1", "save " + " ".join(saved),
              f"dc Vg 0 {sign * 1.8} {sign * 0.005}",
              f"wrdata {outfile} " + " ".join(columns), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(kind, temp, workdir):
    """One table a length: vgs, id/W, gm/ID, gm/gds, fT."""
    outfile = workdir / f"{kind}_T{temp}.dat"
    deckfile = workdir / f"{kind}_T{temp}.sp"
    deckfile.write_text(deck(kind, temp, outfile))
    run = subprocess.run(["ngspice", "-b", str(deckfile)], capture_output=True, text=True)
    if run.returncode != 0 or not outfile.exists():
        sys.exit(f"gmid: ngspice failed on {deckfile}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    raw = np.loadtxt(outfile)
    vgs = np.abs(raw[:, 0])
    tables = {}
    for index, length in enumerate(LENGTHS):
        ident, gm, gds, cgg = (raw[:, 8 * index + 2 * k + 1] for k in range(4))
        keep = ident > 1e-12
        tables[length] = np.column_stack([
            vgs[keep], ident[keep] / WIDTH, gm[keep] / ident[keep],
            gm[keep] / np.maximum(gds[keep], 1e-15),
            gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18))])
    return tables


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--temps", default="27")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = "vgs_v,id_per_um_a,gm_over_id_per_v,intrinsic_gain,ft_hz"
    for temp in [int(t) for t in args.temps.split(",")]:
        for kind in DEVICES:
            for length, table in sweep(kind, temp, out).items():
                np.savetxt(out / f"{kind}_L{length}_T{temp}.csv", table, delimiter=",",
                           header=header, comments="", fmt="%.6g")
                # one line a table: id/W at gm/ID of 20, 15, 10 and 5
                line = [f"{kind} L={length:>4} T={temp:>3}"]
                for target in (20, 15, 10, 5):
                    rows = table[table[:, 2] >= target]
                    line.append(f"gm/ID {target}: {rows[-1, 1]:.3g} A/um" if len(rows) else f"gm/ID {target}: -")
                print("  ".join(line))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model error after a one-point trim, 1000 chips with mismatch, from block simulations at one corner."""
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import chips, subranges   # noqa: E402
from runners import corner          # noqa: E402

CHIPS = 1000
SEED = 20261221
READ_TEMPS = np.arange(-20.0, 60.01, 0.5)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    table = subranges.load()
    parameters = corner.simulate(header, netlist, workdir, table)
    fronts, idle, threshold = parameters.fronts, parameters.idle, parameters.threshold

    gm_over_id = float(np.interp(27.0, fronts["M"]["temp"], fronts["M"]["mirror_gm_over_id"]))
    population = chips.draw(CHIPS, SEED, gm_over_id)
    worst, per_range = chips.error_after_trim(population, fronts, table, idle, threshold, READ_TEMPS)

    # density at the guarded ends of each sub-range, nominal chip, no noise
    densities = {}
    for subrange in table.ranges:
        ends = chips.counts(chips.nominal(), fronts[subrange.name], subrange, subrange.guarded, idle, threshold)
        densities[subrange.name] = (ends[0] / 128).tolist()
        print(f"{subrange.name}: density {densities[subrange.name][0]:.3f} to {densities[subrange.name][1]:.3f} "
              f"over {subrange.guarded[0]:g} to {subrange.guarded[1]:g} C, worst error {per_range[subrange.name]:.3f} C")
    print(f"drift per cycle {', '.join(f'{s * 1e3:.2f}' for s in idle['step'])} mV at "
          f"{', '.join(f'{t:g}' for t in idle['temp'])} C")
    for subrange in table.ranges:
        front = fronts[subrange.name]
        print(f"{subrange.name}: sampled against DC at {front['shift_temp']:g} C, delta-VBE "
              f"{front['dv_shift'] * 1e3:+.3f} mV, VBE {front['vbe_shift'] * 1e3:+.3f} mV")
    (workdir / "accuracy.json").write_text(json.dumps({
        "worst_per_chip": worst.tolist(), "per_range": per_range, "densities": densities,
        "idle_start": idle["start"].tolist(), "idle_step": idle["step"].tolist(),
        "threshold": threshold.tolist(), "mirror_gm_over_id": gm_over_id}, indent=1))
    flat = [d for pair in densities.values() for d in pair]
    print(f"temp_error_c = {worst.max():.4f}")
    print(f"temp_error_3sigma_c = {np.mean(worst) + 3 * np.std(worst):.4f}")
    print(f"density_low = {min(flat):.4f}")
    print(f"density_high = {max(flat):.4f}")


if __name__ == "__main__":
    main()

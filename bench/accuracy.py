#!/usr/bin/env python3
"""Model error after a one-point trim, 1000 chips with mismatch and process spread, from block simulations at one corner."""
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import chips, process, subranges   # noqa: E402
from runners import corner, sheets            # noqa: E402
from runners.ngspice import CPU_SECONDS       # noqa: E402

CHIPS = 1000
SEED = 20261221
SHEET_SEED = 20261222
READ_TEMPS = np.arange(-20.0, 60.01, 0.5)
IS_TOLERANCE = 0.05      # VBE shift against VT ln(sw_rdp / 197)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    table = subranges.load()
    parameters = corner.simulate(header, netlist, workdir, table)
    fronts, idle, threshold = parameters.fronts, parameters.idle, parameters.threshold
    with ThreadPoolExecutor(max_workers=3) as pool:
        grid = sheets.grid(header, netlist, workdir, corner.SWEEP, pool)

    # SHEET RESISTANCES TAKE EFFECT
    rdp_span, high_po_span = sheets.spans()
    ratios = process.is_scaling(grid, rdp_span[0])
    at_27 = int(np.argmin(np.abs(grid.temp - 27.0)))
    print(f"VBE at 27 C (mV) on the sheet grid, sw_rdp {', '.join(f'{v:g}' for v in grid.rdp)} by "
          f"res_high_po {', '.join(f'{v:g}' for v in grid.high_po)}:")
    for row in grid.vbe[:, :, at_27]:
        print("  " + "  ".join(f"{v * 1e3:8.3f}" for v in row))
    print(f"VBE shift over VT ln(sw_rdp/{rdp_span[0]:g}): {ratios.min():.4f} to {ratios.max():.4f}")
    if np.any(np.abs(ratios - 1) > IS_TOLERANCE):
        sys.exit("sw_rdp did not move VBE as IS = 197/sw_rdp predicts: the sheet override had no effect")

    # CHIPS
    gm_over_id = float(np.interp(27.0, fronts["M"]["temp"], fronts["M"]["mirror_gm_over_id"]))
    population = chips.draw(CHIPS, SEED, gm_over_id)
    rdp, high_po = process.draw_sheets(CHIPS, SHEET_SEED, rdp_span, high_po_span)
    spread = {name: process.chip_front(grid, rdp, high_po, front["dv_shift"], front["vbe_shift"])
              for name, front in fronts.items()}

    # ERROR AFTER TRIM
    plain, plain_ranges = chips.error_after_trim(population, fronts, table, idle, threshold, READ_TEMPS)
    worst, per_range = chips.error_after_trim(population, spread, table, idle, threshold, READ_TEMPS)
    share = process.spread_share(worst, plain)

    # density at the guarded ends of each sub-range, nominal chip, no noise
    densities = {}
    for subrange in table.ranges:
        ends = chips.counts(chips.nominal(), fronts[subrange.name], subrange, subrange.guarded, idle, threshold)
        densities[subrange.name] = (ends[0] / 128).tolist()
        print(f"{subrange.name}: density {densities[subrange.name][0]:.3f} to {densities[subrange.name][1]:.3f} "
              f"over {subrange.guarded[0]:g} to {subrange.guarded[1]:g} C, worst error {per_range[subrange.name]:.3f} C "
              f"with process spread, {plain_ranges[subrange.name]:.3f} C without")
    print(f"drift per cycle {', '.join(f'{s * 1e3:.2f}' for s in idle['step'])} mV at "
          f"{', '.join(f'{t:g}' for t in idle['temp'])} C")
    for subrange in table.ranges:
        front = fronts[subrange.name]
        print(f"{subrange.name}: sampled against DC at {front['shift_temp']:g} C, delta-VBE "
              f"{front['dv_shift'] * 1e3:+.3f} mV, VBE {front['vbe_shift'] * 1e3:+.3f} mV")
    worst_chip = int(np.argmax(worst))
    print(f"error after trim {plain.max():.3f} C without process spread, {worst.max():.3f} C with it; "
          f"the spread adds {100 * share:.0f} % of the worst (chip {worst_chip}: sw_rdp "
          f"{rdp[worst_chip]:.1f}, res_high_po {high_po[worst_chip]:.1f})")
    own = resource.getrusage(resource.RUSAGE_SELF)
    minutes = {group: seconds / 60 for group, seconds in sorted(CPU_SECONDS.items())}
    minutes["model arithmetic"] = (own.ru_utime + own.ru_stime) / 60
    print("CPU (min): " + ", ".join(f"{group} {value:.2f}" for group, value in minutes.items())
          + f", total {sum(minutes.values()):.2f}")

    (workdir / "accuracy.json").write_text(json.dumps({
        "worst_per_chip": worst.tolist(), "worst_per_chip_no_spread": plain.tolist(),
        "per_range": per_range, "per_range_no_spread": plain_ranges, "densities": densities,
        "sw_rdp": rdp.tolist(), "res_high_po": high_po.tolist(), "is_scaling": ratios.tolist(),
        "idle_start": idle["start"].tolist(), "idle_step": idle["step"].tolist(),
        "threshold": threshold.tolist(), "mirror_gm_over_id": gm_over_id, "cpu_minutes": minutes}, indent=1))
    flat = [d for pair in densities.values() for d in pair]
    print(f"temp_error_c = {worst.max():.4f}")
    print(f"temp_error_no_spread_c = {plain.max():.4f}")
    print(f"spread_share = {share:.4f}")
    print(f"temp_error_3sigma_c = {np.mean(worst) + 3 * np.std(worst):.4f}")
    print(f"density_low = {min(flat):.4f}")
    print(f"density_high = {max(flat):.4f}")
    print(f"cpu_min = {sum(minutes.values()):.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model error after a one-point trim, 1000 chips with mismatch and process spread, from block simulations at one corner."""
import json
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import budget, chips, mismatch, process, second, subranges   # noqa: E402
from runners import corner, samples, sheets                    # noqa: E402
from runners import second as second_runs                      # noqa: E402
from runners.ngspice import CPU_SECONDS                         # noqa: E402

CHIPS = 1000
SEED = 20261221
SHEET_SEED = 20261222
SECOND_SEED = 20261223
READ_TEMPS = np.arange(-20.0, 60.01, 0.5)
SAMPLE_TEMPS = np.arange(-25.0, 66.0, 5.0)
IS_TOLERANCE = 0.05      # VBE shift against VT ln(sw_rdp / 197)
CONFIG = ROOT / "signoff/thermo.toml"
SCALES = {"fC": 1e-15, "mV": 1e-3}


@dataclass
class Runs:
    parameters: corner.Parameters
    grid: process.Grid
    errors: dict           # front-end errors of each mismatch sample
    temp: float            # the corner's temperature
    levels: dict           # loop levels of the second-order modes
    ota_offsets: np.ndarray  # the ota's offset in each mismatch sample
    ota_nominal: float     # and with no mismatch


def row_bound(config, name, unit):
    """The upper limit of a row of the sign-off configuration, in base units."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: {error}") from error
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"{config}: {len(found)} rows named {name}")
    row = found[0]
    if row.get("unit") != unit or unit not in SCALES:
        raise ValueError(f"{config}: row {name} is in {row.get('unit')!r}, expected {unit!r}")
    if not isinstance(row.get("max"), (int, float)) or row["max"] <= 0:
        raise ValueError(f"{config}: row {name} has no positive max")
    return float(row["max"]) * SCALES[unit]


def simulate(header, netlist, workdir, table, temp):
    """Block runs of the corner, the sheet grid and the front end's mismatch samples."""
    parameters = corner.simulate(header, netlist, workdir, table)
    with ThreadPoolExecutor(max_workers=3) as pool:
        grid = sheets.grid(header, netlist, workdir, parameters.sweep, pool)
        ota_nominal, ota_jobs = second_runs.ota_offsets(header, netlist, workdir / "ota", pool)
        levels = pool.submit(second_runs.levels, header, netlist, workdir, parameters.idle)
        nominal, found = samples.ratio_samples(header, netlist, workdir / "samples", pool, SAMPLE_TEMPS)
        ota_nominal = ota_nominal.result()
        levels = levels.result()
        ota_offsets = np.array([job.result() for job in ota_jobs])
    errors = mismatch.front_errors(SAMPLE_TEMPS, [f["error_pct"] for f in found], [f["dv"] for f in found],
                                   [f["vbe"] for f in found],
                                   {"ratio_pct": nominal["error_pct"], "dv": nominal["dv"], "vbe": nominal["vbe"]},
                                   temp)
    return Runs(parameters, grid, errors, temp, levels, ota_offsets, ota_nominal)


def population(runs, config=CONFIG):
    """The chips with mismatch, and each sub-range's front end per chip with process spread."""
    drift_sigma = row_bound(config, "integrator_mismatch", "fC") / mismatch.INTEGRATOR_CINT
    threshold_sigma = row_bound(config, "comparator_mismatch", "mV")
    drawn = chips.draw(CHIPS, SEED, mismatch.covariance(runs.errors), drift_sigma, threshold_sigma)
    rdp, high_po = process.draw_sheets(CHIPS, SHEET_SEED, *sheets.spans())
    spread = {name: process.chip_front(runs.grid, rdp, high_po, front["dv_shift"], front["vbe_shift"])
              for name, front in runs.parameters.fronts.items()}
    return drawn, spread, rdp, high_po


def second_order(runs, population_chips, spread, table):
    """Error after each mode's trim, each mode's noise, and the first-order error after a fine trim."""
    before = resource.getrusage(resource.RUSAGE_SELF)
    parameters, levels = runs.parameters, runs.levels
    threshold = parameters.threshold
    offset_sigma = mismatch.sigma(runs.ota_offsets)
    print(f"ota offset {runs.ota_nominal * 1e3:.3f} mV with no mismatch, sigma {offset_sigma * 1e3:.3f} mV "
          f"({len(runs.ota_offsets)} mismatch samples in unity gain), taken for both otas of every chip")
    print("second-order levels (mV) at " + ", ".join(f"{t:g}" for t in levels["temp"]) + " C: " + "; ".join(
        f"{name} " + ", ".join(f"{v * 1e3:.3f}" for v in levels[name]) for name in ("start", "step", "start2", "step2")))
    # integrator2 has the first integrator's switches on the same Cint, so it takes the same bound
    drift_sigma = row_bound(CONFIG, "integrator_mismatch", "fC") / mismatch.INTEGRATOR_CINT
    drawn = second.draw(len(population_chips.cint), SECOND_SEED, offset_sigma, drift_sigma)
    figures, report = {}, {"levels_source": levels["source"], "ota_offset_sigma": offset_sigma}
    trims = {}
    for mode in ("fast", "fine"):
        mode_table = subranges.load_mode(mode)
        worst, per_range, trims[mode] = second.error_after_trim(population_chips, drawn, spread, mode_table, levels,
                                                                threshold, READ_TEMPS, mode)
        noise_r, noise_c = second.noise(parameters.fronts["M"], table["M"], mode_table, levels, threshold, mode)
        print(f"{mode}: worst error after its trim {worst.max():.3f} C (" + ", ".join(
            f"{name} {value:.3f}" for name, value in per_range.items()) + f"), trim from {second.TRIM_READINGS[mode]} "
              f"reading{'s' if second.TRIM_READINGS[mode] > 1 else ''} at 27 C; kT/C noise {noise_r:.3f} R rms, "
              f"{noise_c:.4f} C rms in M at 27 C")
        figures[f"temp_error_{mode}_c"] = float(worst.max())
        figures[f"noise_{mode}_r"] = noise_r
        figures[f"noise_{mode}_c"] = noise_c
        report[mode] = {"worst_per_chip": worst.tolist(), "per_range": per_range, "noise_r": noise_r,
                        "noise_c": noise_c, "trim": trims[mode].tolist()}
    worst, per_range = chips.error_after_trim(population_chips, spread, table, parameters.idle, threshold, READ_TEMPS,
                                              trim=trims["fine"])
    print(f"first-order mode trimmed from one fine reading at 27 C: worst error {worst.max():.3f} C (" + ", ".join(
        f"{name} {value:.3f}" for name, value in per_range.items()) + ")")
    figures["temp_error_fine_trim_c"] = float(worst.max())
    figures["ota_offset_sigma_mv"] = offset_sigma * 1e3
    report["fine_trim"] = {"worst_per_chip": worst.tolist(), "per_range": per_range}
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return {"figures": figures, "report": report, "cpu_minutes": cpu, "drawn": drawn}


def mechanisms(runs, population_chips, second_drawn, spread, table):
    """The table of the error after trim by mechanism, printed, with the nominal chip's figures."""
    before = resource.getrusage(resource.RUSAGE_SELF)
    parameters = runs.parameters
    tables = {"first": table, "fast": subranges.load_mode("fast"), "fine": subranges.load_mode("fine")}
    found = budget.table(population_chips, second_drawn, parameters.fronts, spread, tables, parameters.idle,
                         runs.levels, parameters.threshold, READ_TEMPS)
    print(f"error after each mode's trim by mechanism, worst of {CHIPS} chips (C):")
    print(f"  {'mechanism':<22}" + "".join(f"{mode:>8}" for mode in budget.MODES))
    for name, row in found.items():
        print(f"  {name:<22}" + "".join("       -" if row[mode] is None else f"{row[mode]:8.3f}"
                                         for mode in budget.MODES))
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    names = {"first": "temp_error_nominal_c", "fast": "temp_error_fast_nominal_c", "fine": "temp_error_fine_nominal_c"}
    figures = {names[mode]: found["quantization"][mode] for mode in budget.MODES}
    return {"figures": figures, "table": found, "cpu_minutes": cpu}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    table = subranges.load()
    runs = simulate(header, netlist, workdir, table, temp)
    fronts, idle, threshold = runs.parameters.fronts, runs.parameters.idle, runs.parameters.threshold

    # SHEET RESISTANCES TAKE EFFECT
    rdp_span, _ = sheets.spans()
    ratios = process.is_scaling(runs.grid, rdp_span[0])
    at_27 = int(np.argmin(np.abs(runs.grid.temp - 27.0)))
    print(f"VBE at 27 C (mV) on the sheet grid, sw_rdp {', '.join(f'{v:g}' for v in runs.grid.rdp)} by "
          f"res_high_po {', '.join(f'{v:g}' for v in runs.grid.high_po)}:")
    for row in runs.grid.vbe[:, :, at_27]:
        print("  " + "  ".join(f"{v * 1e3:8.3f}" for v in row))
    print(f"VBE shift over VT ln(sw_rdp/{rdp_span[0]:g}): {ratios.min():.4f} to {ratios.max():.4f}")
    if np.any(np.abs(ratios - 1) > IS_TOLERANCE):
        sys.exit("sw_rdp did not move VBE as IS = 197/sw_rdp predicts: the sheet override had no effect")

    # MISMATCH, SIMULATED AGAINST PELGROM
    gm_over_id = float(np.interp(temp, fronts["M"]["temp"], fronts["M"]["mirror_gm_over_id"]))
    pelgrom = mismatch.pelgrom(gm_over_id)
    simulated = {name: mismatch.sigma(runs.errors[name]) for name in mismatch.NAMES}
    print(f"front-end mismatch at {temp:g} C, sigma of {len(samples.SEEDS)} samples against Pelgrom "
          f"(gm/ID {gm_over_id:.2f} /V), in % of VT:")
    labels = {"mirror": "mirror ratio (ratio bench)", "pnp": "pnp IS, four against four",
              "dv_gain": "delta-VBE ln ratio", "vbe_shift": "VBE"}
    for name in mismatch.NAMES:
        print(f"  {labels[name]:<28} simulated {100 * simulated[name]:7.3f}   Pelgrom {100 * pelgrom[name]:7.3f}")
    lines = {name: mismatch.sigma(runs.errors[name]) for name in mismatch.LINES}
    print(f"  lines about 27 C: delta-VBE {lines['dv_offset'] * 1e6:.1f} uV and {lines['dv_slope'] * 1e6:.3f} uV/K, "
          f"VBE {lines['vbe_offset'] * 1e6:.1f} uV and {lines['vbe_slope'] * 1e6:.3f} uV/K")
    drift_bound = row_bound(CONFIG, "integrator_mismatch", "fC")
    threshold_bound = row_bound(CONFIG, "comparator_mismatch", "mV")
    print(f"drift per cycle sigma {drift_bound * 1e15:.3f} fC ({drift_bound / mismatch.INTEGRATOR_CINT * 1e3:.3f} mV) "
          f"and threshold sigma {threshold_bound * 1e3:.1f} mV, the bounds of rows integrator_mismatch "
          f"and comparator_mismatch")

    # ERROR AFTER TRIM
    population_chips, spread, rdp, high_po = population(runs)
    plain, plain_ranges = chips.error_after_trim(population_chips, fronts, table, idle, threshold, READ_TEMPS)
    worst, per_range = chips.error_after_trim(population_chips, spread, table, idle, threshold, READ_TEMPS)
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
    modes = second_order(runs, population_chips, spread, table)
    budgets = mechanisms(runs, population_chips, modes["drawn"], spread, table)
    for mode in budget.MODES:
        worst_all = budgets["table"][budget.ALL][mode]
        nominal_error = budgets["table"]["quantization"][mode]
        print(f"{mode}: nominal chip {nominal_error:.3f} C after its trim, worst of {CHIPS} chips {worst_all:.3f} C")

    own = resource.getrusage(resource.RUSAGE_SELF)
    minutes = {group: seconds / 60 for group, seconds in sorted(CPU_SECONDS.items())}
    minutes["model arithmetic"] = (own.ru_utime + own.ru_stime) / 60 - modes["cpu_minutes"] - budgets["cpu_minutes"]
    minutes["second-order arithmetic"] = modes["cpu_minutes"]
    minutes["mechanism table"] = budgets["cpu_minutes"]
    print("CPU (min): " + ", ".join(f"{group} {value:.2f}" for group, value in minutes.items())
          + f", total {sum(minutes.values()):.2f}")

    (workdir / "accuracy.json").write_text(json.dumps({
        "worst_per_chip": worst.tolist(), "worst_per_chip_no_spread": plain.tolist(),
        "per_range": per_range, "per_range_no_spread": plain_ranges, "densities": densities,
        "sw_rdp": rdp.tolist(), "res_high_po": high_po.tolist(), "is_scaling": ratios.tolist(),
        "mismatch_simulated": simulated, "mismatch_pelgrom": pelgrom, "mismatch_lines": lines,
        "idle_start": idle["start"].tolist(), "idle_step": idle["step"].tolist(),
        "threshold": threshold.tolist(), "mirror_gm_over_id": gm_over_id, "cpu_minutes": minutes,
        "second_order": modes["report"], "mechanisms": budgets["table"]}, indent=1))
    flat = [d for pair in densities.values() for d in pair]
    print(f"temp_error_c = {worst.max():.4f}")
    print(f"temp_error_no_spread_c = {plain.max():.4f}")
    print(f"spread_share = {share:.4f}")
    print(f"temp_error_3sigma_c = {np.mean(worst) + 3 * np.std(worst):.4f}")
    print(f"dv_sigma_pct = {100 * simulated['dv_gain']:.4f}")
    print(f"dv_sigma_pelgrom_pct = {100 * pelgrom['dv_gain']:.4f}")
    print(f"vbe_sigma_pct = {100 * simulated['vbe_shift']:.4f}")
    print(f"vbe_sigma_pelgrom_pct = {100 * pelgrom['vbe_shift']:.4f}")
    print(f"density_low = {min(flat):.4f}")
    print(f"density_high = {max(flat):.4f}")
    for name, value in {**modes["figures"], **budgets["figures"]}.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min = {sum(minutes.values()):.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""128-cycle conversions on transistors at -20, 27 and 60 C against the model, at one corner."""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from counts import conversions, decision_swaps       # noqa: E402
from model import chips, controller, subranges       # noqa: E402
from runners import corner, decks                    # noqa: E402
from runners.ngspice import read_columns, run        # noqa: E402

TEMPERATURES = (-20.0, 27.0, 60.0)
DIGITAL_IN = ["clk", "rst_n", "enable", "start", "comp"]
DIGITAL_OUT = (["en", "int_rst"] + [f"dv{k}" for k in range(5, -1, -1)] + ["vb1", "vb0"]
               + [f"count{k}" for k in range(7, -1, -1)] + ["range1", "range0", "valid", "busy", "out_of_range"]
               + [f"reading{k}" for k in range(11, -1, -1)])
READING_BITS = DIGITAL_OUT[-12:]
READING_STEP = 1 / 16                    # C
STOP = 3.3e-3
CURVE_TEMPS = np.arange(-25.0, 65.01, 0.5)


def compile_controller(workdir):
    vvp = (Path(workdir) / "controller.vvp").resolve()
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(vvp),
                    str(ROOT / "bench/cosim_top.sv"), str(ROOT / "rtl/thermo_ctrl.sv")], check=True)
    return vvp


def reading_at_valid(waves, vdd):
    """READING as a signed count of 1/16 C, from its bits at the first sample with VALID high."""
    needed = ["time", "valid"] + READING_BITS
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"missing waveforms: {', '.join(missing)}")
    time = np.asarray(waves["time"], float)
    for name in needed[1:]:
        if np.shape(waves[name]) != time.shape or not np.all(np.isfinite(waves[name])):
            raise ValueError(f"waveform {name} is garbled")
    high = np.flatnonzero(np.asarray(waves["valid"]) > vdd / 2)
    if len(high) == 0:
        raise ValueError("VALID never rises")
    levels = [float(waves[name][high[0]]) for name in READING_BITS]
    if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
        raise ValueError(f"READING bits between the rails at {time[high[0]]:.6g} s")
    code = int("".join("1" if level > vdd / 2 else "0" for level in levels), 2)
    return code - 4096 if code >= 2048 else code


def transistor_deck(header, netlist, temp, vvp, vddd):
    lines = decks.preamble(f"conversion at {temp} C", header, netlist, temp) + decks.top_level()
    half = vddd / 2
    lines += [
        # as in the model's idle run: slow phase edges need the tight truncation tolerance
        ".options trtol=1",
        # Gear integration, because trapezoidal ringing turned the decided comparator latch over
        # within a single 5 ns step late in STROBE, in about one cycle in twelve.
        ".options method=gear",
        # reset, enable and one start, as the microcontroller drives them
        "Vrst_n rst_n 0 pwl(0 0 2u 0 2.005u {vddd})",
        "Venable enable 0 pwl(0 0 3u 0 3.005u {vddd})",
        "Vstart start 0 pwl(0 0 12u 0 12.005u {vddd} 22u {vddd} 22.005u 0)",

        f"adigital [{' '.join(DIGITAL_IN)}] [{' '.join('d_' + n for n in DIGITAL_IN)}] to_digital",
        # one threshold: between two thresholds the bridge gives X, and 0-X-1 is two rising edges
        f".model to_digital adc_bridge(in_low={half} in_high={half})",
        f"acontroller [{' '.join('d_' + n for n in DIGITAL_IN)}] "
        f"[{' '.join('d_' + n for n in DIGITAL_OUT)}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"aanalog [{' '.join('d_' + n for n in DIGITAL_OUT[:10])}] "
        f"[{' '.join(n + '_drive' for n in DIGITAL_OUT[:10])}] to_analog",
        f"aoutputs [{' '.join('d_' + n for n in DIGITAL_OUT[10:])}] [{' '.join(DIGITAL_OUT[10:])}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)",
    ]
    saves = (["v(clk)", "v(comp)", "v(int_rst)"] + [f"v({n})" for n in DIGITAL_OUT[2:10]] + ["v(valid)"]
             + [f"v({n})" for n in READING_BITS]
             + ["v(xanalog.strobe)", "v(xanalog.xcomparator.outp)", "v(xanalog.xcomparator.outn)"])
    lines += decks.control(f"tran 10n {STOP} 0 50n", saves, "conversion.dat", stop_when=f"v(valid) > {half}")
    return "\n".join(lines), saves


def transistor_run(header, netlist, workdir, temp, vvp, vddd, table):
    deck, saves = transistor_deck(header, netlist, temp, vvp, vddd)
    run(deck, workdir, "conversion")
    names = [s[2:-1].split(".")[-1] for s in saves]
    columns = read_columns(Path(workdir) / "conversion.dat", names)
    columns["time"] = columns.pop("x")
    if np.max(columns["valid"]) < vddd / 2:
        raise RuntimeError(f"no reading finished at {temp} C")
    return conversions(columns, vddd, table), reading_at_valid(columns, vddd), decision_swaps(columns, vddd)


def model_count(parameters, subrange, temp):
    counts = chips.counts(chips.nominal(), parameters.fronts[subrange.name], subrange, [temp],
                          parameters.idle, parameters.threshold)
    return int(counts[0, 0])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    table = subranges.load()
    vvp = compile_controller(workdir)

    with ThreadPoolExecutor(max_workers=len(TEMPERATURES) + 1) as pool:
        transistor = {t: pool.submit(transistor_run, header, netlist, workdir / f"t{t}", t, vvp, vddd, table)
                      for t in TEMPERATURES}
        # block simulations for the model, one at a time on a fourth thread
        model = pool.submit(corner.simulate, header, netlist, workdir / "model", table, TEMPERATURES, 1)
        measured, reading, swaps = {}, {}, {}
        for t, future in transistor.items():
            measured[t], reading[t], swaps[t] = future.result()
        parameters = model.result()

    errors = []
    decoded = {}
    readings = []
    for temp in TEMPERATURES:
        rows = []
        for conversion in measured[temp]:
            subrange = table[conversion["range"]]
            expected = model_count(parameters, subrange, temp)
            compared = table.window_low <= expected <= table.window_high
            if compared:
                errors.append(abs(conversion["count"] - expected))
            rows.append({**conversion, "model": expected, "compared": compared})
            print(f"{temp:>4} C  {subrange.name}  count {conversion['count']:>3}  model {expected:>3}"
                  f"  {'compared' if compared else 'outside the window, not compared'}")
        predicted, _, _ = controller.reading(lambda name: model_count(parameters, table[name], temp), table)
        if [r["range"] for r in rows] != [name for name, _ in predicted]:
            print(f"{temp:>4} C  ranges run {[r['range'] for r in rows]}, model predicts {[n for n, _ in predicted]}")
        final = rows[-1]
        decoded[temp] = float(chips.readings(final["count"], final["range"], table))
        readings.append({"temp": temp, "conversions": rows, "decoded_c": decoded[temp],
                         "reading_c": reading[temp] * READING_STEP, "decision_swaps_s": swaps[temp].tolist()})
        print(f"{temp:>4} C  reading {final['range']} {final['count']} decodes to {decoded[temp]:.2f} C")
        print(f"{temp:>4} C  READING {reading[temp]} = {reading[temp] * READING_STEP:.4f} C from the controller, "
              f"model decode {decoded[temp]:.4f} C")
        print(f"{temp:>4} C  decision_swaps = {len(swaps[temp])}")

    # the model's count of a nominal chip in every sub-range, for the datasheet's figure
    curves = {}
    for subrange in table.ranges:
        counts = chips.counts(chips.nominal(), parameters.fronts[subrange.name], subrange, CURVE_TEMPS,
                              parameters.idle, parameters.threshold)[0]
        curves[subrange.name] = {"temp": CURVE_TEMPS.tolist(), "count": counts.tolist()}
    report = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "readings": readings, "model": curves}
    (workdir / "conversion.json").write_text(json.dumps(report, indent=1))
    if not errors:
        sys.exit("no conversion had a model count inside the window")
    in_order = [decoded[t] for t in TEMPERATURES]
    print(f"count_error = {max(errors)}")
    print(f"increasing = {int(all(b > a for a, b in zip(in_order, in_order[1:])))}")
    differing = [t for t in TEMPERATURES if reading[t] * READING_STEP != decoded[t]]
    if differing:
        sys.exit(f"READING differs from the model's decode at {', '.join(f'{t} C' for t in differing)}")
    # a reversed decision is made up by the loop, so the counts alone would not show it
    swapped = [t for t in TEMPERATURES if len(swaps[t])]
    if swapped:
        sys.exit("the comparator reversed decisions before its reset at "
                 + ", ".join(f"{t} C ({len(swaps[t])})" for t in swapped))


if __name__ == "__main__":
    main()

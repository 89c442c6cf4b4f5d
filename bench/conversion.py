#!/usr/bin/env python3
"""Conversions on transistors at -20, 27 and 60 C against the model, at one corner, in one mode."""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from counts import (CYCLES, conversions, crossings, decision_swaps, end_levels, levels_after_reset,  # noqa: E402
                    overload_sequence, railed, residue)
from model import chips, controller, second, subranges   # noqa: E402
from runners import corner, decks                    # noqa: E402
from runners import second as second_runs            # noqa: E402
from runners.ngspice import CPU_SECONDS, read_columns, run   # noqa: E402

TEMPERATURES = (-20.0, 27.0, 60.0)
NEIGHBOURS = {-20.0: "L", 60.0: "H"}     # where a first reading in M overloads
RANGE_CODES = {"L": 0, "M": 1, "H": 2}
OVERLOADS = {                             # where each corner's first reading overloads M
    "tt": -20.0,                          # M reads 0 there, the deeper of the two overloads
    "ss_cold": -20.0,                     # the corner's own temperature, with 1.62 V and slow devices
    "ff_hot": 60.0,                       # the corner's own temperature, with 1.98 V and fast devices
}
MODES = {"first": 0, "fast": 1, "fine": 2}
MODE_CYCLES = {"first": 128, "fast": 32, "fine": 128}
DIGITAL_IN = ["clk", "rst_n", "enable", "start", "comp", "mode1", "mode0"]
CONTROL_OUT = ["en", "en2", "int_rst"] + [f"dv{k}" for k in range(5, -1, -1)] + ["vb1", "vb0"]
DIGITAL_OUT = (CONTROL_OUT + [f"count{k}" for k in range(13, -1, -1)]
               + ["range1", "range0", "valid", "busy", "out_of_range"]
               + [f"reading{k}" for k in range(11, -1, -1)])
READING_BITS = DIGITAL_OUT[-12:]
READING_STEP = 1 / 16                    # C
CURVE_TEMPS = np.arange(-25.0, 65.01, 0.5)

# CONTROLLER SEQUENCE
# The controller sees START at the clock rise at 15 us, wakes for 3 cycles, resets for 1, converts
# for 128, judges in 1 and, on a repeat, resets for 1 more. VALID rises 17 cycles after the judgement.
START_EDGE = 15e-6
REPEAT_START = START_EDGE + (3 + 1 + CYCLES + 1 + 1) * decks.PERIOD
VALID_TIME = START_EDGE + (3 + 1 + CYCLES + 1 + 17) * decks.PERIOD
STOP = VALID_TIME + 8 * decks.PERIOD     # a reading that repeats fails here
REPEAT_CYCLES = 8                        # of the repeat after an overload
OVERLOAD_STOP = REPEAT_START + REPEAT_CYCLES * decks.PERIOD + 1e-6

# OVERLOAD CUT SHORT
# Once the integrator has railed, the wrapper moves the controller's cycle count on to 124, so the
# run simulates the last 4 cycles of M and not the ones between (bench/cosim_top.sv). At -20 C OUT
# moves by about 18 mV a cycle and rails 0.49 V below VCM near cycle 40. At 60 C at ff_hot it moves
# by about 16 mV a cycle to a rail 1.33 V above VCM, reached near cycle 95, so the skip starts later.
OVERLOAD_SKIP = {"tt": (48, 124), "ss_cold": (48, 124), "ff_hot": (104, 124)}
RAILED_MV = 1.0                          # largest move of OUT - VCM a cycle before the skip


def compile_controller(workdir, start_range=None, skip=None):
    """The controller for d_cosim. With start_range, the wrapper starts the reading in that sub-range
    as the repeat of an overloaded first conversion in M. With skip = (first, to), it moves the
    first conversion's cycle count from `first` to `to`."""
    # ngspice lowers the case of the path it passes to Icarus
    suffix = f"_{start_range.lower()}" if start_range else ""
    defines = [f"-DSTART_RANGE={RANGE_CODES[start_range]}"] if start_range else []
    if skip:
        suffix += f"_skip{skip[0]}_{skip[1]}"
        defines += [f"-DSKIP_FROM={skip[0]}", f"-DSKIP_TO={skip[1]}"]
    vvp = (Path(workdir) / f"controller{suffix}.vvp").resolve()
    subprocess.run(["iverilog", "-g2012", *defines, "-I", str(ROOT / "rtl"), "-o", str(vvp),
                    str(ROOT / "bench/cosim_top.sv"), str(ROOT / "rtl/thermo_ctrl.sv")], check=True)
    return vvp


def bits_at_valid(waves, vdd, names, label):
    """The unsigned value of the named bits, MSB first, at the first sample with VALID high."""
    needed = ["time", "valid"] + names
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
    levels = [float(waves[name][high[0]]) for name in names]
    if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
        raise ValueError(f"{label} bits between the rails at {time[high[0]]:.6g} s")
    return int("".join("1" if level > vdd / 2 else "0" for level in levels), 2)


def reading_at_valid(waves, vdd):
    """READING as a signed count of 1/16 C, from its bits at the first sample with VALID high."""
    code = bits_at_valid(waves, vdd, READING_BITS, "READING")
    return code - 4096 if code >= 2048 else code


def transistor_deck(header, netlist, temp, vvp, vddd, saves, stop, until_valid, mode="first"):
    lines = decks.preamble(f"conversion at {temp} C", header, netlist, temp) + decks.top_level(en2=None)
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
        f"Vmode1 mode1 0 {'{vddd}' if MODES[mode] & 2 else 0}",
        f"Vmode0 mode0 0 {'{vddd}' if MODES[mode] & 1 else 0}",

        f"adigital [{' '.join(DIGITAL_IN)}] [{' '.join('d_' + n for n in DIGITAL_IN)}] to_digital",
        # one threshold: between two thresholds the bridge gives X, and 0-X-1 is two rising edges
        f".model to_digital adc_bridge(in_low={half} in_high={half})",
        f"acontroller [{' '.join('d_' + n for n in DIGITAL_IN)}] "
        f"[{' '.join('d_' + n for n in DIGITAL_OUT)}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"aanalog [{' '.join('d_' + n for n in CONTROL_OUT)}] "
        f"[{' '.join(n + '_drive' for n in CONTROL_OUT)}] to_analog",
        f"aoutputs [{' '.join('d_' + n for n in DIGITAL_OUT[len(CONTROL_OUT):])}] "
        f"[{' '.join(DIGITAL_OUT[len(CONTROL_OUT):])}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)",
    ]
    if mode != "first":
        lines += decision_breakpoints(stop)
    stop_when = f"v(valid) > {half}" if until_valid else None
    # A 500 ns maximum step left every decision and the charge balance of a tt reading as they were
    # with 50 ns, in a fifth less CPU time. The steps near the phase edges are the truncation's own.
    lines += decks.control(f"tran 10n {stop:.6g} 0 500n", saves, "conversion.dat", stop_when=stop_when)
    return "\n".join(lines)


# DECISION WINDOWS
# A step of about 15 ns that crosses the STROBE fall is rejected, and with the second pair on its
# 2 ns retry could settle in the other latch state. Breakpoints keep the steps there under 5 ns.
DECISION_WINDOW = 160e-9        # past the STROBE fall at ss_cold (130 ns)
DECISION_STEP = 5e-9


def decision_times(stop, clock_delay=5e-6):
    """The breakpoints: every DECISION_STEP from each CLK fall before `stop` to DECISION_WINDOW after it."""
    steps = int(round(DECISION_WINDOW / DECISION_STEP))
    falls = np.arange(clock_delay + decks.PERIOD / 2, stop, decks.PERIOD)
    if len(falls) == 0:
        raise ValueError(f"no CLK fall before the stop at {stop:.6g} s")
    return (falls[:, None] + DECISION_STEP * np.arange(steps + 1)[None, :]).ravel()


def decision_breakpoints(stop, clock_delay=5e-6):
    """An unloaded PWL source with a corner at every decision_times point, which ngspice steps onto."""
    points = [f"{t:.10g} {k % 2}" for k, t in enumerate(decision_times(stop, clock_delay), start=1)]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return ["Vbreak break 0 pwl(0 0"] + ["+ " + row for row in rows] + ["+ )", "Rbreak break 0 1meg"]


# SAVED NODES
CONVERSION_SAVES = (["v(clk)", "v(comp)", "v(int_rst)"] + [f"v({n})" for n in CONTROL_OUT[3:]]
                    + ["v(xanalog.strobe)", "v(xanalog.xcomparator.outp)", "v(xanalog.xcomparator.outn)"])
READING_SAVES = ["v(valid)"] + [f"v({n})" for n in READING_BITS]
LEVEL_SAVES = ["v(xanalog.out)", "v(xanalog.vcm)"]
OVERLOAD_SAVES = LEVEL_SAVES + ["v(xanalog.vg)"]


def simulate(header, netlist, workdir, temp, vvp, vddd, saves, stop, until_valid, mode="first"):
    deck = transistor_deck(header, netlist, temp, vvp, vddd, saves, stop, until_valid, mode)
    # the long runs take the machine's cores first, so that none of them starts last
    run(deck, workdir, "conversion", group=f"conversion {Path(workdir).name}",
        priority=2 if MODE_CYCLES[mode] == CYCLES else 1)
    names = [s[2:-1].split(".")[-1] for s in saves]
    columns = read_columns(Path(workdir) / "conversion.dat", names)
    columns["time"] = columns.pop("x")
    return columns


def transistor_run(header, netlist, workdir, temp, vvp, vddd, table, levels=False):
    """One reading: its conversions, READING, the reversed decisions and, with levels, the waveforms."""
    saves = CONVERSION_SAVES + READING_SAVES + (LEVEL_SAVES if levels else [])
    columns = simulate(header, netlist, workdir, temp, vvp, vddd, saves, STOP, until_valid=True)
    if np.max(columns["valid"]) < vddd / 2:
        raise RuntimeError(f"no reading finished at {temp} C within one conversion")
    found = conversions(columns, vddd, table)
    return found, reading_at_valid(columns, vddd), decision_swaps(columns, vddd), columns if levels else None


def overload_run(header, netlist, workdir, temp, vvp, vddd, table, skip=None):
    """A first conversion in M that leaves the window, its reset, and the first cycles of the repeat.

    With skip, vvp is the controller built with that skip, and the integrator must have railed
    before it: OUT - VCM may move by at most RAILED_MV a cycle over the 4 cycles before the skip.
    """
    skipped = skip[1] - skip[0] if skip else 0
    columns = simulate(header, netlist, workdir, temp, vvp, vddd, CONVERSION_SAVES + OVERLOAD_SAVES,
                       OVERLOAD_STOP - skipped * decks.PERIOD, until_valid=False)
    found = conversions(columns, vddd, table, cut_short=True, skip=skip)
    if skip:
        moved = 1e3 * railed(columns, found[0]["start"], skip[0])
        found[0]["railed_mv"] = moved
        if moved > RAILED_MV:
            raise RuntimeError(f"at {temp} C OUT - VCM still moved by {moved:.2f} mV a cycle before cycle {skip[0]}, "
                               "where the overload run skips to the end of M")
    return found, decision_swaps(columns, vddd), columns


def recovery(overload_found, overload_waves, repeat_found, repeat_waves, table, neighbour):
    """The overload's sequence, checked, and OUT - VCM after the reset in both runs (mV)."""
    first, repeat = overload_sequence(overload_found, table, neighbour)
    after_overload = 1e3 * levels_after_reset(overload_waves, repeat["start"], REPEAT_CYCLES)
    after_wakeup = 1e3 * levels_after_reset(repeat_waves, repeat_found[0]["start"], REPEAT_CYCLES)
    return {"first": first, "repeat": repeat, "levels_after_overload_mv": after_overload.tolist(),
            "levels_after_wakeup_mv": after_wakeup.tolist(),
            "decisions_after_overload": repeat["decisions"][:REPEAT_CYCLES],
            "decisions_after_wakeup": repeat_found[0]["decisions"][:REPEAT_CYCLES]}


def model_count(parameters, subrange, temp):
    counts = chips.counts(chips.nominal(), parameters.fronts[subrange.name], subrange, [temp],
                          parameters.idle, parameters.threshold)
    return int(counts[0, 0])


# SECOND-ORDER READINGS
# The decode of R takes two passes over its bits, 10 a pass in the fast mode and 14 in the fine mode.
DECODE_CYCLES = {"fast": 20, "fine": 28}
SECOND_SAVES = ["v(xanalog.out)", "v(xanalog.out2)", "v(xanalog.vcm)"]
COUNT_BITS = [f"count{k}" for k in range(13, -1, -1)]


def second_order_stop(mode):
    valid = START_EDGE + (3 + 1 + MODE_CYCLES[mode] + 1 + DECODE_CYCLES[mode] + 1) * decks.PERIOD
    return valid, valid + 8 * decks.PERIOD


def count_at_valid(waves, vdd):
    """COUNT[13:0] at the first sample with VALID high."""
    return bits_at_valid(waves, vdd, COUNT_BITS, "COUNT")


def strobe_levels(waves, vdd, start, stop):
    """How far OUT2 moves within each STROBE pulse, and the largest OUT - VCM and OUT2 - VCM at a
    STROBE rise, over the pulses between start and stop (the conversions)."""
    time = np.asarray(waves["time"], float)
    strobe = np.asarray(waves["strobe"], float)
    rises = crossings(time, strobe, vdd / 2, rising=True)
    falls = crossings(time, strobe, vdd / 2, rising=False)
    rises = rises[(rises > start) & (rises < stop)]
    falls = np.array([falls[falls > rise][0] for rise in rises if np.any(falls > rise)])
    if len(rises) == 0 or len(falls) != len(rises):
        raise ValueError("no whole STROBE pulse within the conversions")
    first = np.asarray(waves["out"], float) - np.asarray(waves["vcm"], float)
    second_state = np.asarray(waves["out2"], float) - np.asarray(waves["vcm"], float)
    moved = np.interp(falls, time, second_state) - np.interp(rises, time, second_state)
    return {"out2_strobe_mv": 1e3 * float(np.max(np.abs(moved))),
            "out1_swing_mv": 1e3 * float(np.max(np.abs(np.interp(rises, time, first)))),
            "out2_swing_mv": 1e3 * float(np.max(np.abs(np.interp(rises, time, second_state))))}


def second_order_run(header, netlist, workdir, temp, vvp, vddd, table, mode):
    """One second-order reading: its conversions with R, COUNT and READING, and the loop's levels."""
    valid, stop = second_order_stop(mode)
    saves = CONVERSION_SAVES + READING_SAVES + [f"v({n})" for n in COUNT_BITS] + SECOND_SAVES
    columns = simulate(header, netlist, workdir, temp, vvp, vddd, saves, stop, until_valid=True, mode=mode)
    if np.max(columns["valid"]) < vddd / 2:
        raise RuntimeError(f"no {mode} reading finished at {temp} C")
    found = conversions(columns, vddd, table, cycles=MODE_CYCLES[mode])
    for conversion in found:
        conversion["r"] = residue(conversion["decisions"])
    end = found[-1]["start"] + MODE_CYCLES[mode] * decks.PERIOD
    return found, reading_at_valid(columns, vddd), count_at_valid(columns, vddd), \
        decision_swaps(columns, vddd), strobe_levels(columns, vddd, found[0]["start"], end)


def second_order_model(header, netlist, workdir, first_table):
    parameters = corner.simulate(header, netlist, workdir, first_table, TEMPERATURES, 3)
    return parameters, second_runs.levels(header, netlist, workdir, parameters.idle)


def slope(table, range_name, value):
    """Degrees C per R unit of the mode's decode at R = value."""
    _, c1, c2 = table.decode[range_name]
    return c1 + 2 * c2 * value


def compile_controllers(workdir):
    """The controller of each temperature's reading: -20 C started in L, 27 C in M, 60 C in H."""
    return {t: compile_controller(workdir, NEIGHBOURS.get(t)) for t in TEMPERATURES}


def submit_second_order(pool, mode, header, netlist, workdir, vddd, vvp):
    """Futures of the mode's readings at -20 (started in L), 27 and 60 C (started in H)."""
    table = subranges.load_mode(mode)
    return {t: pool.submit(second_order_run, header, netlist, workdir / f"{mode}{t}", t, vvp[t], vddd, table, mode)
            for t in TEMPERATURES}


def judge_second_order(mode, runs, parameters, levels, workdir, corner_name, report_name="conversion.json"):
    """Each R against the model, READING against the model's decode, and the report.

    Returns the figures and the faults that must fail the bench once every figure is printed.
    """
    table = subranges.load_mode(mode)
    print(f"{mode} mode: loop levels from {levels['source']}")
    errors, decoded, readings, problems = [], {}, [], []
    for temp in TEMPERATURES:
        found, code, count, swaps, held = runs[temp]
        rows = []
        for conversion in found:
            subrange = table[conversion["range"]]
            expected = second.nominal_r(parameters, levels, mode, subrange, temp)
            compared = table.window_low <= expected <= table.window_high
            difference = conversion["r"] - expected
            if compared:
                errors.append(abs(difference))
            error_c = difference * slope(table, subrange.name, expected)
            rows.append({"range": subrange.name, "r": conversion["r"], "model": expected, "compared": compared,
                         "error_c": error_c, "decisions": conversion["decisions"]})
            print(f"{temp:>4} C  {mode}  {subrange.name}  R {conversion['r']:>5}  model {expected:>5}  "
                  f"{difference:+d} R = {error_c:+.3f} C  {'compared' if compared else 'outside the window'}")
        final = rows[-1]
        if count != final["r"]:
            problems.append(f"{mode} at {temp} C: COUNT {count} at VALID, but the decisions give R {final['r']}")
        decoded[temp] = float(second.readings(final["r"], final["range"], table))
        readings.append({"temp": temp, "conversions": rows, "decoded_c": decoded[temp],
                         "reading_c": code * READING_STEP, "decision_swaps_s": swaps.tolist(), **held})
        print(f"{temp:>4} C  {mode}  READING {code} = {code * READING_STEP:.4f} C from the controller, "
              f"model decode {decoded[temp]:.4f} C")
        print(f"{temp:>4} C  {mode}  OUT2 moved at most {held['out2_strobe_mv']:.3f} mV within STROBE; "
              f"largest OUT - VCM {held['out1_swing_mv']:.1f} mV, OUT2 - VCM {held['out2_swing_mv']:.1f} mV")
        if code * READING_STEP != decoded[temp]:
            problems.append(f"{mode} READING differs from the model's decode at {temp} C")
        if len(swaps):
            problems.append(f"the comparator reversed {len(swaps)} {mode} decisions before its reset at {temp} C")

    # the model's R of a nominal chip in every sub-range, for the datasheet's figure
    curves = {}
    for subrange in table.ranges:
        values = second.residues(chips.nominal(), second.nominal(), parameters.fronts[subrange.name], subrange,
                                 CURVE_TEMPS, levels, parameters.threshold, MODE_CYCLES[mode])[0]
        curves[subrange.name] = {"temp": CURVE_TEMPS.tolist(), "r": values.tolist()}
    report = {"mode": mode, "corner": corner_name, "readings": readings, "loop_levels": levels["source"],
              "model": curves}
    (workdir / report_name).write_text(json.dumps(report, indent=1))
    if not errors:
        problems.append(f"no {mode} conversion had a model R inside the window")
        return {}, problems
    in_order = [decoded[t] for t in TEMPERATURES]
    figures = {"r_error": max(errors), "increasing": int(all(b > a for a, b in zip(in_order, in_order[1:]))),
               "out2_strobe_mv": max(r["out2_strobe_mv"] for r in readings),
               "out2_swing_mv": max(r["out2_swing_mv"] for r in readings)}
    return figures, problems


def second_order_main(mode, header, netlist, workdir, vddd, corner_name):
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES) + 1) as pool:
        transistor = submit_second_order(pool, mode, header, netlist, workdir, vddd,
                                         compile_controllers(workdir))
        model = pool.submit(second_order_model, header, netlist, workdir / "model", subranges.load())
        runs = {t: future.result() for t, future in transistor.items()}
        parameters, levels = model.result()
    figures, problems = judge_second_order(mode, runs, parameters, levels, workdir, corner_name)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if problems:
        sys.exit("; ".join(problems))


# OTA MISMATCH
def mismatch_header(header, workdir, seed):
    """The corner header with the kit's device mismatch on, drawn from a fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M) or not re.search(r"^\.option seed=\d+\s*$", text, re.M):
        raise ValueError(f"{header}: no MC_MM_SWITCH=0 or seed line to set")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    path = Path(workdir) / f"header_seed{seed}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def ota_offsets(waves, vdd, start, cycles, lead=20e-9):
    """Both otas' offsets as the loop sees them (V): OUT - VCM at the end of each P1 of the
    conversion, where the first ota is in unity gain, and OUT2 - VCM at the end of the reset,
    where Cint2 is shorted and the second ota is in unity gain."""
    time = np.asarray(waves["time"], float)
    clock = np.asarray(waves["clk"], float)
    rises = crossings(time, clock, vdd / 2, rising=True)
    after = rises[rises > start + 1e-9][:cycles]
    if len(after) < cycles or start - lead < time[0]:
        raise ValueError(f"the run holds {len(after)} of {cycles} cycles after {start:.6g} s")
    vcm = np.asarray(waves["vcm"], float)
    first = np.interp(after - lead, time, np.asarray(waves["out"], float) - vcm)
    second_state = float(np.interp(start - lead, time, np.asarray(waves["out2"], float) - vcm))
    return float(np.mean(first)), second_state


def mismatch_main(seed, header, netlist, workdir, vddd, corner_name, temp=27.0):
    """A fast conversion with the kit's mismatch from a fixed seed against the model given the same
    ota offsets, beside the nominal conversion against the nominal model."""
    mode = "fast"
    first_table = subranges.load()
    table = subranges.load_mode(mode)
    vvp = compile_controller(workdir)
    headers = {"nominal": header, f"seed {seed}": mismatch_header(header, workdir, seed)}
    valid, stop = second_order_stop(mode)
    saves = CONVERSION_SAVES + READING_SAVES + SECOND_SAVES
    with ThreadPoolExecutor(max_workers=len(headers) + 1) as pool:
        runs = {name: pool.submit(simulate, chosen, netlist, workdir / name.replace(" ", "_"), temp, vvp, vddd,
                                  saves, stop, True, mode) for name, chosen in headers.items()}
        model = pool.submit(second_order_model, header, netlist, workdir / "model", first_table)
        waves = {name: future.result() for name, future in runs.items()}
        parameters, levels = model.result()
    offsets, rows = {}, []
    for name, columns in waves.items():
        found = conversions(columns, vddd, table, cycles=MODE_CYCLES[mode])
        if len(found) != 1:
            sys.exit(f"{name}: the reading at {temp} C ran {len(found)} conversions, expected one")
        offsets[name] = ota_offsets(columns, vddd, found[0]["start"], MODE_CYCLES[mode])
        rows.append((name, found[0]))
    nominal_offsets = offsets["nominal"]
    errors, report = [], []
    for name, conversion in rows:
        given = [offsets[name][k] - nominal_offsets[k] for k in (0, 1)]
        subrange = table[conversion["range"]]
        expected = second.nominal_r(parameters, levels, mode, subrange, temp, *given)
        value = residue(conversion["decisions"])
        errors.append(abs(value - expected))
        error_c = (value - expected) * slope(table, subrange.name, expected)
        print(f"{name}: ota offsets {1e3 * offsets[name][0]:+.3f} and {1e3 * offsets[name][1]:+.3f} mV, "
              f"given to the model as {1e3 * given[0]:+.3f} and {1e3 * given[1]:+.3f} mV; "
              f"{subrange.name} R {value}, model {expected}, {value - expected:+d} R = {error_c:+.3f} C")
        report.append({"run": name, "range": subrange.name, "r": value, "model": expected, "error_c": error_c,
                       "offsets_mv": [1e3 * v for v in offsets[name]], "given_mv": [1e3 * v for v in given]})
    (workdir / "mismatch.json").write_text(json.dumps({"corner": corner_name, "temp": temp, "seed": seed,
                                                      "runs": report}, indent=1))
    print(f"r_error = {max(errors)}")


# OVERLOAD, FULL LENGTH AGAINST CUT SHORT
def overload_ends(found, waves, table, neighbour):
    """What the cut must leave as it was: M's count, OUT - VCM and VG - VCM at the end of M (mV), and
    the repeat's sub-range, first decisions and OUT - VCM after its reset (mV)."""
    first, repeat = overload_sequence(found, table, neighbour)
    out, vg = end_levels(waves, first["end"])
    return {"count": first["count"], "out_end_mv": 1e3 * out, "vg_end_mv": 1e3 * vg, "repeat": repeat["range"],
            "decisions": repeat["decisions"][:REPEAT_CYCLES],
            "levels_mv": (1e3 * levels_after_reset(waves, repeat["start"], REPEAT_CYCLES)).tolist()}


def compare_overloads(full, short):
    """The largest differences of the short run from the full one (mV), and what differs outright."""
    if not full["levels_mv"] or len(short["levels_mv"]) != len(full["levels_mv"]):
        raise ValueError("the two runs hold different numbers of levels after the reset")
    differences = {"out_end_mv": abs(short["out_end_mv"] - full["out_end_mv"]),
                   "vg_end_mv": abs(short["vg_end_mv"] - full["vg_end_mv"]),
                   "levels_mv": max(abs(a - b) for a, b in zip(short["levels_mv"], full["levels_mv"]))}
    differing = [name for name in ("count", "repeat", "decisions") if short[name] != full[name]]
    return differences, differing


def overload_comparison_main(header, netlist, workdir, vddd, corner_name):
    """The overload run of the corner at full length and cut short, one after the other."""
    temp = OVERLOADS[corner_name]
    table = subranges.load()
    skip = OVERLOAD_SKIP[corner_name]
    runs = {"full": (compile_controller(workdir), None), "short": (compile_controller(workdir, skip=skip), skip)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(overload_run, header, netlist, workdir / f"overload_{name}", temp, vvp, vddd,
                                     table, cut) for name, (vvp, cut) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    ends, cpu, swaps = {}, {}, {}
    for name, (vvp, skip) in runs.items():
        found, swaps[name], waves = results[name]
        ends[name] = overload_ends(found, waves, table, NEIGHBOURS[temp])
        cpu[name] = CPU_SECONDS[f"conversion overload_{name}"] / 60
        if skip:
            print(f"{temp:>4} C  short run: cycles {skip[0]} to {skip[1]} of M skipped, OUT - VCM moved at most "
                  f"{found[0]['railed_mv']:.3f} mV a cycle before the skip")
    for name, end in ends.items():
        print(f"{temp:>4} C  {name:<5} M {end['count']}, end of M: OUT - VCM {end['out_end_mv']:.2f} mV, "
              f"VG - VCM {end['vg_end_mv']:.3f} mV; {end['repeat']} first decisions {end['decisions']}; "
              f"CPU {cpu[name]:.2f} min")
        print(f"{temp:>4} C  {name:<5} OUT - VCM after the reset and in {REPEAT_CYCLES} cycles of {end['repeat']} (mV) "
              + " ".join(f"{v:.2f}" for v in end["levels_mv"]))
    differences, differing = compare_overloads(ends["full"], ends["short"])
    (workdir / "overloads.json").write_text(json.dumps({"corner": corner_name, "temp": temp, "skip": runs["short"][1],
                                                        "runs": ends, "cpu_minutes": cpu,
                                                        "differences_mv": differences}, indent=1))
    for name, value in differences.items():
        print(f"short_{name.removesuffix('_mv')}_difference_mv = {value:.4f}")
    print(f"short_cpu_share = {cpu['short'] / cpu['full']:.3f}")
    problems = [f"the short run's {name} differs from the full run's" for name in differing]
    problems += [f"the comparator reversed decisions in the {name} run" for name in swaps if len(swaps[name])]
    if problems:
        sys.exit("; ".join(problems))


def corner_lists(**options):
    """The corners of each --NAME-at option, from its text with commas between them."""
    listed = {name: [c for c in value.split(",") if c] for name, value in options.items()}
    for name, corners in listed.items():
        unknown = [c for c in corners if c not in OVERLOADS]
        if unknown:
            sys.exit(f"--{name}-at names unknown corners: {', '.join(unknown)}")
    return listed


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    parser = argparse.ArgumentParser(description="Conversions on transistors against the model")
    parser.add_argument("--mode", choices=sorted(MODES), default="first")
    parser.add_argument("--fast-at", default="", metavar="CORNERS",
                        help="at these corners, with commas between them, run the fast readings too")
    parser.add_argument("--overload-at", default="", metavar="CORNERS",
                        help="at these corners, with commas between them, run the overloaded first conversion too")
    parser.add_argument("--compare-overload", action="store_true",
                        help="the corner's overload run at full length and cut short, compared")
    parser.add_argument("--mismatch", type=int, metavar="SEED",
                        help="one fast conversion with the kit's mismatch from SEED against the model")
    arguments = parser.parse_args()
    mode = arguments.mode
    if arguments.compare_overload:
        if corner_name not in OVERLOADS:
            sys.exit(f"no overloaded end is set for the corner {corner_name!r}")
        return overload_comparison_main(header, netlist, workdir, vddd, corner_name)
    if arguments.mismatch is not None:
        return mismatch_main(arguments.mismatch, header, netlist, workdir, vddd, corner_name)
    if mode != "first":
        return second_order_main(mode, header, netlist, workdir, vddd, corner_name)
    if corner_name not in OVERLOADS:
        sys.exit(f"no overloaded end is set for the corner {corner_name!r}")
    listed = corner_lists(fast=arguments.fast_at, overload=arguments.overload_at)
    # without the overload run, the readings at both ends start in L and H only
    overloaded = OVERLOADS[corner_name] if corner_name in listed["overload"] else None
    table = subranges.load()
    vvp = compile_controllers(workdir)

    fast = corner_name in listed["fast"]

    # three or four ngspice runs, and the model's block runs three at a time on another thread;
    # with the fast readings three more runs on the same block runs. The block runs wait for free
    # cores behind the conversions, so one at a time they made a long tail once those had ended.
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES) + 2 + (len(TEMPERATURES) if fast else 0)) as pool:
        transistor = {t: pool.submit(transistor_run, header, netlist, workdir / f"t{t}", t, vvp[t], vddd, table,
                                     levels=t == overloaded) for t in TEMPERATURES}
        overload = pool.submit(overload_run, header, netlist, workdir / "overload", overloaded,
                               compile_controller(workdir, skip=OVERLOAD_SKIP[corner_name]), vddd, table,
                               OVERLOAD_SKIP[corner_name]) if overloaded is not None else None
        model = pool.submit(corner.simulate, header, netlist, workdir / "model", table, TEMPERATURES, 3)
        fast_runs = submit_second_order(pool, "fast", header, netlist, workdir, vddd, vvp) if fast else {}
        parameters = model.result()
        fast_levels = pool.submit(second_runs.levels, header, netlist, workdir / "model", parameters.idle) \
            if fast else None
        measured, reading, swaps, waves = {}, {}, {}, {}
        for t, future in transistor.items():
            measured[t], reading[t], swaps[t], waves[t] = future.result()
        if overload is not None:
            overload_found, overload_swaps, overload_waves = overload.result()
        fast_runs = {t: future.result() for t, future in fast_runs.items()}
        fast_levels = fast_levels.result() if fast else None

    # RECOVERY FROM THE OVERLOAD
    for temp, name in NEIGHBOURS.items():
        if measured[temp][0]["range"] != name:
            sys.exit(f"the reading at {temp} C started in {measured[temp][0]['range']}, not in {name}")
    if overloaded is None:
        print(f"no overload run at {corner_name}: the readings at both ends started in L and H")
    else:
        shown = recovery(overload_found, overload_waves, measured[overloaded], waves[overloaded], table,
                         NEIGHBOURS[overloaded])
        first = shown["first"]
        print(f"{overloaded:>4} C  overload run: M {first['count']}, outside the window, then {shown['repeat']['range']}; "
              f"cycles {OVERLOAD_SKIP[corner_name][0]} to {OVERLOAD_SKIP[corner_name][1]} of M skipped once OUT - VCM moved at most "
              f"{first['railed_mv']:.3f} mV a cycle")
        print(f"{overloaded:>4} C  OUT - VCM (mV) at the end of the reset and of P2 in the first "
              f"{REPEAT_CYCLES} cycles of {shown['repeat']['range']}")
        print("        after M       " + " ".join(f"{v:7.2f}" for v in shown["levels_after_overload_mv"]))
        print("        after wake-up " + " ".join(f"{v:7.2f}" for v in shown["levels_after_wakeup_mv"]))
        print(f"{overloaded:>4} C  first decisions of {shown['repeat']['range']}: "
              f"after M {shown['decisions_after_overload']}, after wake-up {shown['decisions_after_wakeup']}")
        print(f"{overloaded:>4} C  decision_swaps in the overload run = {len(overload_swaps)}")
        measured[overloaded] = [first] + measured[overloaded]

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
        # the first conversion in M is left out at the end that does not overload
        predicted = [name for name, _ in predicted]
        if temp in NEIGHBOURS and temp != overloaded and predicted[0] == "M" and len(predicted) > 1:
            predicted = predicted[1:]
        if [r["range"] for r in rows] != predicted:
            print(f"{temp:>4} C  ranges run {[r['range'] for r in rows]}, model predicts {predicted}")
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
    overload_report = None if overloaded is None else {
        "temp": overloaded, "count": first["count"], "repeat": shown["repeat"]["range"], "skip": OVERLOAD_SKIP[corner_name],
        "railed_mv": first["railed_mv"],
        "levels_after_overload_mv": shown["levels_after_overload_mv"],
        "levels_after_wakeup_mv": shown["levels_after_wakeup_mv"],
        "decision_swaps_s": overload_swaps.tolist()}
    minutes = {group: seconds / 60 for group, seconds in sorted(CPU_SECONDS.items())
               if group.startswith("conversion")}
    minutes["model block runs"] = sum(seconds for group, seconds in CPU_SECONDS.items()
                                      if not group.startswith("conversion")) / 60
    print("CPU (min): " + ", ".join(f"{group} {value:.2f}" for group, value in minutes.items())
          + f", total {sum(minutes.values()):.2f}")
    report = {"corner": corner_name, "readings": readings, "overload": overload_report, "model": curves,
              "cpu_minutes": minutes}
    (workdir / "conversion.json").write_text(json.dumps(report, indent=1))
    if not errors:
        sys.exit("no conversion had a model count inside the window")
    in_order = [decoded[t] for t in TEMPERATURES]
    print(f"count_error = {max(errors)}")
    print(f"increasing = {int(all(b > a for a, b in zip(in_order, in_order[1:])))}")
    problems = []
    if fast:
        figures, problems = judge_second_order("fast", fast_runs, parameters, fast_levels, workdir, corner_name,
                                               "fast.json")
        for name, value in figures.items():
            print(f"fast_{name} = {value:.4g}" if isinstance(value, float) else f"fast_{name} = {value}")
    differing = [t for t in TEMPERATURES if reading[t] * READING_STEP != decoded[t]]
    if differing:
        problems.append(f"READING differs from the model's decode at {', '.join(f'{t} C' for t in differing)}")
    # a reversed decision is made up by the loop, so the counts alone would not show it
    swapped = [f"{t} C ({len(swaps[t])})" for t in TEMPERATURES if len(swaps[t])]
    if overloaded is not None and len(overload_swaps):
        swapped.append(f"{overloaded} C in the overload run ({len(overload_swaps)})")
    if swapped:
        problems.append("the comparator reversed decisions before its reset at " + ", ".join(swapped))
    if problems:
        sys.exit("; ".join(problems))


if __name__ == "__main__":
    main()

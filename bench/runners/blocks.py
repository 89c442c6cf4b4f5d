"""Block simulations that give the model its parameters at a corner."""
import numpy as np

from model.chips import MIRROR_LENGTH, MIRROR_WIDTH, groups

from . import decks
from .ngspice import SimulationError, read_columns, run


def frontend_sweep(header, netlist, workdir, name, temps, group=None):
    """VEH, VEL and VBE of the front end against temperature, at DC with no sampler."""
    lines = decks.preamble("front end at DC", header, netlist, 27) + [
        "Vdda vdda 0 {vdd}",
        "Venable enable 0 {vdd}",
        "Renable enable en 1k",
        "Xbias vdda 0 en iref ibias vcm 0 vdda bias",
        "Xfrontend vdda 0 en iref veh vel vbe frontend",
        "Xota vdda 0 en vcm out out ibias ota",
        # one mirror unit copied twice at the same gate, one 1 mV stronger, for its gm/ID
        "Vnear near 0 0.6",
        "Vstep iref stepped 1m",
    ] + mirror_unit("copy", "iref", "near") + mirror_unit("stepped_copy", "stepped", "near")
    temps = np.asarray(temps, float)
    step = temps[1] - temps[0] if len(temps) > 1 else 1.0
    analysis = f"dc temp {temps[0]} {temps[-1]} {step}"
    data = f"frontend_{name}.dat"
    saves = ["v(veh)", "v(vel)", "v(vbe)", "i(vcopy)", "i(vstepped_copy)"]
    lines += decks.control(analysis, saves, data)
    run("\n".join(lines), workdir, f"frontend_{name}", group)
    columns = read_columns(f"{workdir}/{data}", ["veh", "vel", "vbe", "copy", "stepped"])
    if len(columns["x"]) != len(temps) or np.max(np.abs(columns["x"] - temps)) > 1e-6:
        raise SimulationError("front-end sweep did not cover the temperatures asked for")
    gm_over_id = np.log(columns["stepped"] / columns["copy"]) / 1e-3
    return {"temp": temps, "dv": columns["veh"] - columns["vel"], "vbe": columns["vbe"],
            "mirror_gm_over_id": gm_over_id}


def sampled_levels(header, netlist, workdir, subrange, temp, cycles=8):
    """delta-VBE and VBE as the capacitors take them, with the sampler's real load.

    The whole analog part runs with the groups of this sub-range switching, a0 and a1 in turn. The
    delta-VBE groups leave VEH at the end of P1 and VEL at the end of P2, and the VBE groups leave
    VBE at the end of P2, so the levels are read there, 20 ns ahead of each clock edge.
    """
    period = decks.PERIOD
    reset_start = period / 2 + 3 * period
    convert = reset_start + period
    stop = convert + (cycles + 0.2) * period
    bits_zero = dict(zip(decks.CONTROLS[2:8], groups(subrange.a0)))
    bits_one = dict(zip(decks.CONTROLS[2:8], groups(subrange.a1)))
    lines = decks.preamble(f"sampled levels in {subrange.name}", header, netlist, temp) + decks.top_level()
    lines += [
        ".options trtol=1",
        "Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})",
        f"Vint_rst int_rst_drive 0 pwl(0 0 {reset_start + 20e-9} 0 {reset_start + 25e-9} {{vddd}}"
        f" {convert + 20e-9} {{vddd}} {convert + 25e-9} 0)",
    ]
    for name in decks.CONTROLS[2:8]:
        if bits_zero[name] == bits_one[name]:
            level = "{vddd}" if bits_zero[name] else "0"
            lines.append(f"V{name} {name}_drive 0 {level}")
        else:
            # a group that a0 has and a1 lacks toggles every cycle from the first conversion cycle
            high, low = ("{vddd}", "0") if bits_zero[name] else ("0", "{vddd}")
            lines.append(f"V{name} {name}_drive 0 pulse({low} {high} {convert + 20e-9} 5n 5n "
                         f"{period - 5e-9} {2 * period})")
    lines += [f"Vvb1 vb1_drive 0 {'{vddd}' if subrange.b & 2 else '0'}",
              f"Vvb0 vb0_drive 0 {'{vddd}' if subrange.b & 1 else '0'}"]
    saves = ["v(xanalog.veh)", "v(xanalog.vel)", "v(xanalog.vbe)"]
    lines += decks.control(f"tran 10n {stop:.9g} 0 100n", saves, "sampled.dat")
    run("\n".join(lines), workdir, "sampled")
    columns = read_columns(f"{workdir}/sampled.dat", ["veh", "vel", "vbe"])
    rises = convert + period * np.arange(1, cycles + 1) - 20e-9
    falls = convert + period * np.arange(cycles) + period / 2 - 20e-9
    veh = np.interp(rises, columns["x"], columns["veh"])
    vel = np.interp(falls, columns["x"], columns["vel"])
    vbe = np.interp(falls, columns["x"], columns["vbe"])
    return {"dv": float(np.mean(veh) - np.mean(vel)), "vbe": float(np.mean(vbe))}


def loaded_front(header, netlist, workdir, table, sweep, pool):
    """The DC sweep with the sampled levels' difference from it, at every sub-range's own load.

    The difference is taken once a sub-range, at the middle of its core. Over -20 to 60 C it moved
    by under 0.03 mV at tt, a few hundredths of a count, so one run a sub-range serves the span.
    """
    jobs = {}
    for subrange in table.ranges:
        temp = sum(subrange.core) / 2
        jobs[subrange.name] = (temp, pool.submit(sampled_levels, header, netlist,
                                                 workdir / f"sampled_{subrange.name}", subrange, temp))
    fronts = {}
    for subrange in table.ranges:
        temp, job = jobs[subrange.name]
        levels = job.result()
        dv_shift = levels["dv"] - np.interp(temp, sweep["temp"], sweep["dv"])
        vbe_shift = levels["vbe"] - np.interp(temp, sweep["temp"], sweep["vbe"])
        fronts[subrange.name] = dict(sweep, dv=sweep["dv"] + dv_shift, vbe=sweep["vbe"] + vbe_shift,
                                     shift_temp=temp, dv_shift=dv_shift, vbe_shift=vbe_shift)
    return fronts


def mirror_unit(name, gate, drain):
    area = MIRROR_WIDTH * 0.29
    perimeter = 2 * (MIRROR_WIDTH + 0.29)
    size = f"w={MIRROR_WIDTH} l={MIRROR_LENGTH} ad={area} as={area} pd={perimeter} ps={perimeter}"
    return [f"V{name} {name}_drain {drain} 0",
            f"X{name}_upper {name}_drain {gate} {name}_middle vdda sky130_fd_pr__pfet_01v8 {size}",
            f"X{name}_lower {name}_middle {gate} vdda vdda sky130_fd_pr__pfet_01v8 {size}"]


def idle_modulator(header, netlist, workdir, temp, cycles=8):
    """Reset level and drift per cycle of the integrator output with no group switching.

    The controls are held by bench sources through the kit buffers: EN from the start, INT_RST for
    the fourth cycle as the controller asserts it, DV and VB low. The output is read against VCM at
    each clock fall, where the comparator decides.
    """
    period = decks.PERIOD
    wake_cycles = 3
    reset_start = decks.PERIOD / 2 + wake_cycles * period   # a rising clock edge
    reset_end = reset_start + period
    stop = reset_end + (cycles + 0.6) * period
    lines = decks.preamble("integrator with no input", header, netlist, temp) + decks.top_level()
    lines += [
        # the default truncation tolerance crosses the slow P2E edge in one step, which moves the
        # charge per cycle by about 1 fC
        ".options trtol=1",
        "Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})",
        f"Vint_rst int_rst_drive 0 pwl(0 0 {reset_start + 20e-9} 0 {reset_start + 25e-9} {{vddd}}"
        f" {reset_end + 20e-9} {{vddd}} {reset_end + 25e-9} 0)",
    ]
    for name in decks.CONTROLS[2:10]:
        lines.append(f"V{name} {name}_drive 0 0")
    saves = ["v(clk)", "v(xanalog.out)", "v(xanalog.vcm)"]
    lines += decks.control(f"tran 10n {stop:.9g} 0 20n", saves, "idle.dat")
    run("\n".join(lines), workdir, "idle")
    columns = read_columns(f"{workdir}/idle.dat", ["clk", "out", "vcm"])
    falls = reset_end + period / 2 + period * np.arange(cycles)
    samples = np.interp(falls - 20e-9, columns["x"], columns["out"] - columns["vcm"])
    cycle = np.arange(1, cycles + 1)
    step, start = np.polyfit(cycle, samples, 1)
    return {"start": float(start), "step": float(step), "samples": samples}


def comparator_threshold(header, netlist, workdir, temp, span=40e-3, strobes=400):
    """Input difference at which the comparator's decision turns to one, on a slow ramp."""
    strobe_period = 2e-6
    stop = strobes * strobe_period
    lines = decks.preamble("comparator threshold", header, netlist, temp) + [
        # the default tolerance resolves only about 0.5 mV on nodes near 0.55 V
        ".options reltol=1e-5",
        "Vdda vdda 0 {vdd}",
        "Venable en 0 {vdd}",
        "Vcm vcm_source 0 0.55",
        "Rcm vcm_source inm 10k",
        "Ccm inm 0 2p",
        f"Vramp inp_source 0 pwl(0 {0.55 - span / 2} {stop} {0.55 + span / 2})",
        "Rinp inp_source inp 10k",
        f"Vstrobe strobe_source 0 pulse(0 {{vdd}} {strobe_period / 2} 5n 5n {strobe_period / 2 - 5e-9} {strobe_period})",
        "Rstrobe strobe_source strobe 1k",
        "Xcomparator vdda 0 en inp inm strobe q inm inm 0 comparator",
    ]
    saves = ["v(inp)", "v(inm)", "v(q)"]
    # Only the first decision of one is read, so the run stops four strobes after Q first rises.
    # Q may come up high from the operating point, so the first strobe is left out of the condition.
    lines += [
        ".control", "set num_threads=1", "save " + " ".join(saves),
        "let half = @vdda[dc] / 2",
        f"stop when time > {strobe_period} when v(q) > $&half",
        f"tran 10n {stop:.9g} 0 50n",
        "let last = length(time) - 1",
        f"if time[last] < {stop - 1e-9:.9g}",
        f"  let until = (ceil((time[last] + 5e-08) / {strobe_period}) + 4) * {strobe_period} - 5e-08",
        "  delete all",
        "  stop when time > $&until",
        "  resume",
        "end",
        "wrdata comparator.dat " + " ".join(saves), ".endc", ".end", ""]
    run("\n".join(lines), workdir, "comparator")
    columns = read_columns(f"{workdir}/comparator.dat", ["inp", "inm", "q"])
    return ramp_threshold(columns, strobe_period, strobes)


def ramp_threshold(columns, strobe_period, strobes):
    """Threshold from the comparator ramp's columns x, inp, inm and q, which may end early.

    Each decision is read 50 ns ahead of the end of its strobe period, and the threshold is the
    difference halfway between the last zero and the first one. Near the threshold a zero can
    follow the first one, so only a ramp that ran to its end must close on a one.
    """
    vdd = float(np.max(columns["q"])) if np.max(columns["q"]) > 0.5 else None
    if vdd is None:
        raise SimulationError("comparator never decided one on the ramp")
    ends = strobe_period * (np.arange(strobes) + 1) - 50e-9
    ends = ends[ends <= columns["x"][-1]]
    if len(ends) < 2:
        raise SimulationError("comparator ramp ended within its first strobe")
    q = np.interp(ends, columns["x"], columns["q"]) > vdd / 2
    difference = np.interp(ends, columns["x"], columns["inp"] - columns["inm"])
    whole = len(ends) == strobes
    if q[0] or not q.any() or (whole and not q[-1]):
        raise SimulationError("comparator threshold lies outside the ramp")
    first_one = int(np.argmax(q))
    return float(0.5 * (difference[first_one - 1] + difference[first_one]))

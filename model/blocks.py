"""Block simulations that give the model its parameters at a corner."""
import numpy as np

from . import decks
from .ngspice import SimulationError, read_columns, run

CLOCK = 100e3
UNIT_CAP = 25e-15                 # Cu, for the sampler's average load


def frontend_sweep(header, netlist, workdir, subrange, temps, vdd_load=True):
    """VEH, VEL and VBE against temperature, loaded as the sampler loads them in this sub-range.

    A capacitor switched at the clock rate is a resistor 1/(f C) on average: the delta-VBE groups
    carry a Cu dV from VEH to VEL each cycle, and the VBE groups b Cu VBE out of VBE.
    """
    a_mean = 0.5 * (subrange.a0 + subrange.a1)
    r_delta = 1.0 / (CLOCK * UNIT_CAP * a_mean)
    r_vbe = 1.0 / (CLOCK * UNIT_CAP * subrange.b)
    lines = decks.preamble("front end with the sampler's average load", header, netlist, 27) + [
        "Vdda vdda 0 {vdd}",
        "Venable enable 0 {vdd}",
        "Renable enable en 1k",
        "Xbias vdda 0 en iref ibias vcm bias",
        "Xfrontend vdda 0 en iref veh vel vbe frontend",
        "Xota vdda 0 en vcm out out ibias ota",
        f"Rdelta veh vel {r_delta:.6g}",
        f"Rvbe vbe 0 {r_vbe:.6g}",
        # one mirror unit copied twice at the same gate, one 1 mV stronger, for its gm/ID
        "Vnear near 0 0.6",
        "Vstep iref stepped 1m",
    ] + mirror_unit("copy", "iref", "near") + mirror_unit("stepped_copy", "stepped", "near")
    temps = np.asarray(temps, float)
    step = temps[1] - temps[0] if len(temps) > 1 else 1.0
    analysis = f"dc temp {temps[0]} {temps[-1]} {step}"
    data = f"frontend_{subrange.name}.dat"
    saves = ["v(veh)", "v(vel)", "v(vbe)", "i(vcopy)", "i(vstepped_copy)"]
    lines += decks.control(analysis, saves, data)
    run("\n".join(lines), workdir, f"frontend_{subrange.name}")
    columns = read_columns(f"{workdir}/{data}", ["veh", "vel", "vbe", "copy", "stepped"])
    if len(columns["x"]) != len(temps) or np.max(np.abs(columns["x"] - temps)) > 1e-6:
        raise SimulationError("front-end sweep did not cover the temperatures asked for")
    gm_over_id = np.log(columns["stepped"] / columns["copy"]) / 1e-3
    return {"temp": temps, "dv": columns["veh"] - columns["vel"], "vbe": columns["vbe"],
            "mirror_gm_over_id": gm_over_id}


MIRROR_WIDTH = 1.5                # each front-end mirror unit is two stacked pfets of this size
MIRROR_LENGTH = 20.0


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
    for name in decks.CONTROLS[2:]:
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
        "Xcomparator vdda 0 en inp inm strobe q comparator",
    ]
    saves = ["v(inp)", "v(inm)", "v(q)"]
    lines += decks.control(f"tran 10n {stop:.9g} 0 50n", saves, "comparator.dat")
    run("\n".join(lines), workdir, "comparator")
    columns = read_columns(f"{workdir}/comparator.dat", ["inp", "inm", "q"])
    vdd = float(np.max(columns["q"])) if np.max(columns["q"]) > 0.5 else None
    if vdd is None:
        raise SimulationError("comparator never decided one on the ramp")
    # decisions just before each strobe falls
    ends = strobe_period * (np.arange(strobes) + 1) - 50e-9
    q = np.interp(ends, columns["x"], columns["q"]) > vdd / 2
    difference = np.interp(ends, columns["x"], columns["inp"] - columns["inm"])
    if q[0] or not q[-1]:
        raise SimulationError("comparator threshold lies outside the ramp")
    first_one = int(np.argmax(q))
    return float(0.5 * (difference[first_one - 1] + difference[first_one]))

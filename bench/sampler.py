"""Each sampler group's effective capacitance and fixed injection from the charge of its P2."""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sampler, subranges                              # noqa: E402
from runners.decks import BUFFER, PERIOD, control                 # noqa: E402
from runners.ngspice import (CPU_SECONDS, SimulationError, header_without_temp, kit_cell,  # noqa: E402
                             read_columns, run)

FIRST_CLOCK = 5e-6           # CLK rises here and every period after
P1_FALL, P2_RISE = 5e-9, 60e-9               # after the CLK rise
P2_FALL, P1_RISE = 5.1e-6, 5.155e-6
EARLY = 15e-9                # P1E and P2E open this long before P1 and P2
BIT_DELAY = 3e-9             # the controller's bits change this long after the CLK rise
VCM = 0.55
FEEDBACK = 1e-12             # the holding amplifier's integrating capacitor

# Cycle 0 settles and cycle 1 is the first reference with every group off. Each group then has two
# cycles with its bit high: its bit rises in the first, so the second is free of the bit's own edge
# and is the one measured. The last two cycles are the second reference.
ORDER = sampler.NAMES
CYCLES = 2 + 2 * len(ORDER) + 2
REFERENCES = (1, CYCLES - 1)


def measured_cycle(index):
    return 3 + 2 * index


def clock_rise(cycle):
    return FIRST_CLOCK + cycle * PERIOD


def window(cycle):
    """From P1E opening to P2E opening: the charge that a P2 puts on Cint."""
    start = clock_rise(cycle)
    return start + P1_FALL - EARLY, start + P2_FALL - EARLY


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v}" for t, v in points) + ")"


def phase_sources():
    one, two = [(0, "{vddd}")], [(0, 0)]
    for cycle in range(CYCLES):
        start = clock_rise(cycle)
        one += [(start + P1_FALL, "{vddd}"), (start + P1_FALL + 1e-9, 0),
                (start + P1_RISE, 0), (start + P1_RISE + 1e-9, "{vddd}")]
        two += [(start + P2_RISE, 0), (start + P2_RISE + 1e-9, "{vddd}"),
                (start + P2_FALL, "{vddd}"), (start + P2_FALL + 1e-9, 0)]
    return [f"Vp1 p1_drive 0 {pwl(one)}", f"Vp2 p2_drive 0 {pwl(two)}"]


def bit_source(index):
    rise = clock_rise(measured_cycle(index) - 1) + BIT_DELAY
    fall = clock_rise(measured_cycle(index) + 1) + BIT_DELAY
    return pwl([(0, 0), (rise, 0), (rise + 1e-9, "{vddd}"), (fall, "{vddd}"), (fall + 1e-9, 0)])


def levels(temp, table):
    """VEH, VEL and VBE at temp: delta-VBE of the ideal pair, VBE from the model's ratio."""
    dv = float(sampler.delta_vbe(temp))
    vbe = float(sampler.ratio(table, np.array([temp]))[0]) * dv
    # VEL carries one mirror unit into four pnps, VBE one unit into one
    vel = vbe - dv * np.log(4.0) / np.log(8.0)
    return vel + dv, vel, vbe


def deck(header, netlist, temp, table):
    veh, vel, vbe = levels(temp, table)
    lines = [f"* sampler charge of each group's P2 at {temp:g} C", header_without_temp(header),
             f".temp {temp}", f".include {Path(netlist).resolve()}", kit_cell(BUFFER),
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}",
             f"Veh veh 0 {veh:.6f}", f"Vel vel 0 {vel:.6f}", f"Vbe vbe 0 {vbe:.6f}",
             # An ideal amplifier holds TOP at VCM and integrates its charge on 1 pF. Integrating
             # a held source's current from the solver's points wandered by 0.3 fC in 5 us.
             f"Vcm vcm 0 {VCM}", "Eamp out 0 vcm top 1e6", f"Cfeedback out top {FEEDBACK:g}",
             "Rfeedback out top 1e12"]
    lines += phase_sources()
    for name in ("p1", "p2"):
        lines.append(f"Xbuffer_{name} {name}_drive 0 0 vddd vddd {name} {BUFFER}")
    for index, name in enumerate(ORDER):
        lines.append(f"V{name} {name.lower()}_drive 0 {bit_source(index)}")
        lines.append(f"Xbuffer_{name} {name.lower()}_drive 0 0 vddd vddd {name.lower()} {BUFFER}")
    bits = " ".join(name.lower() for name in ("DV5", "DV4", "DV3", "DV2", "DV1", "DV0", "VB1", "VB0"))
    lines += [f"Xsampler vdda 0 veh vel vbe top p1 p2 {bits} sampler",
              # Tight truncation error keeps every phase edge finely stepped, as the charge needs.
              ".options trtol=1 reltol=1e-4 abstol=1e-15"]
    lines += control(f"tran 1n {clock_rise(CYCLES - 1) + PERIOD:.9g} 0 20n", ["v(out)"], "out.dat")
    return "\n".join(lines), (veh, vel, vbe)


def charge(time, out, start, stop, feedback=FEEDBACK):
    """Charge that the holding amplifier pushes into TOP from start to stop, from its output's move."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    if time.ndim != 1 or time.shape != out.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must increase and hold one output level a point")
    if not np.all(np.isfinite(out)):
        raise ValueError("an output level is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    return feedback * float(np.interp(stop, time, out) - np.interp(start, time, out))


def capacitances(charges, references, veh, vel, vbe):
    """Effective capacitance of each group (enabled minus disabled charge over its step) and the injection.

    A delta-VBE group moves its plate from VEH to VEL, a VBE group from VSS to VBE, so their
    charges on TOP have opposite signs.
    """
    missing = [name for name in sampler.NAMES if name not in charges]
    if missing:
        raise ValueError(f"no charge for {', '.join(missing)}")
    if len(references) < 1 or not np.all(np.isfinite(references)):
        raise ValueError("no reference charge with every group off")
    if not veh > vel or not vbe > 0:
        raise ValueError("VEH must lie above VEL, and VBE above zero")
    injection = float(np.mean(references))
    caps = {}
    for name in sampler.NAMES:
        enabled = charges[name] - injection
        caps[name] = enabled / (veh - vel) if name in sampler.DV_GROUPS else -enabled / vbe
    sampler.check(caps)
    return caps, injection


def measure(header, netlist, workdir, temp, table, name):
    text, (veh, vel, vbe) = deck(header, netlist, temp, table)
    folder = Path(workdir) / name
    run(text, folder, name)
    data = read_columns(folder / "out.dat", ["out"])
    charges = {group: charge(data["x"], data["out"], *window(measured_cycle(index)))
               for index, group in enumerate(ORDER)}
    references = [charge(data["x"], data["out"], *window(cycle)) for cycle in REFERENCES]
    caps, injection = capacitances(charges, references, veh, vel, vbe)
    return caps, injection, references, (veh, vel, vbe)


def schematic_netlist(netlist, path):
    """The sign-off netlist with the sampler's subcircuit taken from its schematic."""
    text = Path(netlist).read_text()
    stripped, count = re.subn(r"^\.subckt\s+sampler\b.*?^\.ends\b[^\n]*\n?", "", text, flags=re.M | re.S | re.I)
    if count != 1:
        raise SimulationError(f"{netlist}: expected one sampler subcircuit, found {count}")
    Path(path).write_text(stripped + "\n" + (ROOT / "spice" / "sampler.spice").read_text())
    return path


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    table = subranges.load()
    workdir.mkdir(parents=True, exist_ok=True)
    schematic = schematic_netlist(netlist, workdir / "schematic.spice")
    with ThreadPoolExecutor(2) as pool:
        drawn = pool.submit(measure, header, netlist, workdir, temp, table, "extracted")
        plain = pool.submit(measure, header, schematic, workdir, temp, table, "schematic")
        caps, injection, references, steps = drawn.result()
        plain_caps, plain_injection, plain_references, _ = plain.result()

    print(f"VEH {steps[0]:.4f} V, VEL {steps[1]:.4f} V, VBE {steps[2]:.4f} V, TOP held at {VCM} V, {temp:g} C")
    print("group  extracted (fF)  schematic (fF)  difference (%)")
    for name in sampler.NAMES:
        print(f"  {name}  {caps[name] * 1e15:12.4f}  {plain_caps[name] * 1e15:14.4f}  "
              f"{100 * (caps[name] / plain_caps[name] - 1):+13.4f}")
    print(f"fixed injection with every group off (aC): extracted {injection * 1e18:.2f} "
          f"({references[0] * 1e18:.2f} and {references[1] * 1e18:.2f}), schematic {plain_injection * 1e18:.2f}")
    for label, values in (("extracted", caps), ("schematic", plain_caps)):
        counts = sampler.unit_counts(values, table)
        print(f"effective a0, a1, b in mean delta-VBE units, {label}: " + ", ".join(
            f"{name} {a0:.3f} {a1:.3f} {b:.4f}" for name, (a0, a1, b) in counts.items()))
    worst, per_range = sampler.shift(caps, injection, plain_caps, plain_injection, table)
    print("trimmed reading, extracted against schematic, largest move in each sub-range (C): " + ", ".join(
        f"{name} {value:+.4f}" for name, value in per_range.items()))
    for name in sampler.NAMES:
        print(f"cap_{name.lower()}_ff = {caps[name] * 1e15:.4f}")
    print(f"injection_ac = {injection * 1e18:.3f}")
    print(f"shift_c = {worst:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {sum(CPU_SECONDS.values()) / 60:.2f} min "
          f"(children {(usage.ru_utime + usage.ru_stime) / 60:.2f} min)")


if __name__ == "__main__":
    main()

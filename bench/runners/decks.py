"""Decks around the analog top level: supplies, clock and the controller's kit buffers."""
from pathlib import Path

from .ngspice import ROOT, header_without_temp, kit_cell

PERIOD = 10e-6                    # 100 kHz
BUFFER = "sky130_fd_sc_hd__buf_2"
CONTROLS = ["en", "int_rst", "dv5", "dv4", "dv3", "dv2", "dv1", "dv0", "vb1", "vb0", "en2"]


def preamble(title, header_path, netlist_path, temp):
    return [f"* {title}", header_without_temp(header_path), f".temp {temp}",
            f".include {Path(netlist_path).resolve()}",
            f".include {ROOT / 'spice' / 'thermo_analog.spice'}",
            kit_cell(BUFFER)]


def top_level(clock_delay=5e-6, en2="0"):
    """Supplies, the bench clock and the analog top level with a kit buffer on every control.

    en2 is the source that drives EN2's buffer, low for the first-order mode. A deck that drives
    en2_drive itself passes None.
    """
    lines = [
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        # clock through 1 kOhm with 5 ns edges, low first so that the first phase is P1
        f"Vclock clock_source 0 pulse(0 {{vddd}} {clock_delay} 5n 5n {PERIOD / 2 - 5e-9} {PERIOD})",
        "Rclock clock_source clk 1k",
        "Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog",
    ]
    for name in CONTROLS:
        lines.append(f"Xbuffer_{name} {name}_drive 0 0 vddd vddd {name} {BUFFER}")
    if en2 is not None:
        lines.append(f"Ven2 en2_drive 0 {en2}")
    return lines


def control(analysis, saves, data_file, stop_when=None):
    lines = [".control", "set num_threads=1", "save " + " ".join(saves)]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += [analysis, f"wrdata {data_file} " + " ".join(saves), ".endc", ".end", ""]
    return lines

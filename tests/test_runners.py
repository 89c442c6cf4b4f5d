from pathlib import Path

import numpy as np
import pytest

from model import kit
from runners import blocks, decks, sheets
from runners.ngspice import SimulationError, log_failures

CASES = Path(__file__).resolve().parent / "cases/sheets"
VALUES = {"sw_rdp": 166.0, "sw_sky130_fd_pr__res_high_po_rs": 370.0}


def header(tmp_path, parameters, order=("res", "global")):
    lines = {"res": f".include {parameters}", "global": ".include /kit/models_global.spice"}
    path = tmp_path / "header.spice"
    path.write_text("\n".join([".param MC_MM_SWITCH=0"] + [lines[name] for name in order]
                              + [".temp 27", ".param vdd=1.8", ""]))
    return path


# SHEET OVERRIDE

def test_sheets_are_set_where_the_kit_defines_them(tmp_path):
    written = sheets.sheet_header(header(tmp_path, CASES / "parameters_res_nom.spice"), VALUES,
                                  tmp_path / "fixed.spice").read_text()
    assert ".param sw_rdp = 166\n" in written
    assert ".param sw_sky130_fd_pr__res_high_po_rs = 370\n" in written
    assert "sw_rdn = {120.0" in written
    assert f".include {CASES / 'parameters_res_nom.spice'}" not in written
    assert written.index("sw_rdp = 166") < written.index("models_global.spice")


def test_sheets_after_the_model_files_fail(tmp_path):
    with pytest.raises(SimulationError):
        sheets.sheet_header(header(tmp_path, CASES / "parameters_res_nom.spice", ("global", "res")), VALUES,
                            tmp_path / "fixed.spice")


def test_header_without_resistor_parameters_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".include /kit/models_global.spice\n")
    with pytest.raises(SimulationError):
        sheets.sheet_header(path, VALUES, tmp_path / "fixed.spice")


def test_sheet_missing_from_the_kit_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        sheets.sheet_header(header(tmp_path, CASES / "parameters_res_nom.spice"), {"sw_nothing": 1.0},
                            tmp_path / "fixed.spice")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        sheets.sheet_header(header(tmp_path, tmp_path / "parameters_res_nom.spice"), VALUES,
                            tmp_path / "fixed.spice")


# CORNER SPAN OF THE KIT

def test_sheet_span_reads_both_corners():
    assert kit.sheet_span("sw_rdp", CASES) == (197.0, 228.0, 166.0)
    assert kit.sheet_span("sw_sky130_fd_pr__res_high_po_rs", CASES) == (325.0, 370.0, 277.0)


def test_sheet_span_of_the_installed_kit():
    assert kit.sheet_span("sw_rdp") == (197.0, 228.0, 166.0)


def test_garbled_sheet_span_fails(tmp_path):
    for corner in ("nom", "high", "low"):
        (tmp_path / f"parameters_res_{corner}.spice").write_text(
            (CASES / "parameters_res_garbled.spice").read_text())
    with pytest.raises(KeyError):
        kit.sheet_span("sw_rdp", tmp_path)


# GRID ON THE REFERENCE SWEEP

FINE = np.arange(-25.0, 66.0, 1.0)


def test_coarse_temperatures_keep_both_ends():
    coarse = sheets.coarse_temps(FINE, 5.0)
    assert len(coarse) == 19
    assert coarse[0] == -25.0 and coarse[-1] == 65.0
    assert np.all(np.diff(coarse) == 5.0)


@pytest.mark.parametrize("step", [7.0, 0.0, -5.0])
def test_step_that_misses_the_end_fails(step):
    with pytest.raises(ValueError):
        sheets.coarse_temps(FINE, step)


def test_difference_is_carried_onto_the_reference():
    reference = 0.65 - 2e-3 * FINE + 4e-7 * FINE ** 2
    coarse = sheets.coarse_temps(FINE, 5.0)
    shifted = np.interp(coarse, FINE, reference) + 3e-3 + 1e-5 * coarse
    rebuilt = sheets.on_reference(FINE, reference, coarse, shifted)
    assert np.allclose(rebuilt, reference + 3e-3 + 1e-5 * FINE, rtol=0, atol=1e-12)
    assert rebuilt[FINE == 27.0][0] == pytest.approx(reference[FINE == 27.0][0] + 3.27e-3, abs=1e-12)


def test_sweep_that_does_not_span_the_reference_fails():
    coarse = sheets.coarse_temps(FINE, 5.0)[:-1]
    with pytest.raises(ValueError):
        sheets.on_reference(FINE, FINE * 0.0, coarse, coarse * 0.0)


def test_garbled_sweep_fails():
    coarse = sheets.coarse_temps(FINE, 5.0)
    values = coarse * 0.0
    values[3] = np.nan
    with pytest.raises(ValueError):
        sheets.on_reference(FINE, FINE * 0.0, coarse, values)
    with pytest.raises(ValueError):
        sheets.on_reference(FINE, FINE * 0.0, coarse, values[:-1])


# COMPARATOR RAMP

PERIOD = 2e-6
STROBES = 40


def ramp(threshold, slope=1e-3 / PERIOD, stop_after=None, vdd=1.8, zeros=()):
    """Columns of a ramp from -20 mV whose decisions turn to one once the difference passes threshold.

    zeros lists strobes (from 0) whose decision is zero all the same.
    """
    x = np.arange(0.0, STROBES * PERIOD + 1e-9, 10e-9)
    difference = -20e-3 + slope * x
    ends = PERIOD * (np.arange(STROBES) + 1) - 50e-9
    q = np.zeros_like(x)
    for strobe, end in enumerate(ends):
        # a decision is made halfway through each strobe period and held to the next
        if -20e-3 + slope * end > threshold and strobe not in zeros:
            q[(x > end - PERIOD / 2 + 50e-9) & (x <= end + PERIOD / 2 + 50e-9)] = vdd
    if stop_after is not None:
        keep = x <= stop_after
        x, difference, q = x[keep], difference[keep], q[keep]
    return {"x": x, "inp": 0.55 + difference / 2, "inm": 0.55 - difference / 2, "q": q}


def test_threshold_lies_between_the_last_zero_and_the_first_one():
    found = blocks.ramp_threshold(ramp(-3.3e-3), PERIOD, STROBES)
    assert found == pytest.approx(-3.525e-3, abs=1e-9)
    assert abs(found - -3.3e-3) <= 0.5e-3


def test_run_stopped_one_strobe_after_the_first_one_reads_the_same():
    whole = blocks.ramp_threshold(ramp(4.2e-3), PERIOD, STROBES)
    first_one = 25 * PERIOD - 50e-9
    stopped = blocks.ramp_threshold(ramp(4.2e-3, stop_after=first_one + PERIOD + 10e-9), PERIOD, STROBES)
    assert stopped == whole
    assert whole == pytest.approx(4.475e-3, abs=1e-9)


def test_zero_after_the_first_one_keeps_the_first_one():
    found = blocks.ramp_threshold(ramp(4.2e-3, zeros=(25,), stop_after=26 * PERIOD), PERIOD, STROBES)
    assert found == pytest.approx(4.475e-3, abs=1e-9)


def test_whole_ramp_that_closes_on_a_zero_fails():
    with pytest.raises(SimulationError):
        blocks.ramp_threshold(ramp(4.2e-3, zeros=(STROBES - 1,)), PERIOD, STROBES)


def test_falling_ramp_fails():
    with pytest.raises(SimulationError):
        blocks.ramp_threshold(ramp(0.0, slope=-1e-3 / PERIOD), PERIOD, STROBES)


def test_run_that_stops_ahead_of_the_first_one_fails():
    with pytest.raises(SimulationError):
        blocks.ramp_threshold(ramp(4.2e-3, stop_after=20 * PERIOD), PERIOD, STROBES)


def test_ramp_with_no_one_fails():
    with pytest.raises(SimulationError):
        blocks.ramp_threshold(ramp(0.1), PERIOD, STROBES)


def test_ramp_that_ends_within_its_first_strobe_fails():
    with pytest.raises(SimulationError):
        blocks.ramp_threshold(ramp(-3.3e-3, stop_after=PERIOD / 2), PERIOD, STROBES)


# NGSPICE LOG

STOPPED = ["26: condition met: stop  when v(valid) > 0.9", "doAnalyses: {said}", "",
           "tran simulation interrupted", "Note: Simulation executed from .control section "]


@pytest.mark.parametrize("said", ["pause requested", "Too many iterations without convergence"])
def test_stop_and_its_interruption_pass(said):
    lines = [line.format(said=said) for line in STOPPED]
    assert log_failures("\n".join(["Circuit: conversion", "Warning: Dynamic gmin stepping failed"] + lines)) == []


def test_too_many_iterations_without_a_stop_fails():
    text = "Circuit: conversion\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    assert log_failures(text) == ["doAnalyses: Too many iterations without convergence",
                                  "tran simulation interrupted"]


def test_failure_after_the_stop_lines_fails():
    lines = [line.format(said="pause requested") for line in STOPPED]
    text = "\n".join(lines + ["Error: no such vector v(comp)"])
    assert log_failures(text) == ["Error: no such vector v(comp)"]


def test_timestep_too_small_fails():
    assert log_failures("Warning: timestep too small; time = 3.1e-05") == ["Warning: timestep too small; time = 3.1e-05"]


def test_no_error_line_passes():
    assert log_failures("No error in circuit\nCircuit: conversion\n") == []


# TOP LEVEL OF THE DECKS

def test_first_order_decks_hold_en2_low_through_its_buffer():
    lines = decks.top_level()
    assert decks.CONTROLS[-1] == "en2" and decks.CONTROLS[2:8] == ["dv5", "dv4", "dv3", "dv2", "dv1", "dv0"]
    assert decks.CONTROLS[8:10] == ["vb1", "vb0"]
    analog = [line for line in lines if line.startswith("Xanalog ")]
    assert analog == ["Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog"]
    assert "Xbuffer_en2 en2_drive 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2" in lines
    assert [line for line in lines if line.startswith("Ven2 ")] == ["Ven2 en2_drive 0 0"]


def test_deck_that_drives_en2_gets_no_second_source():
    lines = decks.top_level(en2=None)
    assert not any(line.startswith("Ven2 ") for line in lines)
    assert "Xbuffer_en2 en2_drive 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2" in lines
    assert any(line.startswith("Ven2 ") and line.endswith("{vddd}") for line in decks.top_level(en2="{vddd}"))

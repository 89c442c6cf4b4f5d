from pathlib import Path

import pytest

from model import kit
from runners import sheets
from runners.ngspice import SimulationError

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

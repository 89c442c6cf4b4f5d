from pathlib import Path

import numpy as np
import pytest

from runners import samples
from runners.ngspice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases/samples"


# SAMPLE HEADER

def test_sample_header_switches_mismatch_on_with_the_seed(tmp_path):
    text = samples.sample_header(CASES / "header.spice", 17, tmp_path / "h.spice").read_text()
    assert ".param MC_MM_SWITCH=1\n.option seed=17\n" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text
    assert text.count(".option seed") == 1


def test_nominal_header_has_no_mismatch_and_no_seed(tmp_path):
    text = samples.sample_header(CASES / "header.spice", None, tmp_path / "h.spice").read_text()
    assert ".param MC_MM_SWITCH=0" in text and ".option seed" not in text


def test_header_without_the_switch_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(SimulationError):
        samples.sample_header(path, 3, tmp_path / "h.spice")


# DECKS

def test_ratio_deck_takes_the_cells_from_the_netlist():
    lines = samples.bench_deck(ROOT / "bench/ratio.sp", CASES / "header.spice", CASES / "cells.spice")
    assert lines[0] == "Front-end 1:8 current ratio"
    assert not any("spice/bias.spice" in line for line in lines)
    assert f".include {(CASES / 'cells.spice').resolve()}" in lines
    assert lines.index(f".include {(CASES / 'cells.spice').resolve()}") < lines.index("xbias vdd 0 en iref ibias vcm 0 vdd bias")


def test_deck_that_runs_on_every_thread_fails():
    with pytest.raises(SimulationError):
        samples.bench_deck(CASES / "threads.sp", CASES / "header.spice", CASES / "cells.spice")


def test_live_front_frees_the_emitters_in_the_same_order():
    held = samples.bench_deck(ROOT / "bench/ratio.sp", CASES / "header.spice", CASES / "cells.spice")
    live = samples.live_front(held, np.arange(-25.0, 66.0, 5.0), "live.dat")
    assert not any(line.startswith("Vheld_") for line in live)
    assert "Ven endrive 0 {vdd}" in live
    assert "dc temp -25.0 65.0 5.0" in live and "set num_threads=1" in live
    devices = [line.split()[0] for line in held if line[:1].lower() == "x"]
    assert devices == [line.split()[0] for line in live if line[:1].lower() == "x"]


def test_live_front_of_a_deck_with_nothing_held_fails():
    lines = (CASES / "unheld.sp").read_text().splitlines()
    with pytest.raises(SimulationError):
        samples.live_front(lines, np.arange(-25.0, 66.0, 5.0), "live.dat")


# FIGURES

def test_figures_read_from_a_log():
    found = samples.figures((CASES / "ratio_output.txt").read_text(), ["error_pct", "vbe_v"])
    assert found == {"error_pct": 0.437272, "vbe_v": 0.646086}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(SimulationError):
        samples.figures((CASES / "garbled_output.txt").read_text(), ["error_pct"])
    with pytest.raises(SimulationError):
        samples.figures((CASES / "ratio_output.txt").read_text(), ["dv_v"])

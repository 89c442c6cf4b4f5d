from pathlib import Path

import numpy as np
import pytest

from runners import second
from runners.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases/second"
CONTROLS = ["en", "int_rst", "dv5", "dv4", "dv3", "dv2", "dv1", "dv0", "vb1", "vb0", "en2"]


def idle_levels(start, step, start2, step2, cycles=6):
    cycle = np.arange(1, cycles + 1)
    first = start + step * cycle
    before = start + step * np.arange(cycles + 1)
    second_levels = start2 + step2 * cycle + 0.5 * np.cumsum(before)[:-1]
    return first, second_levels


def test_levels_of_a_known_idle_run():
    first, second_levels = idle_levels(2.1e-3, -0.7e-3, 1.5e-3, 0.3e-3)
    found = second.fit_levels(first, second_levels)
    assert found == pytest.approx({"start": 2.1e-3, "step": -0.7e-3, "start2": 1.5e-3, "step2": 0.3e-3}, abs=1e-12)
    # x2 drifting with x1's sum left in would read a step near half of x1's start
    assert second.fit_levels(first, second_levels - 0.5 * np.cumsum(first))["step2"] != pytest.approx(0.3e-3, abs=1e-4)


@pytest.mark.parametrize("first, second_levels", [([1.0, 2.0], [1.0, 2.0]), ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
                                                  ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_garbled_idle_levels_fail(first, second_levels):
    with pytest.raises(SimulationError):
        second.fit_levels(first, second_levels)


def test_netlist_with_integrator2_passes():
    second.check_netlist(CASES / "cells.spice", CASES / "thermo_analog.spice", CONTROLS)


@pytest.mark.parametrize("netlist, top, controls", [
    ("first_order.spice", "thermo_analog.spice", CONTROLS),
    ("cells.spice", "first_order.spice", CONTROLS),
    ("cells.spice", "thermo_analog.spice", CONTROLS[:-1]),
])
def test_missing_second_integrator_fails(netlist, top, controls):
    with pytest.raises(SimulationError):
        second.check_netlist(CASES / netlist, CASES / top, controls)


def test_idle_run_fails_before_simulating_without_integrator2(tmp_path):
    with pytest.raises(SimulationError):
        second.idle_modulator2(CASES / "absent_header.spice", CASES / "first_order.spice", tmp_path, 27.0)
    assert not list(tmp_path.iterdir())


def test_ota_deck_measures_the_follower():
    deck = second.ota_deck(CASES / "cells.spice", CASES / "cells.spice")
    assert "Xota vdda 0 en input out out ibias ota" in deck
    assert "Ibias ibias 0 2.5e-07" in deck and "set num_threads=1" in deck


def test_idle_deck_drives_en2_once(monkeypatch, tmp_path):
    from runners import decks

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddd=1.8\n.temp 27\n")
    merged = decks.top_level()
    merged = [line.replace(" comp thermo_analog", " comp en2 thermo_analog") for line in merged]
    merged += ["Xbuffer_en2 en2_drive 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2", "Ven2 en2_drive 0 0"]
    monkeypatch.setattr(decks, "CONTROLS", CONTROLS)
    monkeypatch.setattr(decks, "top_level", lambda: merged)
    deck = second.idle2_deck(header, CASES / "cells.spice", 27.0, 4).splitlines()
    sources = [line for line in deck if line.lower().startswith("ven2 ")]
    assert sources == ["Ven2 en2_drive 0 pwl(0 0 1u 0 1.005u {vddd})"]
    assert "Vdv5 dv5_drive 0 0" in deck and any("v(xanalog.out2)" in line for line in deck)
    assert "tran 10n 9.1e-05 0 20n" in deck


def test_levels_over_temperatures_for_the_fit():
    levels = {"temp": np.array([-20.0, 27.0, 60.0]), "start": np.array([2.0, 2.3, 2.5]) * 1e-3,
              "step": np.array([0.1, -0.1, -0.2]) * 1e-3, "start2": np.full(3, 0.07e-3),
              "step2": np.full(3, -0.08e-3), "source": "block runs"}
    found = second.over_temps(levels, np.array([-1.0, -1.9, -2.5]) * 1e-3)
    assert set(found) == {"temp", "start", "step", "start2", "step2", "threshold"}
    assert found["threshold"][2] == pytest.approx(-2.5e-3) and found["step"][0] == pytest.approx(0.1e-3)
    with pytest.raises(KeyError):
        second.over_temps({k: v for k, v in levels.items() if k != "step2"}, np.zeros(3))

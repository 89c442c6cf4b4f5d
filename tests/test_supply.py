import numpy as np
import pytest

import supply
from conftest import ROOT
from model import chips, subranges

CASE = ROOT / "tests/cases/supply"
DV = 0.054


@pytest.fixture
def table():
    return subranges.load()


def flat_front(vbe, temps=(0.0, 50.0)):
    temps = np.asarray(temps)
    return {"temp": temps, "dv": np.full(len(temps), DV), "vbe": np.full(len(temps), vbe)}


def idle_levels(start=0.0, step=0.0, threshold=0.0):
    temps = np.array([27.0])
    return {"temp": temps, "start": np.array([start]), "step": np.array([step])}, np.array([threshold])


def balance(density, subrange):
    return (subrange.a0 - density * (subrange.a0 - subrange.a1)) * DV / subrange.b


# MODEL COUNT

def test_count_is_128_times_the_density(table):
    idle, threshold = idle_levels()
    count = supply.fractional_count(flat_front(balance(0.5, table["M"])), table["M"], idle, threshold, 27.0)
    assert count == pytest.approx(64.0, abs=1e-9)


def test_reset_level_above_threshold_adds_counts(table):
    decision = (table["M"].a0 - table["M"].a1) * DV / 8
    front = flat_front(balance(0.5, table["M"]))
    idle, threshold = idle_levels(start=decision, threshold=0.0)
    assert supply.fractional_count(front, table["M"], idle, threshold, 27.0) == pytest.approx(65.0)
    idle, threshold = idle_levels(start=0.0, threshold=2 * decision)
    assert supply.fractional_count(front, table["M"], idle, threshold, 27.0) == pytest.approx(62.0)


def test_count_follows_the_cycle_loop(table):
    for density, start, threshold in [(0.31, 0.004, -0.003), (0.62, -0.002, 0.001), (0.77, 0.0, -0.005)]:
        subrange = table["M"]
        front = flat_front(balance(density, subrange))
        idle, limit = idle_levels(start, 1e-4, threshold)
        expected = supply.fractional_count(front, subrange, idle, limit, 27.0)
        counted = chips.counts(chips.nominal(), front, subrange, [27.0], idle, limit)[0, 0]
        assert abs(counted - expected) < 1.0


def test_count_outside_the_sweep_fails(table):
    idle, threshold = idle_levels()
    with pytest.raises(supply.SupplyError):
        supply.fractional_count(flat_front(0.5, (30.0, 60.0)), table["M"], idle, threshold, 27.0)


def test_count_away_from_the_idle_runs_fails(table):
    idle, threshold = idle_levels()
    with pytest.raises(supply.SupplyError):
        supply.fractional_count(flat_front(0.5), table["M"], idle, threshold, 30.0)


def test_garbled_front_end_fails(table):
    idle, threshold = idle_levels()
    front = flat_front(balance(0.5, table["M"]))
    front["vbe"][1] = np.nan
    with pytest.raises(supply.SupplyError):
        supply.fractional_count(front, table["M"], idle, threshold, 27.0)
    with pytest.raises(supply.SupplyError):
        supply.fractional_count(flat_front(0.5), table["M"], idle, np.array([np.nan]), 27.0)


# TRANSISTOR READING

def test_reading_is_the_last_conversion():
    runs = [{"range": "M", "count": 20}, {"range": "L", "count": 71}]
    assert supply.final_conversion(runs) == ("L", 71)


def test_run_without_conversion_fails():
    with pytest.raises(supply.SupplyError):
        supply.final_conversion([])


# SHIFT AND REPORT

def test_known_figures():
    figures = supply.load(CASE / "figures.json")
    assert set(figures) == {1.62, 1.8, 1.98}
    assert supply.shift(figures, "model_c") == pytest.approx(0.289)
    assert supply.shift(figures, "count") == 1
    lines = supply.report(figures)
    assert "model_shift_c = 0.2890" in lines
    assert "model_shift_counts = 0.7000" in lines
    assert "transistor_shift_counts = 1" in lines
    assert "transistor_shift_c = 0.4375" in lines
    assert "model_c_nominal = 26.8960" in lines


def test_shift_sign_follows_the_supplies():
    figures = supply.load(CASE / "figures.json")
    assert supply.shift(figures, "model_c", 1.62, 1.98) > 0
    assert supply.shift(figures, "model_c", 1.98, 1.62) == pytest.approx(-supply.shift(figures, "model_c"))
    falling = {volts: dict(entry, model_c=-entry["model_c"]) for volts, entry in figures.items()}
    assert supply.shift(falling, "model_c") == pytest.approx(-0.289)
    assert "model_shift_c = -0.2890" in supply.report(falling)
    assert "model_shift_c = -0.2890" in supply.report(figures, low=1.98, high=1.62)


@pytest.mark.parametrize("name", ["garbled.json", "truncated.json", "absent.json"])
def test_bad_figures_fail(name):
    with pytest.raises(supply.SupplyError):
        supply.load(CASE / name)


def test_missing_supply_fails():
    figures = supply.load(CASE / "missing_supply.json")
    with pytest.raises(supply.SupplyError):
        supply.shift(figures, "model_c")
    with pytest.raises(supply.SupplyError):
        supply.report(figures)

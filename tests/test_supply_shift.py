import pytest

import supply_shift
from conftest import ROOT
from model import subranges
from runners.ngspice import SimulationError

CASE = ROOT / "tests/cases/supply_shift"
DV = 0.054
UNIT = 0.25e-6


@pytest.fixture
def table():
    return subranges.load()


def levels_at(count, subrange, unit=UNIT):
    """Front-end levels whose charge balance gives `count` ones in 128 cycles of the sub-range."""
    density = count / 128
    vbe = (subrange.a0 - density * (subrange.a0 - subrange.a1)) * DV / subrange.b
    return {"vbe": vbe, "dv": DV, "unit": unit}


def by_hand(count, table, name="M"):
    c0, c1, c2 = table.decode[name]
    return c0 + c1 * count + c2 * count ** 2


# KNOWN ANSWER

def test_one_count_down_is_one_count_of_the_decode(table):
    levels = {1.62: levels_at(85.0, table["M"]), 1.98: levels_at(84.0, table["M"])}
    readings, signed = supply_shift.supply_shift(levels, table)
    assert readings[1.62] == {"range": "M", "reading_c": pytest.approx(by_hand(85.0, table))}
    assert signed == pytest.approx(by_hand(84.0, table) - by_hand(85.0, table), abs=1e-9)
    assert signed == pytest.approx(-0.43, abs=0.03)


def test_shift_in_quarter_counts(table):
    levels = {1.62: levels_at(83.25, table["M"]), 1.98: levels_at(83.75, table["M"])}
    _, signed = supply_shift.supply_shift(levels, table)
    assert signed == pytest.approx(by_hand(83.75, table) - by_hand(83.25, table), abs=1e-9)
    assert signed == pytest.approx(0.22, abs=0.02)


# SIGN AND MAGNITUDE

def test_judged_figure_is_the_size_in_both_orders(table):
    levels = {1.62: levels_at(84.0, table["M"]), 1.98: levels_at(84.5, table["M"])}
    rising = supply_shift.report(levels, table)
    falling = supply_shift.report(levels, table, low=1.98, high=1.62)
    size = abs(by_hand(84.5, table) - by_hand(84.0, table))
    assert f"shift_c = {size:.4f}" in rising and f"shift_c = {size:.4f}" in falling
    assert f"signed_shift_c = {size:.4f}" in rising
    assert f"signed_shift_c = {-size:.4f}" in falling


def test_unit_shift_follows_the_supplies(table):
    levels = {1.62: levels_at(84.0, table["M"], 0.25e-6), 1.98: levels_at(84.0, table["M"], 0.26e-6)}
    assert "unit_shift_pct = 4.0000" in supply_shift.report(levels, table)
    assert "unit_shift_pct = -3.8462" in supply_shift.report(levels, table, low=1.98, high=1.62)


# LOG

def test_levels_from_the_run_log(table):
    levels = supply_shift.levels_from_log((CASE / "run.txt").read_text())
    assert levels[1.62] == {"vbe": pytest.approx(0.64321064756), "dv": pytest.approx(0.05444134173),
                            "unit": pytest.approx(2.4937390013e-07)}
    assert levels[1.98]["vbe"] == pytest.approx(0.6434010849)
    counts = {supply: 128 * (21 * entry["dv"] + 8 * entry["dv"] - 2 * entry["vbe"]) / (8 * entry["dv"])
              for supply, entry in levels.items()}
    signed = by_hand(counts[1.98], table) - by_hand(counts[1.62], table)
    assert -0.06 < signed < -0.03
    lines = supply_shift.report(levels, table)
    assert f"signed_shift_c = {signed:.4f}" in lines
    assert f"shift_c = {-signed:.4f}" in lines


def test_deck_runs_both_supplies():
    text = supply_shift.deck(CASE / "header.spice", CASE / "cells.spice")
    assert text.index("alter vdda dc=1.62") < text.index("print vbe_0") < text.index("alter vdda dc=1.98")
    assert "print unit_1" in text and "set num_threads=1" in text
    assert "Viref iref bias_iref 0" in text and "let unit_0 = i(viref) / 2" in text


@pytest.mark.parametrize("name", ["missing_level.txt", "garbled.txt"])
def test_bad_log_fails(name):
    with pytest.raises(SimulationError):
        supply_shift.levels_from_log((CASE / name).read_text())


# BAD LEVELS

def test_missing_supply_fails(table):
    with pytest.raises(supply_shift.SupplyError):
        supply_shift.supply_shift({1.62: levels_at(84.0, table["M"])}, table)


@pytest.mark.parametrize("change", [{"vbe": float("nan")}, {"dv": "0.054"}, {"unit": None}, {"dv": -0.054},
                                    {"unit": 2e-9}])
def test_bad_levels_fail(table, change):
    levels = {1.62: levels_at(84.0, table["M"]), 1.98: dict(levels_at(84.0, table["M"]), **change)}
    with pytest.raises(supply_shift.SupplyError):
        supply_shift.supply_shift(levels, table)

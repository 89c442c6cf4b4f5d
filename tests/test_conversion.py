import numpy as np
import pytest

import conversion
from conversion import READING_BITS, reading_at_valid

VDD = 1.8


def bit_waves(code_before, code_after, switch, rise, points=12):
    """VALID rising at sample `rise`, with READING's twelve bits showing one code before sample
    `switch` and another from there on."""
    time = np.arange(points) * 1e-6
    waves = {"time": time, "valid": np.where(np.arange(points) >= rise, VDD, 0.0)}
    for position, name in enumerate(READING_BITS):
        weight = 1 << (11 - position)
        before = VDD if (code_before & 0xFFF) & weight else 0.0
        after = VDD if (code_after & 0xFFF) & weight else 0.0
        waves[name] = np.where(np.arange(points) >= switch, after, before)
    return waves


def test_positive_and_negative_codes():
    # 966 reversed bit by bit is 1596, and -319 read as unsigned is 3777
    assert reading_at_valid(bit_waves(0, 966, 4, 6), VDD) == 966
    assert reading_at_valid(bit_waves(0, -319, 4, 6), VDD) == -319
    assert reading_at_valid(bit_waves(0, -2048, 4, 6), VDD) == -2048
    assert reading_at_valid(bit_waves(0, 2047, 4, 6), VDD) == 2047


def test_code_is_taken_where_valid_rises():
    assert reading_at_valid(bit_waves(433, -319, 9, 6), VDD) == 433
    assert reading_at_valid(bit_waves(433, -319, 3, 6), VDD) == -319


def test_missing_or_garbled_bits_fail():
    waves = bit_waves(0, 966, 4, 6)
    without = dict(waves)
    del without[READING_BITS[5]]
    with pytest.raises(ValueError):
        reading_at_valid(without, VDD)
    nan = dict(waves)
    nan[READING_BITS[0]] = waves[READING_BITS[0]].copy()
    nan[READING_BITS[0]][2] = np.nan
    with pytest.raises(ValueError):
        reading_at_valid(nan, VDD)
    short = dict(waves)
    short["valid"] = waves["valid"][:-2]
    with pytest.raises(ValueError):
        reading_at_valid(short, VDD)


def test_no_valid_or_a_bit_between_the_rails_fails():
    waves = bit_waves(0, 966, 4, 20)
    with pytest.raises(ValueError):
        reading_at_valid(waves, VDD)
    moving = bit_waves(0, 966, 4, 6)
    moving[READING_BITS[3]] = moving[READING_BITS[3]].copy()
    moving[READING_BITS[3]][6] = VDD / 2
    with pytest.raises(ValueError):
        reading_at_valid(moving, VDD)


# DECISION WINDOWS
def breakpoint_points(lines):
    text = " ".join(line.lstrip("+ ") for line in lines if not line.startswith("Rbreak"))
    values = text.split("pwl(", 1)[1].rsplit(")", 1)[0].split()
    return np.array(values[0::2], float), np.array(values[1::2], float)


def test_decision_times_cover_each_strobe():
    # CLK falls at 10, 20 and 30 us with the bench's 5 us delay
    times = conversion.decision_times(35e-6).reshape(3, -1)
    assert times.shape[1] == 33
    assert times[:, 0] == pytest.approx([10e-6, 20e-6, 30e-6], abs=1e-15)
    assert times[:, -1] - times[:, 0] == pytest.approx([160e-9] * 3, abs=1e-15)
    assert np.diff(times, axis=1) == pytest.approx(np.full((3, 32), 5e-9), abs=1e-15)


def test_decision_times_follow_the_clock_delay():
    assert conversion.decision_times(35e-6, clock_delay=2e-6)[0] == pytest.approx(7e-6, abs=1e-15)


def test_decision_times_need_a_clock_fall():
    with pytest.raises(ValueError):
        conversion.decision_times(9e-6)


def test_breakpoint_source_holds_a_corner_at_every_time():
    lines = conversion.decision_breakpoints(25e-6)
    assert lines[0].startswith("Vbreak break 0 pwl(")
    times, values = breakpoint_points(lines)
    assert times[1:] == pytest.approx(conversion.decision_times(25e-6), abs=1e-15)
    assert np.all(np.diff(times) > 0)
    assert np.all(np.abs(np.diff(values)) == 1)


def test_only_second_order_decks_get_breakpoints(monkeypatch):
    monkeypatch.setattr(conversion.decks, "preamble", lambda *arguments: [])
    deck = {mode: conversion.transistor_deck("header", "netlist", 27.0, "controller.vvp", 1.8, ["v(clk)"],
                                             35e-6, True, mode) for mode in ("first", "fast")}
    assert "Vbreak" not in deck["first"]
    assert deck["fast"].count("Vbreak break 0 pwl(") == 1
    # apart from the mode pins, the fast deck is the first-order one with the source added
    rest = {mode: [line for line in text.replace("\n".join(conversion.decision_breakpoints(35e-6)) + "\n", "")
                   .splitlines() if not line.startswith("Vmode")] for mode, text in deck.items()}
    assert rest["fast"] == rest["first"]


def test_count_is_read_unsigned_at_valid_and_fails_without_its_bits():
    time = np.arange(8) * 1e-6
    waves = {"time": time, "valid": np.where(np.arange(8) >= 5, VDD, 0.0)}
    # 5605 = 0b01010111100101 on COUNT[13:0]; 8256 sets bit 13 and bit 6
    for value in (5605, 8256):
        for position, name in enumerate(conversion.COUNT_BITS):
            waves[name] = np.full(8, VDD if value & (1 << (13 - position)) else 0.0)
        assert conversion.count_at_valid(waves, VDD) == value
    del waves[conversion.COUNT_BITS[0]]
    with pytest.raises(ValueError):
        conversion.count_at_valid(waves, VDD)


def test_corner_lists_split_at_commas():
    listed = conversion.corner_lists(fast="tt", overload="ss_cold,ff_hot")
    assert listed == {"fast": ["tt"], "overload": ["ss_cold", "ff_hot"]}
    assert conversion.corner_lists(overload="") == {"overload": []}


def test_an_unknown_corner_in_a_list_fails():
    with pytest.raises(SystemExit, match="nocorner"):
        conversion.corner_lists(overload="tt,nocorner")


def test_long_runs_come_before_the_short_ones(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(conversion, "transistor_deck", lambda *a, **k: "* deck")
    monkeypatch.setattr(conversion, "run", lambda deck, workdir, name, group, priority: asked.append(priority))
    monkeypatch.setattr(conversion, "read_columns", lambda path, names: {"x": np.zeros(2)})
    for mode in ("first", "fine", "fast"):
        conversion.simulate("h", "n", tmp_path, 27.0, "v", 1.8, [], 1e-3, True, mode)
    assert asked == [2, 2, 1]


def ends(count=0, out=612.0, vg=-3.5, repeat="L", decisions="00000001", levels=(0.02, 30.0, 12.0)):
    return {"count": count, "out_end_mv": out, "vg_end_mv": vg, "repeat": repeat, "decisions": decisions,
            "levels_mv": list(levels)}


def test_short_overload_against_the_full_one_in_both_orders():
    full, short = ends(), ends(out=611.2, vg=-3.0, levels=(0.03, 30.5, 11.0))
    for first, second in ((full, short), (short, full)):
        differences, differing = conversion.compare_overloads(first, second)
        assert differences == pytest.approx({"out_end_mv": 0.8, "vg_end_mv": 0.5, "levels_mv": 1.0})
        assert differing == []


@pytest.mark.parametrize("changed", [{"count": 2}, {"repeat": "H"}, {"decisions": "00000011"}])
def test_a_short_overload_that_ends_otherwise_differs(changed):
    _, differing = conversion.compare_overloads(ends(), ends(**changed))
    assert differing == list(changed)


def test_a_short_overload_with_missing_levels_fails():
    with pytest.raises(KeyError):
        conversion.compare_overloads(ends(), {key: value for key, value in ends().items() if key != "vg_end_mv"})
    for levels in [(), (0.02, 30.0)]:
        with pytest.raises(ValueError):
            conversion.compare_overloads(ends(), ends(levels=levels))

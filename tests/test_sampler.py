import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

from model import sampler, subranges
from model.chips import groups

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import sampler as bench   # noqa: E402

UNIT = 26.6e-15
COUNTS = dict(zip(sampler.NAMES, (16, 8, 8, 4, 2, 1, 2, 1)))


@pytest.fixture
def table():
    return subranges.load()


@pytest.fixture
def nominal():
    return {name: count * UNIT for name, count in COUNTS.items()}


# MODEL
def expected_move(table, name, change, temps):
    """First-order move of the trimmed reading in each sub-range, from the decode's slope alone."""
    def error(subrange, temp):
        c0, c1, c2 = table.decode[subrange.name]
        count = (-c1 + np.sqrt(c1 * c1 - 4 * c2 * (c0 - temp))) / (2 * c2)
        r = sampler.ratio(table, np.atleast_1d(temp))
        a0 = sum(u for u, on in zip((16, 8, 8, 4, 2, 1), groups(subrange.a0)) if on)
        a1 = sum(u for u, on in zip((16, 8, 8, 4, 2, 1), groups(subrange.a1)) if on)
        bits = {"VB1": bool(subrange.b & 2), "VB0": bool(subrange.b & 1)}
        if not bits.get(name, False):
            return np.zeros_like(r)
        density = -change * COUNTS[name] * r / (a0 - a1)
        return (c1 + 2 * c2 * count) * 128 * density

    trim = next(r for r in table.ranges if r.core[0] <= 27 <= r.core[1])
    offset = error(trim, 27.0)[0]
    moves = {}
    for subrange in table.ranges:
        inside = temps[(temps >= max(subrange.guarded[0], -20)) & (temps <= min(subrange.guarded[1], 60))]
        values = np.array([error(subrange, t)[0] for t in inside]) - offset
        moves[subrange.name] = float(values[np.argmax(np.abs(values))])
    return moves


@pytest.mark.parametrize("change", [1e-3, -1e-3])
def test_vb1_change_moves_the_reading_as_expected(table, nominal, change):
    caps = dict(nominal)
    caps["VB1"] *= 1 + change
    worst, per_range = sampler.shift(caps, 0.0, nominal, 0.0, table)
    expected = expected_move(table, "VB1", change, np.arange(-20.0, 60.25, 0.5))
    for name in ("L", "M", "H"):
        assert per_range[name] == pytest.approx(expected[name], rel=0.05, abs=5e-4)
    assert worst == pytest.approx(max(abs(v) for v in expected.values()), rel=0.05)
    assert np.sign(per_range["H"]) == np.sign(expected["H"]) != 0


def test_both_signs_move_the_reading_apart(table, nominal):
    up, down = dict(nominal), dict(nominal)
    up["DV5"] *= 1.001
    down["DV5"] *= 0.999
    _, rising = sampler.shift(up, 0.0, nominal, 0.0, table)
    _, falling = sampler.shift(down, 0.0, nominal, 0.0, table)
    assert rising["L"] == pytest.approx(-falling["L"], rel=0.02)
    assert abs(rising["L"]) > 0.02


def test_same_capacitances_do_not_move(table, nominal):
    worst, _ = sampler.shift(nominal, 0.0, nominal, 0.0, table)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_common_scale_does_not_move(table, nominal):
    scaled = {name: 1.05 * value for name, value in nominal.items()}
    worst, _ = sampler.shift(scaled, 0.0, nominal, 0.0, table)
    assert worst < 1e-6


def test_dv0_weighs_less_than_dv5(table, nominal):
    moved = {}
    for name in ("DV0", "DV5"):
        caps = dict(nominal)
        caps[name] *= 1.001
        moved[name] = sampler.shift(caps, 0.0, nominal, 0.0, table)[0]
    assert moved["DV5"] > 4 * moved["DV0"] > 0


def test_group_of_no_subrange_does_not_move(table, nominal):
    used = {name for subrange in table.ranges for name, on in (("VB1", subrange.b & 2), ("VB0", subrange.b & 1)) if on}
    assert used == {"VB1"}
    for name in {"VB1", "VB0"} - used:
        caps = dict(nominal)
        caps[name] *= 1.01
        assert sampler.shift(caps, 0.0, nominal, 0.0, table)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("missing", ["VB1", "DV5"])
def test_a_missing_group_fails(table, nominal, missing):
    caps = dict(nominal)
    del caps[missing]
    with pytest.raises(ValueError, match=missing):
        sampler.shift(caps, 0.0, nominal, 0.0, table)
    with pytest.raises(ValueError, match=missing):
        sampler.shift(nominal, 0.0, caps, 0.0, table)


def test_a_negative_capacitance_fails(table, nominal):
    caps = dict(nominal)
    caps["DV2"] = -caps["DV2"]
    with pytest.raises(ValueError):
        sampler.shift(caps, 0.0, nominal, 0.0, table)


def test_a_table_out_of_step_with_its_decode_fails(table):
    changed = dataclasses.replace(table, ranges=tuple(
        dataclasses.replace(r, a0=r.a0 + 2) if r.name == "H" else r for r in table.ranges))
    with pytest.raises(ValueError, match="disagrees"):
        sampler.ratio(changed, np.arange(-20.0, 61.0))


def test_injection_moves_the_count_by_its_share_of_the_step(table, nominal):
    subrange = table["M"]
    plain = sampler.mean_counts(nominal, 0.0, subrange, np.array([27.0]), table)[0]
    dv = float(sampler.delta_vbe(27.0))
    injected = sampler.mean_counts(nominal, 0.1 * 8 * UNIT * dv, subrange, np.array([27.0]), table)[0]
    assert injected - plain == pytest.approx(0.1 * 128, rel=1e-6)


# BENCH MEASUREMENT
def test_charge_reads_the_output_move():
    time = np.linspace(0, 10e-6, 1001)
    out = np.where(time < 4e-6, 0.0, 2e-3)                     # a 2 mV step at 4 us
    assert bench.charge(time, out, 1e-6, 8e-6, feedback=1e-12) == pytest.approx(2e-15)
    assert bench.charge(time, out, 5e-6, 8e-6, feedback=1e-12) == pytest.approx(0.0)
    assert bench.charge(time, -out, 1e-6, 8e-6, feedback=1e-12) == pytest.approx(-2e-15)


def test_charge_interpolates_within_a_ramp():
    time = np.array([0.0, 1e-6, 2e-6])
    out = np.array([0.0, 1e-3, 3e-3])
    assert bench.charge(time, out, 0.5e-6, 1.5e-6, feedback=2e-12) == pytest.approx(2e-12 * (2e-3 - 0.5e-3))


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (2e-6, 11e-6), (5e-6, 5e-6)])
def test_charge_outside_the_run_fails(start, stop):
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        bench.charge(time, np.zeros(11), start, stop)


def test_garbled_output_fails():
    time = np.linspace(0, 10e-6, 11)
    out = np.zeros(11)
    out[4] = np.nan
    with pytest.raises(ValueError):
        bench.charge(time, out, 1e-6, 8e-6)
    with pytest.raises(ValueError):
        bench.charge(time[::-1], np.zeros(11), 1e-6, 8e-6)


def test_capacitances_from_known_charges():
    veh, vel, vbe = 0.66, 0.60, 0.64
    injection = 0.3e-15
    charges = {name: injection + (count * UNIT * (veh - vel) if name.startswith("DV") else -count * UNIT * vbe)
               for name, count in COUNTS.items()}
    caps, found = bench.capacitances(charges, [injection, injection], veh, vel, vbe)
    assert found == pytest.approx(injection)
    for name, count in COUNTS.items():
        assert caps[name] == pytest.approx(count * UNIT, rel=1e-9)


def test_capacitances_with_a_swapped_step_fail():
    charges = {name: 1e-15 for name in sampler.NAMES}
    with pytest.raises(ValueError):
        bench.capacitances(charges, [0.0], 0.60, 0.66, 0.64)


def test_capacitances_with_a_missing_group_fail():
    charges = {name: 1e-15 for name in sampler.NAMES if name != "VB0"}
    with pytest.raises(ValueError, match="VB0"):
        bench.capacitances(charges, [0.0], 0.66, 0.60, 0.64)


def test_a_group_whose_charge_has_the_wrong_sign_fails():
    veh, vel, vbe = 0.66, 0.60, 0.64
    charges = {name: count * UNIT * (veh - vel) for name, count in COUNTS.items()}   # VB groups too
    with pytest.raises(ValueError):
        bench.capacitances(charges, [0.0], veh, vel, vbe)


def test_each_group_is_measured_in_a_cycle_of_its_own():
    cycles = [bench.measured_cycle(index) for index in range(len(bench.ORDER))]
    assert len(set(cycles)) == len(cycles)
    assert not set(cycles) & set(bench.REFERENCES)
    assert max(cycles) < bench.CYCLES and min(bench.REFERENCES) > 0
    start, stop = bench.window(3)
    assert start < bench.clock_rise(3) + bench.P1_FALL < bench.clock_rise(3) + bench.P2_RISE < stop
    assert stop < bench.clock_rise(3) + bench.P2_FALL

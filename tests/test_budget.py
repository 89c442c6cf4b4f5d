import dataclasses

import numpy as np
import pytest

from model import budget, chips, decode, second, subranges
from test_second import mode_table, synthetic_front

TEMPS = np.arange(-20.0, 60.01, 2.0)


@pytest.fixture(scope="module")
def setup():
    front = synthetic_front()
    fronts = {name: front for name in subranges.NAMES}
    plain = subranges.load(thresholds=None)
    first = subranges.Table(plain.window_low, plain.window_high, plain.ranges,
                            {r.name: tuple(decode.fit(front, r)) for r in plain.ranges})
    tables = {"first": first, "fast": mode_table("fast", front), "fine": mode_table("fine", front)}
    zero = np.zeros(3)
    levels = {"temp": np.array([-20.0, 27.0, 60.0]), "start": zero, "step": zero, "start2": zero, "step2": zero}
    return fronts, tables, levels, zero


def joined(parts):
    return dataclasses.replace(parts[0], **{f.name: np.concatenate([getattr(p, f.name) for p in parts])
                                            for f in dataclasses.fields(parts[0])})


def run(population, second_drawn, setup, spread=None):
    fronts, tables, levels, threshold = setup
    return budget.table(population, second_drawn, fronts, spread or fronts, tables, levels, levels, threshold, TEMPS)


def test_only_keeps_the_named_draws():
    population = chips.draw(5, 1, np.diag([1e-4, 1e-6, 1e-3, 1e-6]) ** 2, 1e-4, 5e-3)
    kept = budget.only(population, ("drift",))
    assert np.all(kept.drift == population.drift)
    assert np.all(kept.vbe_offset == 0) and np.all(kept.threshold == 0) and np.all(kept.cint == 8)
    drawn = second.draw(5, 2, 3e-3)
    kept = budget.only(drawn, ("first_offset",))
    assert np.all(kept.first_offset == drawn.first_offset) and np.all(kept.second_offset == 0)
    with pytest.raises(ValueError):
        budget.only(population, ("feed",))


def test_each_row_sees_its_own_mechanism_alone(setup):
    # one chip carries a threshold 40 mV high and the other a drift of 1 mV a cycle
    population = chips.nominal(2)
    population = dataclasses.replace(population, threshold=np.array([40e-3, 0.0]), drift=np.array([0.0, 1e-3]))
    found = run(population, second.nominal(2), setup)
    quiet = found["quantization"]
    for name in ("VBE spread", "delta-VBE ratio", "capacitors", "process spread"):
        assert found[name] == quiet
    assert found["ota offsets"]["first"] is None
    assert found["ota offsets"]["fast"] == quiet["fast"]
    # a drift not trimmed away in L and H, where the decode's slope differs from M's
    assert found["integrator drift"]["first"] > quiet["first"] + 0.1
    assert found["comparator threshold"]["fine"] > quiet["fine"]
    assert found["all"]["first"] >= found["integrator drift"]["first"] - 1e-9


def test_worst_is_the_same_in_either_order(setup):
    good = chips.nominal()
    bad = dataclasses.replace(chips.nominal(), drift=np.array([0.2e-3]))
    one = run(joined([good, bad]), second.nominal(2), setup)
    other = run(joined([bad, good]), second.nominal(2), setup)
    assert one["integrator drift"] == other["integrator drift"]
    alone = run(bad, second.nominal(1), setup)
    assert one["integrator drift"]["first"] == pytest.approx(alone["integrator drift"]["first"])


def test_noise_row_draws_noise(setup):
    found = run(chips.nominal(30), second.nominal(30), setup)
    assert found["kT/C noise"]["fast"] > found["quantization"]["fast"]


def test_draws_must_match(setup):
    with pytest.raises(ValueError):
        run(chips.nominal(3), second.nominal(2), setup)

import dataclasses

import numpy as np
import pytest

from model import chips, decode, kit, subranges


def synthetic_front():
    temps = np.arange(-25.0, 66.0, 1.0)
    kelvin = temps + 273.15
    dv = 8.617e-5 * kelvin * np.log(8)
    vbe = 1.22 - 1.93e-3 * kelvin - 2e-7 * (temps - 27) ** 2
    return {"temp": temps, "dv": dv, "vbe": vbe}


@pytest.fixture
def setup():
    plain = subranges.load(thresholds=None)
    front = synthetic_front()
    fits = {r.name: tuple(decode.fit(front, r)) for r in plain.ranges}
    table = subranges.Table(plain.window_low, plain.window_high, plain.ranges, fits)
    fronts = {r.name: front for r in table.ranges}
    idle = {"temp": np.array([-20.0, 27.0, 60.0]), "start": np.zeros(3), "step": np.zeros(3)}
    return table, fronts, idle, np.zeros(3)


def test_groups_make_the_unit_counts():
    sizes = np.array(chips.GROUP_UNITS)
    for units in (21, 25, 27, 29, 35, 37, 39, 0):
        assert sizes @ chips.groups(units) == units


def test_nominal_chip_counts_match_the_plain_loop(setup):
    table, fronts, idle, threshold = setup
    subrange = table["M"]
    found = chips.counts(chips.nominal(), fronts["M"], subrange, [10.0, 20.0, 30.0], idle, threshold)[0]
    expected = decode.mean_count(fronts["M"], subrange)
    for temp, count in zip([10.0, 20.0, 30.0], found):
        assert abs(count - np.interp(temp, fronts["M"]["temp"], expected)) <= 1


def test_nominal_error_is_quantization_only(setup):
    table, fronts, idle, threshold = setup
    worst, per_range = chips.error_after_trim(chips.nominal(), fronts, table, idle, threshold,
                                              np.arange(-20.0, 60.01, 0.5))
    # one count is about 0.4 C here
    assert worst[0] < 0.6
    assert set(per_range) == {"L", "M", "H"}


COVARIANCE = np.diag([100e-6, 0.5e-6, 1.6e-3, 1e-6]) ** 2


def test_draws_follow_the_covariance_and_sigmas():
    covariance = COVARIANCE.copy()
    covariance[0, 2] = covariance[2, 0] = -0.5 * 100e-6 * 1.6e-3
    population = chips.draw(20000, 5, covariance, drift_sigma=0.3e-3, threshold_sigma=12e-3)
    assert np.std(population.dv_offset) == pytest.approx(100e-6, rel=0.03)
    assert np.std(population.vbe_offset) == pytest.approx(1.6e-3, rel=0.03)
    assert np.std(population.vbe_slope) == pytest.approx(1e-6, rel=0.03)
    assert np.corrcoef(population.dv_offset, population.vbe_offset)[0, 1] == pytest.approx(-0.5, abs=0.03)
    assert np.std(population.drift) == pytest.approx(0.3e-3, rel=0.03)
    assert np.std(population.threshold) == pytest.approx(12e-3, rel=0.03)
    assert np.std(population.cint) == pytest.approx(kit.mim_sigma(3.5, 3.5) * np.sqrt(8), rel=0.05)


@pytest.mark.parametrize("covariance, drift", [(np.eye(3), 0.0), (np.diag([1.0, 1.0, -1.0, 1.0]), 0.0),
                                               (np.full((4, 4), np.nan), 0.0), (COVARIANCE, -1e-3)])
def test_garbled_spread_fails(covariance, drift):
    with pytest.raises(ValueError):
        chips.draw(10, 1, covariance, drift_sigma=drift)


def test_chip_offsets_move_the_counts_the_right_way(setup):
    table, fronts, idle, threshold = setup
    subrange = table["M"]
    plain = chips.counts(chips.nominal(), fronts["M"], subrange, [20.0], idle, threshold)[0, 0]
    # VBE one unit step higher takes b/(a0 - a1) of a count per cycle away
    vbe_step = (subrange.a0 - subrange.a1) * 0.054 / subrange.b / 128 * 10
    higher = dataclasses.replace(chips.nominal(), vbe_offset=np.array([vbe_step]))
    lower = dataclasses.replace(chips.nominal(), vbe_offset=np.array([-vbe_step]))
    moved = [chips.counts(chip, fronts["M"], subrange, [20.0], idle, threshold)[0, 0] for chip in (higher, lower)]
    assert moved[0] - plain == pytest.approx(-10, abs=1.5)
    assert moved[1] - plain == pytest.approx(10, abs=1.5)
    # a drift of a tenth of the full-scale step a cycle adds about 12.8 counts
    drift = dataclasses.replace(chips.nominal(), drift=np.array([0.1 * (subrange.a0 - subrange.a1) * 0.054 / 8]))
    assert chips.counts(drift, fronts["M"], subrange, [20.0], idle, threshold)[0, 0] - plain == pytest.approx(12.8, abs=1.5)


def test_front_rows_must_match_the_chips(setup):
    table, fronts, idle, threshold = setup
    front = dict(fronts["M"], dv=np.tile(fronts["M"]["dv"], (3, 1)), vbe=np.tile(fronts["M"]["vbe"], (3, 1)))
    with pytest.raises(ValueError):
        chips.counts(chips.nominal(2), front, table["M"], [20.0], idle, threshold)
    found = chips.counts(chips.nominal(3), front, table["M"], [20.0], idle, threshold)
    assert np.all(found == chips.counts(chips.nominal(), fronts["M"], table["M"], [20.0], idle, threshold)[0, 0])


def test_worst_chip_is_found_in_either_order(setup):
    table, fronts, idle, threshold = setup
    good = chips.nominal()
    # the second group of 8 units serves L and H but not M, where the trim is taken
    caps = chips.nominal().group_caps.copy()
    caps[0, 2] *= 1.05
    bad = dataclasses.replace(chips.nominal(), group_caps=caps)
    pair = [dataclasses.replace(good, **{f.name: np.concatenate([getattr(a, f.name), getattr(b, f.name)])
                                         for f in dataclasses.fields(good)}) for a, b in ((good, bad), (bad, good))]
    temps = np.arange(-20.0, 60.01, 2.0)
    first, _ = chips.error_after_trim(pair[0], fronts, table, idle, threshold, temps, noise_seed=None)
    second, _ = chips.error_after_trim(pair[1], fronts, table, idle, threshold, temps, noise_seed=None)
    assert first[1] > first[0] + 0.3
    assert second[0] == pytest.approx(first[1]) and second[1] == pytest.approx(first[0])


def test_missing_kit_parameter_fails(tmp_path):
    broken = tmp_path / "models_global.spice"
    broken.write_text("* nothing here\n")
    with pytest.raises(KeyError):
        kit.parameter("sw_mm_cmim", broken)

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


def test_mismatch_spread_follows_the_kit(setup):
    population = chips.draw(4000, 5, mirror_gm_over_id=5.0)
    unit = 5.0 * kit.pfet_vth_sigma(1.5, 40.0)
    expected = np.sqrt(unit ** 2 * (1 + 1 / 8) + kit.pnp_is_sigma() ** 2 / 2)
    assert np.std(population.dv_gain) == pytest.approx(expected, rel=0.1)
    assert np.std(population.cint) == pytest.approx(kit.mim_sigma(3.5, 3.5) * np.sqrt(8), rel=0.1)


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

import dataclasses

import numpy as np
import pytest

from model import chips, decode, kit, loop2, second, subranges

READ_TEMPS = np.arange(-20.0, 60.01, 1.0)


def synthetic_front():
    temps = np.arange(-25.0, 66.0, 1.0)
    kelvin = temps + 273.15
    dv = 8.617e-5 * kelvin * np.log(8)
    vbe = 1.22 - 1.93e-3 * kelvin - 2e-7 * (temps - 27) ** 2
    return {"temp": temps, "dv": dv, "vbe": vbe}


def mode_table(mode, front, levels_at=None):
    plain = subranges.load(thresholds=None)
    result = decode.thresholds_r(plain, {r.name: front for r in plain.ranges}, loop2.CYCLES[mode], levels_at)
    ranges = tuple(dataclasses.replace(r, core_low=result[r.name]["core_low"], core_high=result[r.name]["core_high"])
                   for r in plain.ranges)
    return subranges.Table(result["window_low"], result["window_high"], ranges,
                           {n: tuple(result[n]["decode"]) for n in subranges.NAMES},
                           {n: tuple(result[n]["decode_fixed"]) for n in subranges.NAMES})


@pytest.fixture
def setup():
    front = synthetic_front()
    fronts = {name: front for name in subranges.NAMES}
    zero = np.zeros(3)
    levels = {"temp": np.array([-20.0, 27.0, 60.0]), "start": zero, "step": zero, "start2": zero, "step2": zero}
    return fronts, levels, zero


def constant_front(density, subrange, dv=0.054):
    vbe = (subrange.a0 * dv - density * (subrange.a0 - subrange.a1) * dv) / subrange.b
    return {"temp": np.array([0.0, 100.0]), "dv": np.full(2, dv), "vbe": np.full(2, vbe)}


@pytest.mark.parametrize("mode", ["fast", "fine"])
def test_nominal_chip_follows_the_plain_loop(mode, setup):
    _, levels, threshold = setup
    subrange = subranges.load(thresholds=None)["M"]
    for density in (0.2, 0.45, 0.8):
        front = constant_front(density, subrange)
        found = second.residues(chips.nominal(), second.nominal(), front, subrange, [27.0], levels, threshold,
                                loop2.CYCLES[mode])[0, 0]
        plain = loop2.convert(0.054, front["vbe"][0], subrange.a0, subrange.a1, subrange.b, 1 / 8, loop2.CYCLES[mode])
        assert found == plain


@pytest.mark.parametrize("mode", ["fast", "fine"])
def test_ota_offsets_move_r_the_right_way(mode, setup):
    _, levels, threshold = setup
    subrange = subranges.load(thresholds=None)["M"]
    cycles = loop2.CYCLES[mode]
    densities = np.linspace(0.25, 0.75, 41)
    feedback = 0.054
    vos = 0.2 * feedback

    def mean_shift(**offsets):
        moved = []
        for density in densities:
            front = constant_front(density, subrange)
            plain, shifted = (second.residues(chips.nominal(), second.nominal(1, **extra), front, subrange, [27.0],
                                              levels, threshold, cycles)[0, 0] for extra in ({}, offsets))
            moved.append(shifted - plain)
        return np.mean(moved)

    # the second offset rides on every packet of C21, (N + 2) vos / F, and on OUT2, where x2 starts
    # 2 vos / F higher and is held 4 vos / F higher
    assert mean_shift(second_offset=vos) == pytest.approx(cycles * 0.2, abs=0.4)
    assert mean_shift(second_offset=-vos) == pytest.approx(-cycles * 0.2, abs=0.4)
    # the first offset moves only what the comparator sees: x2 settles 2 vos lower
    assert mean_shift(first_offset=vos) == pytest.approx(4 * 0.2, abs=0.3)


def test_draws_follow_their_sigmas():
    drawn = second.draw(20000, 3, 2e-3, 0.3e-3)
    assert np.std(drawn.drift2) == pytest.approx(0.3e-3, rel=0.03)
    assert np.std(drawn.first_offset) == pytest.approx(2e-3, rel=0.03)
    assert np.std(drawn.second_offset) == pytest.approx(2e-3, rel=0.03)
    assert abs(np.corrcoef(drawn.first_offset, drawn.second_offset)[0, 1]) < 0.03
    ratio_sigma = kit.mim_sigma(3.5, 3.5) * np.sqrt(1 / 4 + 1 / 8) * 0.5
    assert np.mean(drawn.feed) == pytest.approx(0.5, abs=1e-4)
    assert np.std(drawn.feed) == pytest.approx(ratio_sigma, rel=0.05)


@pytest.mark.parametrize("sigma, drift", [(-1e-3, 0.0), (np.nan, 0.0), (1e-3, -1e-4)])
def test_bad_sigmas_fail(sigma, drift):
    with pytest.raises(ValueError):
        second.draw(10, 1, sigma, drift)


@pytest.mark.parametrize("mode", [0, 3, "slow"])
def test_first_order_modes_are_refused(mode):
    with pytest.raises(ValueError):
        second.mode_name(mode)


def test_draws_must_match_the_chips(setup):
    fronts, levels, threshold = setup
    with pytest.raises(ValueError):
        second.residues(chips.nominal(3), second.nominal(2), fronts["M"], subranges.load(thresholds=None)["M"],
                        [20.0], levels, threshold, 32)


@pytest.mark.parametrize("mode, bound", [("fast", 0.4), ("fine", 0.15)])
def test_nominal_error_is_quantization_only(mode, bound, setup):
    fronts, levels, threshold = setup
    table = mode_table(mode, fronts["M"])
    worst, per_range, trim = second.error_after_trim(chips.nominal(), second.nominal(), fronts, table, levels,
                                                     threshold, READ_TEMPS, mode, noise_seed=None)
    assert worst[0] < bound and set(per_range) == {"L", "M", "H"} and abs(trim[0]) <= 2


def test_trim_word_of_a_known_reading(setup):
    fronts, levels, threshold = setup
    table = mode_table("fine", fronts["M"])
    subrange = table["M"]
    value = second.residues(chips.nominal(), second.nominal(), fronts["M"], subrange, [27.0], levels, threshold,
                            128)[0, 0]
    reading = decode.reading_code_r(value, table.fixed["M"])
    trim = second.trim_word(chips.nominal(), second.nominal(), fronts, table, levels, threshold, 128, 1,
                            noise_seed=None)
    assert trim[0] == 27 * 16 - reading
    # eight quiet readings are eight equal readings
    assert second.trim_word(chips.nominal(), second.nominal(), fronts, table, levels, threshold, 128, 8,
                            noise_seed=None)[0] == trim[0]


def test_worst_chip_is_found_in_either_order(setup):
    fronts, levels, threshold = setup
    table = mode_table("fast", fronts["M"])
    good = chips.nominal()
    caps = good.group_caps.copy()
    caps[0, 2] *= 1.05              # the second group of 8 serves L and H, not M where the trim is taken
    bad = dataclasses.replace(good, group_caps=caps)
    pair = [dataclasses.replace(good, **{f.name: np.concatenate([getattr(a, f.name), getattr(b, f.name)])
                                         for f in dataclasses.fields(good)}) for a, b in ((good, bad), (bad, good))]
    first, _, _ = second.error_after_trim(pair[0], second.nominal(2), fronts, table, levels, threshold, READ_TEMPS,
                                          "fast", noise_seed=None)
    again, _, _ = second.error_after_trim(pair[1], second.nominal(2), fronts, table, levels, threshold, READ_TEMPS,
                                          "fast", noise_seed=None)
    assert first[1] > first[0] + 0.3
    assert again[0] == pytest.approx(first[1]) and again[1] == pytest.approx(first[0])


def test_fast_noise_is_near_its_estimate(setup):
    fronts, levels, threshold = setup
    table = mode_table("fast", fronts["M"])
    noise_r, noise_c = second.noise(fronts["M"], table["M"], table, levels, threshold, "fast")
    # x1's kT/C noise of about 0.51 mV a cycle against a 54 mV step, weighted by the cycles left
    estimate = 0.51e-3 / 0.054 * np.sqrt(np.sum(np.arange(2, 34) ** 2))
    assert noise_r == pytest.approx(estimate, rel=0.3)
    assert noise_c == pytest.approx(noise_r * table.decode["M"][1], rel=0.3)


def test_reading_code_saturates(setup):
    fronts, _, _ = setup
    table = mode_table("fast", fronts["M"])
    huge = dataclasses.replace(table, fixed={"M": (2 ** 46, 0, 0)})
    low = dataclasses.replace(table, fixed={"M": (-2 ** 46, 0, 0)})
    assert second.reading_code(10, "M", huge) == 2047 and second.reading_code(10, "M", low) == -2048
    assert second.reading_code(200, "M", table, trim=5) == decode.reading_code_r(200, table.fixed["M"]) + 5


def test_nominal_r_for_the_conversion_bench(setup):
    fronts, levels, threshold = setup
    parameters = type("Parameters", (), {"fronts": fronts, "threshold": threshold})()
    subrange = subranges.load(thresholds=None)["M"]
    plain = second.nominal_r(parameters, levels, 1, subrange, 20.0)
    assert plain == second.residues(chips.nominal(), second.nominal(), fronts["M"], subrange, [20.0], levels,
                                    threshold, 32)[0, 0]
    assert second.nominal_r(parameters, levels, "fine", subrange, 20.0) > 10 * plain
    assert second.nominal_r(parameters, levels, 1, subrange, 20.0, second_offset=10e-3) > plain + 3
    with pytest.raises(ValueError):
        second.nominal_r(parameters, levels, 0, subrange, 20.0)


@pytest.mark.parametrize("mode, value", [(1, 300), (2, 4000), ("fine", 1942)])
def test_reading_of_the_project_constants(mode, value):
    table = subranges.load_mode(second.mode_name(mode))
    expected = decode.reading_code_r(value, table.fixed["M"], -3)
    assert second.controller_reading(value, mode, "M", trim=-3) == expected
    # the core limits decode to the core temperatures
    assert decode.reading_code_r(table["M"].core_low, table.fixed["M"]) / 16 == pytest.approx(6.0, abs=0.15)
    assert decode.reading_code_r(table["M"].core_high, table.fixed["M"]) / 16 == pytest.approx(35.0, abs=0.15)

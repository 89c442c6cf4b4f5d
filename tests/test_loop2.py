import numpy as np
import pytest

from model import decode, loop, loop2, subranges

DENSITIES = np.arange(0.1, 0.90001, 1e-4)


def ideal(density, cycles, **levels):
    return loop2.accumulate(density, density - 1.0, levels.get("start", 0.0), levels.get("threshold", 0.0), cycles,
                            levels.get("start2", 0.0), levels.get("step2", 0.0))


def test_three_cycles_worked_by_hand():
    # x1 0.5, 0, -0.5 and x2 0, 0.25, 0.25 give decisions 1, 1, 0 and running counts 1, 2, 2
    assert ideal(0.5, 3) == 5
    assert loop2.convert(0.054, 0.5 * 0.054 * 8 / 2 + 21 * 0.054 / 2, 29, 21, 2, 1 / 8, 3) == 5


@pytest.mark.parametrize("cycles, peak", [(32, 2.58), (128, 2.66)])
def test_quantization_of_the_ideal_loop(cycles, peak):
    error = ideal(DENSITIES, cycles) - loop2.weight(cycles) * DENSITIES
    assert np.max(np.abs(error)) == pytest.approx(peak, abs=0.02)
    assert abs(np.mean(error)) < 0.02
    # the guarded spans reach densities 0.19 to 0.87 at every corner, where the peak stays within 2.5
    used = (DENSITIES >= 0.19) & (DENSITIES <= 0.87)
    assert np.max(np.abs(error[used])) <= 2.5


# A listed miss (signoff/pending, second-order-quantization): the design review's bound is taken
# against N (N + 1) D / 2, and R follows (N + 1) (N + 2) D / 2, so the difference grows to about
# (N + 1) D. Strict, so that the test reports when the loop or the count starts to meet it.
@pytest.mark.xfail(strict=True, reason="R follows (N + 1) (N + 2) D / 2; listed in signoff/pending")
@pytest.mark.parametrize("cycles", [32, 128])
def test_r_within_2_5_of_n_n_plus_1_d_over_2(cycles):
    error = ideal(DENSITIES, cycles) - cycles * (cycles + 1) / 2 * DENSITIES
    assert np.max(np.abs(error)) <= 2.5


# A listed miss (signoff/pending, second-order-quantization): against the loop's own line the
# peak over densities 0.1 to 0.9 is 2.58 R fast and 2.66 R fine, over the 2.5 R of the budget.
@pytest.mark.xfail(strict=True, reason="peak 2.58 R fast and 2.66 R fine; listed in signoff/pending")
@pytest.mark.parametrize("cycles", [32, 128])
def test_r_within_2_5_of_its_own_line(cycles):
    error = ideal(DENSITIES, cycles) - (cycles + 1) * (cycles + 2) / 2 * DENSITIES
    assert np.max(np.abs(error)) <= 2.5


def test_the_review_loop_of_32_fed_back_cycles_stays_within_2_5():
    # R of N cycles holds the decisions fed back in N + 1 cycles, so 31 cycles are the review's 32
    error = ideal(DENSITIES, 31) - 32 * 33 / 2 * DENSITIES
    assert np.max(np.abs(error)) <= 2.5


def test_r_increases_with_density():
    # a second-order loop may step back by one unit between close densities
    values = ideal(DENSITIES, 32)
    assert np.all(np.diff(values) >= -1) and np.all(values[1000:] > values[:-1000])
    assert values[0] < 0.11 * 561 and values[-1] > 0.89 * 561


@pytest.mark.parametrize("levels", [{"start": 0.05}, {"start": -0.05}, {"step2": 0.03}, {"step2": -0.03},
                                    {"start2": 0.6}, {"threshold": -0.3}, {"threshold": 0.3}])
@pytest.mark.parametrize("cycles", [32, 128])
def test_mean_follows_the_loop_levels(levels, cycles):
    found = ideal(DENSITIES[::50], cycles, **levels)
    plain = ideal(DENSITIES[::50], cycles)
    expected = loop2.mean_r(DENSITIES[::50], 1.0, cycles, **levels)
    assert np.mean(found - expected) == pytest.approx(0.0, abs=0.1)
    moved = np.mean(found - plain)
    assert moved == pytest.approx(np.mean(expected - loop2.weight(cycles) * DENSITIES[::50]), abs=0.15)
    assert abs(moved) > 1.0


def test_drift_of_x1_counts_as_density():
    step = 0.01
    found = loop2.accumulate(0.4 + step, 0.4 - 1.0 + step, 0.0, 0.0, 32)
    assert found == pytest.approx(loop2.weight(32) * 0.41, abs=2.6)


def test_noise_sizes_at_300_kelvin():
    first, second = loop2.noise_sizes(300.0, 50, 8, 25e-15)
    assert first == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 * 1.25e-12) / 200e-15)
    assert first == pytest.approx(0.5088e-3, rel=1e-3)
    assert second == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 * 100e-15) / 200e-15)


def test_noise_is_seeded():
    one = loop2.accumulate(np.full(50, 0.3), -0.7, 0.0, 0.0, 32, noise=(0.05, 0.01), rng=np.random.default_rng(4))
    two = loop2.accumulate(np.full(50, 0.3), -0.7, 0.0, 0.0, 32, noise=(0.05, 0.01), rng=np.random.default_rng(4))
    quiet = loop2.accumulate(np.full(50, 0.3), -0.7, 0.0, 0.0, 32)
    assert np.all(one == two) and np.std(one) > 0 and np.all(quiet == quiet[0])


@pytest.mark.parametrize("arguments", [{"cycles": 0}, {"cycles": 32, "noise": (1e-3, 1e-3)}])
def test_bad_loop_arguments_fail(arguments):
    with pytest.raises(ValueError):
        loop2.accumulate(0.3, -0.7, 0.0, 0.0, **arguments)


# DECODE OF THE MODES
def synthetic_front():
    temps = np.arange(-25.0, 66.0, 1.0)
    kelvin = temps + 273.15
    return {"temp": temps, "dv": 8.617e-5 * kelvin * np.log(8), "vbe": 1.22 - 1.93e-3 * kelvin - 2e-7 * (temps - 27) ** 2}


@pytest.mark.parametrize("mode", ["fast", "fine"])
def test_thresholds_and_decode_of_a_mode(mode):
    table = subranges.load(thresholds=None)
    front = synthetic_front()
    cycles = loop2.CYCLES[mode]
    result = decode.thresholds_r(table, {r.name: front for r in table.ranges}, cycles)
    assert result["window_low"] == round(loop2.weight(cycles) * 13 / 128)
    assert result["window_high"] == round(loop2.weight(cycles) * 115 / 128)
    for subrange in table.ranges:
        entry = result[subrange.name]
        values = decode.mean_r(front, subrange, cycles)
        density = loop.density(front["dv"], front["vbe"], subrange.a0, subrange.a1, subrange.b)
        assert np.allclose(values, loop2.weight(cycles) * density)
        assert entry["core_low"] == round(float(np.interp(subrange.core[0], front["temp"], values)))
        assert entry["core_low"] < entry["core_high"]
        # the controller's decode of the mean R returns the temperature
        for temp in (subrange.core[0] + 1, sum(subrange.core) / 2, subrange.core[1] - 1):
            value = int(round(float(np.interp(temp, front["temp"], values))))
            reading = decode.reading_code_r(value, entry["decode_fixed"]) / 16
            step = 1 / float(np.interp(temp, front["temp"], np.gradient(values, front["temp"])))
            assert reading == pytest.approx(temp, abs=step / 2 + 1 / 32 + 0.02)


def test_fixed_point_of_a_mode_matches_the_polynomial():
    coefficients = (-32.9145512, 0.326600203 * 128 / 561, 0.000602348398 * (128 / 561) ** 2)
    constants = decode.fixed_point_r(coefficients)
    assert constants[0] == round(-32.9145512 * 16 * 2 ** 32)
    values = np.arange(0, 562)
    exact = 16 * (coefficients[0] + coefficients[1] * values + coefficients[2] * values ** 2)
    codes = decode.reading_code_r(values, constants)
    assert np.max(np.abs(codes - exact)) <= 0.5 + 1e-6
    assert decode.reading_code_r(100, constants, trim=-7) == decode.reading_code_r(100, constants) - 7
    # rounding of negative readings goes to the nearest step
    assert decode.reading_code_r(0, constants) == round(16 * coefficients[0])


@pytest.mark.parametrize("value", [-1, 2 ** 14])
def test_r_outside_14_bits_fails(value):
    with pytest.raises(ValueError):
        decode.reading_code_r(value, (0, 1, 0))


def test_constants_beyond_48_bits_fail():
    with pytest.raises(ValueError):
        decode.fixed_point_r((3e6, 0.0, 0.0))


# PER-MODE TABLES
def test_mode_tables_load(tmp_path):
    plain = subranges.load(thresholds=None)
    result = decode.thresholds_r(plain, {r.name: synthetic_front() for r in plain.ranges}, 32)
    lines = ["[fast]", f"window_low = {result['window_low']}", f"window_high = {result['window_high']}"]
    for name in subranges.NAMES:
        entry = result[name]
        lines += [f"[fast.{name}]", f"core_low = {entry['core_low']}", f"core_high = {entry['core_high']}",
                  f"decode = {entry['decode']}", f"decode_fixed = {entry['decode_fixed']}"]
    path = tmp_path / "thresholds.toml"
    path.write_text("\n".join(lines) + "\n")
    table = subranges.load_mode("fast", thresholds=path)
    assert table.window_low == result["window_low"] and table["H"].core_high == result["H"]["core_high"]
    assert table.fixed["M"] == tuple(result["M"]["decode_fixed"])
    with pytest.raises(ValueError):
        subranges.load_mode("fine", thresholds=path)
    path.write_text("\n".join(line for line in lines if not line.startswith("core_high")) + "\n")
    with pytest.raises(ValueError):
        subranges.load_mode("fast", thresholds=path)
    path.write_text("[fast\n")
    with pytest.raises(ValueError):
        subranges.load_mode("fast", thresholds=path)
    with pytest.raises(ValueError):
        subranges.load_mode("fast", thresholds=tmp_path / "absent.toml")


def test_mean_r_follows_levels_over_temperature():
    front = synthetic_front()
    subrange = subranges.load(thresholds=None)["M"]
    temps = np.array([-20.0, 27.0, 60.0])
    varying = {"temp": temps, "step": np.array([0.1e-3, -0.1e-3, -0.2e-3]), "start": np.full(3, 2e-3),
               "start2": np.zeros(3), "step2": np.full(3, -0.08e-3), "threshold": np.full(3, -2e-3)}
    found = decode.mean_r(front, subrange, 128, varying)
    for temp in temps:
        fixed = {name: float(np.interp(temp, temps, values)) for name, values in varying.items() if name != "temp"}
        assert np.interp(temp, front["temp"], found) == pytest.approx(
            np.interp(temp, front["temp"], decode.mean_r(front, subrange, 128, fixed)))
    # the cold end reads higher with its own, larger step
    plain = decode.mean_r(front, subrange, 128, {name: float(v[1]) for name, v in varying.items() if name != "temp"})
    assert np.interp(-20.0, front["temp"], found) > np.interp(-20.0, front["temp"], plain) + 5

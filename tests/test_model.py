import ast
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import controller, loop, subranges
from model.decode import decode, fit, mean_count


@pytest.fixture
def table():
    return subranges.load()


def balance(density_wanted, a0=29, a1=21, b=2, dv=0.054):
    """VBE that gives the wanted density with these unit counts."""
    return (a0 * dv - density_wanted * (a0 - a1) * dv) / b


@pytest.mark.parametrize("wanted", [0.2, 0.5, 0.8])
def test_count_follows_density(wanted):
    vbe = balance(wanted)
    assert loop.density(0.054, vbe, 29, 21, 2) == pytest.approx(wanted)
    count = loop.convert(0.054, vbe, 29, 21, 2, 1 / 8)
    assert abs(count - 128 * wanted) <= 1


def test_count_falls_as_vbe_rises():
    low = loop.convert(0.054, balance(0.3), 29, 21, 2, 1 / 8)
    high = loop.convert(0.054, balance(0.6), 29, 21, 2, 1 / 8)
    assert high > low
    assert high - low == pytest.approx(0.3 * 128, abs=2)


def test_threshold_and_start_shift_by_at_most_one_count():
    vbe = balance(0.41)
    plain = loop.convert(0.054, vbe, 29, 21, 2, 1 / 8)
    for start, threshold in [(0.02, 0.0), (0.0, 0.02), (-0.02, 0.01)]:
        shifted = loop.convert(0.054, vbe, 29, 21, 2, 1 / 8, start=start, threshold=threshold)
        assert abs(shifted - plain) <= 1


def test_drift_per_cycle_moves_the_count():
    vbe = balance(0.5)
    step = 0.1 * 0.054 * 8 / 8           # a tenth of the full-scale step each cycle
    plain = loop.convert(0.054, vbe, 29, 21, 2, 1 / 8)
    drifting = loop.convert(0.054, vbe, 29, 21, 2, 1 / 8, step=step)
    assert drifting - plain == pytest.approx(0.1 * 128, abs=2)


def test_chip_loop_matches_the_plain_loop():
    from model import chips
    plain = subranges.load(thresholds=None)
    idle = {"temp": np.array([0.0, 1.0]), "start": np.full(2, 0.003), "step": np.zeros(2)}
    for wanted in (0.15, 0.45, 0.85):
        vbe = balance(wanted, 35, 25, 2)
        front = {"temp": np.array([0.0, 1.0]), "dv": np.full(2, 0.054), "vbe": np.full(2, vbe)}
        many = chips.counts(chips.nominal(), front, plain["L"], [0.5], idle, np.zeros(2))[0, 0]
        assert many == loop.convert(0.054, vbe, 35, 25, 2, 1 / 8, start=0.003)


def synthetic_front(temps):
    kelvin = temps + 273.15
    dv = 8.617e-5 * kelvin * np.log(8)
    vbe = 1.2 - 2.0e-3 * kelvin + 0.0 * temps
    return {"temp": temps, "dv": dv, "vbe": vbe}


def test_decode_inverts_the_mean_count(table):
    front = synthetic_front(np.arange(-25.0, 66.0, 1.0))
    subrange = table["M"]
    coefficients = {subrange.name: tuple(fit(front, subrange))}
    counts = mean_count(front, subrange)
    for temp in (10.0, 20.0, 30.0):
        count = float(np.interp(temp, front["temp"], counts))
        assert decode(count, "M", table, coefficients) == pytest.approx(temp, abs=0.05)


def test_levels_follow_the_front_temperatures():
    from model.decode import along_temps
    front = synthetic_front(np.array([-20.0, 0.0, 27.0, 60.0]))
    found = along_temps(front, {"temp": [-20.0, 27.0, 60.0], "step": [-0.5e-3, -0.7e-3, -0.8e-3]})
    assert np.allclose(found["step"], [-0.5e-3, -0.5e-3 - 0.2e-3 * 20 / 47, -0.7e-3, -0.8e-3])
    for garbled in ({"temp": [27.0, -20.0], "step": [0.0, 0.0]}, {"temp": [-20.0, 27.0], "step": [0.0]},
                    {"temp": [-20.0, 27.0], "step": [0.0, np.nan]}, {"temp": [27.0], "step": [0.0]}):
        with pytest.raises(ValueError):
            along_temps(front, garbled)


def test_fit_with_the_drift_at_each_temperature(table):
    from model.decode import thresholds
    front = synthetic_front(np.arange(-25.0, 66.0, 1.0))
    fronts = {name: front for name in subranges.NAMES}
    plain = subranges.load(thresholds=None)
    # a drift that grows toward the cold end decodes back to the temperature only with its own fit
    drift = {"temp": np.array([-20.0, 27.0, 60.0]), "step": np.array([-0.25e-3, -0.4e-3, -0.6e-3])}
    followed = thresholds(plain, fronts, drift)
    fixed = thresholds(plain, fronts, -0.4e-3)
    subrange = plain["L"]
    steps = np.interp(front["temp"], drift["temp"], drift["step"])
    counts = mean_count(front, subrange, steps)
    inside = (front["temp"] >= subrange.guarded[0]) & (front["temp"] <= subrange.guarded[1])
    for result, bound in ((followed, 0.03), (fixed, None)):
        error = np.abs(decode(counts[inside], "L", table, {"L": result["L"]["decode"]}) - front["temp"][inside])
        if bound is None:
            assert error.max() > 0.1
        else:
            assert error.max() < bound
    # a constant drift gives the same constants either way
    same = thresholds(plain, fronts, {"temp": drift["temp"], "step": np.full(3, -0.4e-3)})
    assert np.allclose(same["M"]["decode"], fixed["M"]["decode"])


def test_reading_rules():
    plain = subranges.load(thresholds=None)
    cores = {"L": (34, 104), "M": (28, 101), "H": (33, 104)}
    table = subranges.Table(plain.window_low, plain.window_high, tuple(
        dataclasses.replace(r, core_low=cores[r.name][0], core_high=cores[r.name][1]) for r in plain.ranges), {})
    window = (table.window_low, table.window_high)
    m = table["M"]
    # inside M's core: one conversion, the next reading stays in M
    runs, following, outside = controller.reading(lambda name: (m.core_low + m.core_high) // 2, table)
    assert [name for name, _ in runs] == ["M"] and following == "M" and not outside
    # far below the window in M: repeat in L
    counts = {"M": window[0] - 5, "L": 60, "H": 60}
    runs, following, _ = controller.reading(counts.get, table)
    assert [name for name, _ in runs] == ["M", "L"] and following == "L"
    # above M's core but inside the window, on the first reading: one repeat in H
    counts = {"M": m.core_high + 2, "H": 40, "L": 60}
    runs, following, _ = controller.reading(counts.get, table)
    assert [name for name, _ in runs] == ["M", "H"]
    # the same count on a later reading is kept, and moves the next reading to H
    runs, following, _ = controller.reading(counts.get, table, first=False)
    assert [name for name, _ in runs] == ["M"] and following == "H"
    # below the window in L: out of range, no repeat
    runs, following, outside = controller.reading(lambda name: 2, table, start="L", first=False)
    assert [name for name, _ in runs] == ["L"] and outside


def test_fixed_point_reading_matches_the_polynomial():
    from model.decode import fixed_point, reading_code
    coefficients = (-3.02286198, 0.329485177, 0.000495519115)
    constants = fixed_point(coefficients)
    counts = np.arange(0, 129)
    exact = 16 * (coefficients[0] + coefficients[1] * counts + coefficients[2] * counts ** 2)
    codes = reading_code(counts, constants)
    assert np.max(np.abs(codes - exact)) <= 0.51
    # rounding of negative readings goes to the nearest step, not toward zero
    assert reading_code(0, constants) == round(16 * coefficients[0])
    assert reading_code(10, constants, trim=-40) == reading_code(10, constants) - 40


def test_model_runs_no_simulator():
    for path in sorted((Path(__file__).resolve().parent.parent / "model").glob("*.py")):
        imported = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                imported |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                imported.add(node.module.split(".")[0])
        assert not imported & {"subprocess", "runners", "concurrent"}, path.name

from pathlib import Path

import pytest

from accuracy import row_bound

CASES = Path(__file__).resolve().parent / "cases/bounds"


def test_row_bounds_in_base_units():
    assert row_bound(CASES / "thermo.toml", "integrator_mismatch", "fC") == pytest.approx(0.060e-15)
    assert row_bound(CASES / "thermo.toml", "comparator_mismatch", "mV") == pytest.approx(12e-3)


def test_row_bound_of_the_project():
    assert 0 < row_bound(Path(__file__).resolve().parent.parent / "signoff/thermo.toml",
                         "integrator_mismatch", "fC") < 1e-15


@pytest.mark.parametrize("config, name, unit", [
    ("thermo.toml", "integrator_mismatch", "mV"),
    ("thermo.toml", "missing_row", "mV"),
    ("twice.toml", "comparator_mismatch", "mV"),
    ("no_max.toml", "comparator_mismatch", "mV"),
    ("garbled.toml", "comparator_mismatch", "mV"),
    ("absent.toml", "comparator_mismatch", "mV"),
])
def test_bad_rows_fail(config, name, unit):
    with pytest.raises(ValueError):
        row_bound(CASES / config, name, unit)


def synthetic_runs(ota_offsets):
    import numpy as np
    from types import SimpleNamespace

    temps = np.arange(-25.0, 66.0, 1.0)
    kelvin = temps + 273.15
    front = {"temp": temps, "dv": 8.617e-5 * kelvin * np.log(8) * 0.9994,
             "vbe": 1.2216 - 1.97e-3 * kelvin - 7e-7 * (temps - 27) ** 2}
    idle = {"temp": np.array([-20.0, 27.0, 60.0]), "start": np.full(3, 2.7e-3), "step": np.full(3, -0.7e-3)}
    parameters = SimpleNamespace(fronts={name: front for name in "LMH"}, idle=idle, threshold=np.full(3, -3e-3))
    levels = {"temp": idle["temp"], "start": idle["start"], "step": idle["step"], "start2": idle["start"],
              "step2": idle["step"], "source": "block runs"}
    return SimpleNamespace(parameters=parameters, levels=levels,
                           ota_offsets=np.asarray(ota_offsets, float), ota_nominal=0.2e-3)


def test_second_order_figures():
    import numpy as np

    from accuracy import second_order
    from model import chips, subranges

    runs = synthetic_runs(np.linspace(-3e-3, 3e-3, 30))
    population = chips.draw(40, 1, np.diag([30e-6, 0.3e-6, 0.3e-3, 0.5e-6]) ** 2, 0.2e-3, 8e-3)
    table = subranges.load()
    found = second_order(runs, population, runs.parameters.fronts, table)
    figures = found["figures"]
    assert figures["ota_offset_sigma_mv"] == pytest.approx(1e3 * np.std(np.linspace(-3e-3, 3e-3, 30), ddof=1))
    assert 0 < figures["temp_error_fine_c"] < 2 and 0 < figures["temp_error_fast_c"] < 2
    assert 0 < figures["temp_error_fine_trim_c"] < 3
    assert figures["noise_fine_r"] > figures["noise_fast_r"] > 0.5
    assert figures["noise_fine_c"] < figures["noise_fast_c"]
    assert len(found["report"]["fast"]["trim"]) == 40


def test_second_order_needs_ota_samples():
    from accuracy import second_order
    from model import chips, subranges

    runs = synthetic_runs([1e-3])
    with pytest.raises(ValueError):
        second_order(runs, chips.nominal(3), runs.parameters.fronts, subranges.load())

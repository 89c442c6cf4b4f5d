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

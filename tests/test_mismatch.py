import numpy as np
import pytest

from model import kit, mismatch
from model.chips import BOLTZMANN, CHARGE, MIRROR_LENGTH, MIRROR_WIDTH

TEMPS = np.arange(-25.0, 66.0, 5.0)


def thermal(temp):
    return BOLTZMANN * (np.asarray(temp) + 273.15) / CHARGE


def nominal():
    return {"ratio_pct": 0.5, "dv": thermal(TEMPS) * np.log(8), "vbe": 0.65 - 2e-3 * (TEMPS - 27)}


# SIGMA OF SAMPLES

def test_sigma_takes_n_minus_one():
    assert mismatch.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))
    assert mismatch.sigma([0.437272, 0.754682, 0.256081]) == pytest.approx(0.2523827, rel=1e-6)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_sigma_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(ValueError):
        mismatch.sigma(values)


# FRONT-END ERRORS

def test_front_errors_known_answer():
    base = nominal()
    gains = np.array([0.01, -0.02, 0.0])
    dv = base["dv"][None, :] + thermal(TEMPS)[None, :] * gains[:, None]
    vbe = base["vbe"][None, :] + np.array([1e-3, -2e-3, 0.0])[:, None] + 1e-6 * (TEMPS - 27)[None, :]
    ratio = 100 * ((1 + base["ratio_pct"] / 100) * np.array([1.004, 0.99, 1.0]) - 1)
    errors = mismatch.front_errors(TEMPS, ratio, dv, vbe, base, 27.0)
    assert errors["dv_gain"] == pytest.approx(gains, abs=1e-9)
    assert errors["mirror"] == pytest.approx(np.log([1.004, 0.99, 1.0]), abs=1e-12)
    assert errors["pnp"] == pytest.approx(gains - np.log([1.004, 0.99, 1.0]), abs=1e-9)
    assert errors["vbe_shift"] == pytest.approx(np.array([1e-3, -2e-3, 0.0]) / thermal(27.0), rel=1e-9)
    assert errors["vbe_offset"] == pytest.approx([1e-3, -2e-3, 0.0], abs=1e-12)
    assert errors["vbe_slope"] == pytest.approx([1e-6] * 3, rel=1e-6)
    # a PTAT delta-VBE error has the slope of VT over T
    assert errors["dv_slope"] == pytest.approx(errors["dv_offset"] / 300.15, rel=1e-6, abs=1e-15)


def test_front_errors_at_a_cold_corner_use_its_own_vt():
    base = nominal()
    vbe = base["vbe"][None, :] + np.array([[1e-3], [0.0]])
    errors = mismatch.front_errors(TEMPS, [0.5, 0.5], np.tile(base["dv"], (2, 1)), vbe, base, -20.0)
    assert errors["vbe_shift"][0] == pytest.approx(1e-3 / thermal(-20.0), rel=1e-9)


@pytest.mark.parametrize("change", [
    {"ratio": [0.5, 0.5]},
    {"dv": "nan"},
    {"ratio": [0.5, 0.5, -100.0]},
    {"temps": TEMPS[::-1]},
    {"temp": 80.0},
])
def test_garbled_samples_fail(change):
    base = nominal()
    temps = change.get("temps", TEMPS)
    dv = np.tile(base["dv"], (3, 1))
    if change.get("dv") == "nan":
        dv[1, 3] = np.nan
    with pytest.raises(ValueError):
        mismatch.front_errors(temps, change.get("ratio", [0.5, 0.6, 0.4]), dv, np.tile(base["vbe"], (3, 1)), base,
                              change.get("temp", 27.0))


def test_covariance_of_the_lines():
    errors = {"dv_offset": np.array([1.0, -1.0, 1.0, -1.0]), "dv_slope": np.array([0.0, 0.0, 1.0, -1.0]),
              "vbe_offset": np.array([2.0, -2.0, 2.0, -2.0]), "vbe_slope": np.array([1.0, 1.0, -1.0, -1.0])}
    found = mismatch.covariance(errors)
    assert found[0, 0] == pytest.approx(4 / 3)
    assert found[0, 2] == pytest.approx(8 / 3)
    assert found[2, 2] == pytest.approx(16 / 3)
    assert found[0, 3] == pytest.approx(0.0)
    errors["vbe_slope"] = np.array([1.0])
    with pytest.raises(ValueError):
        mismatch.covariance(errors)


# PELGROM ESTIMATE

def test_pelgrom_follows_the_kit_and_gm_over_id():
    unit = 5.0 * kit.pfet_vth_sigma(MIRROR_WIDTH, 2 * MIRROR_LENGTH)
    pnp = kit.pnp_is_sigma()
    found = mismatch.pelgrom(5.0)
    assert found["mirror"] == pytest.approx(unit * np.sqrt(9 / 8))
    assert found["pnp"] == pytest.approx(pnp / np.sqrt(2))
    assert found["dv_gain"] == pytest.approx(np.sqrt(unit ** 2 * 9 / 8 + pnp ** 2 / 2))
    assert found["vbe_shift"] == pytest.approx(np.hypot(unit, pnp))
    doubled = mismatch.pelgrom(10.0)
    assert doubled["mirror"] == pytest.approx(2 * found["mirror"])
    assert doubled["pnp"] == pytest.approx(found["pnp"])

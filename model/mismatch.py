"""Per-chip mismatch of the front end, the integrator and the comparator, from mismatch samples."""
import numpy as np

from . import kit
from .chips import BOLTZMANN, CHARGE, MIRROR_LENGTH, MIRROR_WIDTH

INTEGRATOR_CINT = 8 * 26.6e-15     # charge per volt of drift, as the integrator deck converts it
NAMES = ("mirror", "pnp", "dv_gain", "vbe_shift")


def sigma(values):
    """Sample standard deviation (n - 1), as the sign-off command takes a sigma of samples."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not finite")
    return float(np.std(values, ddof=1))


def front_errors(temps, ratio_pct, dv, vbe, nominal, temp):
    """Each sample's front-end errors against the nominal run without mismatch.

    ratio_pct is the ratio bench's error of the held mirror currents at the corner's temperature
    `temp`, and dv and vbe are delta-VBE and VBE with the pnps live, one row a sample over temps.
    Each sample's dv and vbe errors are fitted by a line in temperature about 27 C (offset in V,
    slope in V/K). At `temp`, in units of VT: mirror is the ln-ratio error of the currents, dv_gain
    that of delta-VBE, pnp the part of dv_gain that the mirror does not explain, and vbe_shift the
    VBE error.
    """
    temps = np.asarray(temps, float)
    ratio_pct = np.asarray(ratio_pct, float)
    dv, vbe = np.asarray(dv, float), np.asarray(vbe, float)
    if ratio_pct.ndim != 1 or dv.shape != (len(ratio_pct), len(temps)) or vbe.shape != dv.shape:
        raise ValueError("one ratio error, and one delta-VBE and VBE row over the temperatures, a sample")
    if len(temps) < 2 or not np.all(np.diff(temps) > 0) or not temps[0] <= temp <= temps[-1]:
        raise ValueError("the temperatures must increase and hold the corner's")
    for values in (ratio_pct, dv, vbe, nominal["dv"], nominal["vbe"], nominal["ratio_pct"]):
        if not np.all(np.isfinite(values)):
            raise ValueError("a sample is not finite")
    if np.any(ratio_pct <= -100) or nominal["ratio_pct"] <= -100:
        raise ValueError("a ratio error of -100 % or less has no logarithm")
    result = {}
    for name, levels in (("dv", dv), ("vbe", vbe)):
        errors = levels - np.asarray(nominal[name], float)[None, :]
        slope, offset = np.polyfit(temps - 27.0, errors.T, 1)
        result[f"{name}_offset"], result[f"{name}_slope"] = offset, slope
        result[f"{name}_at_corner"] = np.array([np.interp(temp, temps, row) for row in errors])
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    result["mirror"] = np.log1p(ratio_pct / 100) - np.log1p(nominal["ratio_pct"] / 100)
    result["dv_gain"] = result.pop("dv_at_corner") / thermal
    result["pnp"] = result["dv_gain"] - result["mirror"]
    result["vbe_shift"] = result.pop("vbe_at_corner") / thermal
    return result


def pelgrom(mirror_gm_over_id):
    """The same four sigmas from the kit's Pelgrom coefficients and a simulated gm/ID.

    A stacked pair of mirror devices acts as one device of twice the length. delta-VBE takes one
    Q_L unit against eight Q_H units, and four pnps on each side.
    """
    unit = mirror_gm_over_id * kit.pfet_vth_sigma(MIRROR_WIDTH, 2 * MIRROR_LENGTH)
    pnp = kit.pnp_is_sigma()
    mirror = unit * np.sqrt(1 + 1 / 8)
    pnp_pair = pnp * np.sqrt(1 / 4 + 1 / 4)
    return {"mirror": mirror, "pnp": pnp_pair, "dv_gain": float(np.hypot(mirror, pnp_pair)),
            "vbe_shift": float(np.hypot(unit, pnp))}


LINES = ("dv_offset", "dv_slope", "vbe_offset", "vbe_slope")


def covariance(errors):
    """Sample covariance (n - 1) of the fitted lines, in the order of LINES."""
    for name in LINES:
        sigma(errors[name])
    return np.cov(np.vstack([errors[name] for name in LINES]), ddof=1)

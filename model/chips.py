"""Error after a one-point trim over many chips with mismatch, kT/C noise and quantization."""
from dataclasses import dataclass

import numpy as np

from . import kit
from .decode import READING_STEPS, decode, reading_code

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GROUP_UNITS = (16, 8, 8, 4, 2, 1)          # DV5 .. DV0
VBE_GROUP_UNITS = (2, 1)                   # VB1, VB0
CINT_UNITS = 8
UNIT_CAP = 25e-15
TRIM_STEP = 1 / 16                         # C, the unit of TRIM and READING
TRIM_RANGE = 127
MIRROR_WIDTH = 1.5                         # each front-end mirror unit is two stacked pfets of this size
MIRROR_LENGTH = 20.0


def groups(units):
    """Groups of the delta-VBE bank (DV5 to DV0) that make up a unit count, as the controller enables them."""
    enabled = []
    rest = units
    for size in (16, 8, 8):
        on = rest >= size
        enabled.append(on)
        rest -= size if on else 0
    return enabled + [bool(rest & 4), bool(rest & 2), bool(rest & 1)]


@dataclass
class Chips:
    """Per-chip draws, each an array over chips."""
    dv_gain: np.ndarray        # ln of the Q_H to Q_L current ratio error, added as VT times this
    vbe_shift: np.ndarray      # ln of Q_B's current error, added to VBE as VT times this
    group_caps: np.ndarray     # chips x 6, delta-VBE groups in units of Cu
    vbe_caps: np.ndarray       # chips x 2, VBE groups in units of Cu
    cint: np.ndarray           # in units of Cu


def draw(count, seed, mirror_gm_over_id):
    """Mirror, pnp and capacitor mismatch from the kit's coefficients and the devices' areas."""
    rng = np.random.default_rng(seed)
    # a stacked pair of mirror devices acts as one device of twice the length
    unit_sigma = mirror_gm_over_id * kit.pfet_vth_sigma(MIRROR_WIDTH, 2 * MIRROR_LENGTH)
    units = rng.normal(0.0, unit_sigma, (count, 10))          # Q_L, eight Q_H, Q_B
    pnp_sigma = kit.pnp_is_sigma()
    saturation = rng.normal(0.0, pnp_sigma, (count, 9))       # four Q_L, four Q_H, Q_B
    high = np.log1p(units[:, 1:9]).mean(axis=1) - np.log1p(saturation[:, 4:8]).mean(axis=1)
    low = np.log1p(units[:, 0]) - np.log1p(saturation[:, 0:4]).mean(axis=1)
    cap_sigma = kit.mim_sigma(3.5, 3.5)
    caps = 1.0 + rng.normal(0.0, cap_sigma, (count, 42 + CINT_UNITS))
    edges = np.cumsum((0,) + GROUP_UNITS + VBE_GROUP_UNITS + (CINT_UNITS,))
    sums = np.array([caps[:, a:b].sum(axis=1) for a, b in zip(edges[:-1], edges[1:])]).T
    return Chips(dv_gain=high - low,
                 vbe_shift=np.log1p(units[:, 9]) - np.log1p(saturation[:, 8]),
                 group_caps=sums[:, :6], vbe_caps=sums[:, 6:8], cint=sums[:, 8])


def nominal(count=1):
    return Chips(np.zeros(count), np.zeros(count), np.tile(np.array(GROUP_UNITS, float), (count, 1)),
                 np.tile(np.array(VBE_GROUP_UNITS, float), (count, 1)), np.full(count, float(CINT_UNITS)))


def along(front, name, temps, count):
    """A front-end level at the given temperatures, one row for all chips or one row a chip."""
    values = np.asarray(front[name], float)
    if values.ndim == 1:
        return np.interp(temps, front["temp"], values)[None, :]
    if values.shape[0] != count:
        raise ValueError(f"front end {name} has {values.shape[0]} rows for {count} chips")
    return np.array([np.interp(temps, front["temp"], row) for row in values])


def counts(chips, front, subrange, temps, idle, threshold, noise_seed=None, cycles=128):
    """Counts of every chip at every temperature in one sub-range: an array chips x temperatures.

    The loop runs cycle by cycle with each chip's own capacitor sums. The front end's dv and vbe are
    either shared or one row a chip. idle maps a temperature to the reset level and the drift per
    cycle of the integrator output.
    """
    temps = np.asarray(temps, float)
    kelvin = temps + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    dv = along(front, "dv", temps, len(chips.cint)) + thermal[None, :] * chips.dv_gain[:, None]
    vbe = along(front, "vbe", temps, len(chips.cint)) + thermal[None, :] * chips.vbe_shift[:, None]
    cap_after_zero = chips.group_caps @ np.array(groups(subrange.a0)) / chips.cint
    cap_after_one = chips.group_caps @ np.array(groups(subrange.a1)) / chips.cint
    vbe_bits = np.array([bool(subrange.b & 2), bool(subrange.b & 1)])
    cap_vbe = chips.vbe_caps @ vbe_bits / chips.cint
    start = np.interp(temps, idle["temp"], idle["start"])[None, :]
    step = np.interp(temps, idle["temp"], idle["step"])[None, :]
    limit = np.interp(temps, idle["temp"], threshold)[None, :]
    # kT/C noise of the charge on the integrator's input node, sampled twice a cycle
    top = (42 + CINT_UNITS) * UNIT_CAP
    noise_sigma = np.sqrt(2 * BOLTZMANN * kelvin * top)[None, :] / (CINT_UNITS * UNIT_CAP)
    rng = np.random.default_rng(noise_seed) if noise_seed is not None else None

    u = np.broadcast_to(start, dv.shape).copy()
    one = np.zeros(dv.shape, bool)
    ones = np.zeros(dv.shape, int)
    for _ in range(cycles):
        gain = np.where(one, cap_after_one[:, None], cap_after_zero[:, None])
        u = u + gain * dv - cap_vbe[:, None] * vbe + step
        if rng is not None:
            u = u + rng.normal(0.0, 1.0, u.shape) * noise_sigma
        one = u > limit
        ones += one
    return ones


def readings(count_array, range_name, table):
    """READING in C, as the controller computes it where its constants exist."""
    if table.fixed and range_name in table.fixed:
        return reading_code(count_array, table.fixed[range_name]) / READING_STEPS
    return np.round(decode(count_array, range_name, table) / TRIM_STEP) * TRIM_STEP


def error_after_trim(chips, fronts, table, idle, threshold, temps, trim_temp=27.0, noise_seed=1):
    """Worst error after a one-point trim at trim_temp, over chips, sub-ranges and temperatures.

    The trim reading is taken in the sub-range whose core holds trim_temp. Every sub-range is then
    read over the part of its guarded span inside temps.
    """
    trim_range = next(r for r in table.ranges if r.core[0] <= trim_temp <= r.core[1])
    at_trim = readings(counts(chips, fronts[trim_range.name], trim_range, [trim_temp], idle, threshold,
                              noise_seed), trim_range.name, table)[:, 0]
    trim = np.clip(np.round((trim_temp - at_trim) / TRIM_STEP), -TRIM_RANGE - 1, TRIM_RANGE) * TRIM_STEP
    worst = np.zeros(len(trim))
    per_range = {}
    for subrange in table.ranges:
        inside = temps[(temps >= subrange.guarded[0]) & (temps <= subrange.guarded[1])]
        if len(inside) == 0:
            continue
        reading = readings(counts(chips, fronts[subrange.name], subrange, inside, idle, threshold,
                                  noise_seed), subrange.name, table)
        error = np.abs(reading + trim[:, None] - inside[None, :])
        per_range[subrange.name] = float(error.max())
        worst = np.maximum(worst, error.max(axis=1))
    return worst, per_range

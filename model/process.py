"""Process spread of the pnp's saturation current and the bias resistor, drawn independently per chip.

The pnp's IS scales as 197/sw_rdp, and the bias resistor is res_high_po. The kit's corners move
both sheets together, so each chip here takes a front end interpolated on a grid of runs with the
two sheet resistances set by hand.
"""
from dataclasses import dataclass

import numpy as np

from .chips import BOLTZMANN, CHARGE

RDP = "sw_rdp"
HIGH_PO = "sw_sky130_fd_pr__res_high_po_rs"
CORNER_SIGMAS = 3.0        # the kit's corner values are taken as 3 sigma from nominal


@dataclass
class Grid:
    """Front end at DC on a grid of the two sheet resistances."""
    rdp: np.ndarray        # sw_rdp, increasing
    high_po: np.ndarray    # res_high_po sheet resistance, increasing
    temp: np.ndarray
    dv: np.ndarray         # rdp x high_po x temp
    vbe: np.ndarray

    def check(self):
        for name, axis in (("sw_rdp", self.rdp), ("res_high_po", self.high_po), ("temperature", self.temp)):
            axis = np.asarray(axis, float)
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise ValueError(f"grid {name} axis must hold at least two increasing values")
        if np.any(np.asarray(self.rdp) <= 0) or np.any(np.asarray(self.high_po) <= 0):
            raise ValueError("sheet resistances must be positive")
        shape = (len(self.rdp), len(self.high_po), len(self.temp))
        for name in ("dv", "vbe"):
            values = np.asarray(getattr(self, name), float)
            if values.shape != shape:
                raise ValueError(f"grid {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"grid {name} holds a value that is not finite")


def split_normal(rng, centre, above, below, count):
    """Draws with sigma `above` over the centre and `below` under it.

    One standard normal is scaled by the sigma of its own side, so the centre is the median and
    each side keeps the quantiles of a normal (the 3-sigma points land on the corner values).
    """
    if above <= 0 or below <= 0:
        raise ValueError("both sigmas of a split normal must be positive")
    z = rng.standard_normal(count)
    return centre + np.where(z > 0, above, below) * z


def draw_sheets(count, seed, rdp_span, high_po_span):
    """sw_rdp and res_high_po per chip, each span given as (nominal, high corner, low corner)."""
    rng = np.random.default_rng(seed)
    sheets = []
    for nominal, high, low in (rdp_span, high_po_span):
        if not low < nominal < high:
            raise ValueError(f"corner span {low}, {nominal}, {high} is not in order")
        sheets.append(split_normal(rng, nominal, (high - nominal) / CORNER_SIGMAS,
                                   (nominal - low) / CORNER_SIGMAS, count))
    return sheets[0], sheets[1]


def interpolate(rdp_axis, high_po_axis, values, rdp, high_po):
    """Values at each (rdp, high_po), piecewise bilinear in the logarithms of both.

    VBE moves with the log of IS and of the bias current, so it is close to linear in these
    coordinates. Points past the outer grid lines are extended from the outer cells.
    """
    values = np.asarray(values, float)
    result = []
    weights = []
    for axis, points in ((rdp_axis, rdp), (high_po_axis, high_po)):
        logs = np.log(np.asarray(axis, float))
        where = np.log(np.asarray(points, float))
        index = np.clip(np.searchsorted(logs, where) - 1, 0, len(logs) - 2)
        result.append(index)
        weights.append((where - logs[index]) / (logs[index + 1] - logs[index]))
    (i, j), (t, s) = result, weights
    extra = (slice(None),) + (None,) * (values.ndim - 2)
    t, s = t[extra], s[extra]
    return ((1 - t) * (1 - s) * values[i, j] + t * (1 - s) * values[i + 1, j]
            + (1 - t) * s * values[i, j + 1] + t * s * values[i + 1, j + 1])


def chip_front(grid, rdp, high_po, dv_shift=0.0, vbe_shift=0.0):
    """Front end of every chip against the grid's temperatures, with a sub-range's sampled-load shift."""
    grid.check()
    rdp, high_po = np.asarray(rdp, float), np.asarray(high_po, float)
    if rdp.shape != high_po.shape or rdp.ndim != 1:
        raise ValueError("one sw_rdp and one res_high_po value a chip")
    return {"temp": np.asarray(grid.temp, float),
            "dv": interpolate(grid.rdp, grid.high_po, grid.dv, rdp, high_po) + dv_shift,
            "vbe": interpolate(grid.rdp, grid.high_po, grid.vbe, rdp, high_po) + vbe_shift}


def is_scaling(grid, nominal):
    """Measured VBE shift over VT ln(sw_rdp / nominal), at every other sw_rdp, column and temperature.

    IS scales as nominal/sw_rdp and the bias does not see sw_rdp, so every ratio should be near 1.
    """
    grid.check()
    rdp = np.asarray(grid.rdp, float)
    centre = np.flatnonzero(np.isclose(rdp, nominal))
    if len(centre) != 1:
        raise ValueError(f"sw_rdp = {nominal} is not on the grid")
    thermal = BOLTZMANN * (np.asarray(grid.temp, float) + 273.15) / CHARGE
    vbe = np.asarray(grid.vbe, float)
    ratios = [(vbe[index] - vbe[centre[0]]) / (thermal * np.log(value / nominal))
              for index, value in enumerate(rdp) if index != centre[0]]
    return np.array(ratios)


def spread_share(with_spread, without):
    """Share of the worst error that the process spread adds: 1 - worst without / worst with."""
    worst = []
    for errors in (with_spread, without):
        errors = np.asarray(errors, float)
        if errors.size == 0 or not np.all(np.isfinite(errors)) or np.any(errors < 0):
            raise ValueError("errors must be a non-empty array of finite magnitudes")
        worst.append(float(errors.max()))
    if worst[0] == 0:
        raise ValueError("no error with spread to share")
    return 1.0 - worst[1] / worst[0]

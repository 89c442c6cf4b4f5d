import numpy as np
import pytest

from model import process
from model.chips import BOLTZMANN, CHARGE

RDP = np.array([166.0, 197.0, 228.0])
HIGH_PO = np.array([277.0, 325.0, 370.0])
TEMPS = np.array([-20.0, 27.0, 60.0])


def plane(rdp, high_po):
    """A level that is linear in ln sw_rdp and ln res_high_po, as the interpolation assumes."""
    return 0.6 + 0.02 * np.log(rdp / 197.0) - 0.03 * np.log(high_po / 325.0)


def synthetic_grid(is_sign=1.0):
    thermal = BOLTZMANN * (TEMPS + 273.15) / CHARGE
    vbe = np.zeros((3, 3, 3))
    dv = np.zeros((3, 3, 3))
    for i, rdp in enumerate(RDP):
        for j, high_po in enumerate(HIGH_PO):
            # IS as 197/sw_rdp, current as 1/res_high_po
            vbe[i, j] = 0.65 - 2e-3 * (TEMPS - 27) + thermal * (is_sign * np.log(rdp / 197.0) - np.log(high_po / 325.0))
            dv[i, j] = thermal * np.log(8)
    return process.Grid(RDP, HIGH_PO, TEMPS, dv, vbe)


# GRID INTERPOLATION

def test_interpolation_is_exact_on_a_log_plane():
    values = np.array([[plane(x, y) for y in HIGH_PO] for x in RDP])
    points_rdp = np.array([166.0, 180.0, 197.0, 215.0, 228.0, 150.0, 245.0])
    points_high_po = np.array([277.0, 300.0, 325.0, 360.0, 370.0, 260.0, 390.0])
    found = process.interpolate(RDP, HIGH_PO, values, points_rdp, points_high_po)
    assert found == pytest.approx(plane(points_rdp, points_high_po), abs=1e-12)


def test_interpolation_keeps_the_temperature_axis():
    grid = synthetic_grid()
    front = process.chip_front(grid, [197.0, 228.0], [325.0, 325.0], vbe_shift=1e-3)
    assert front["vbe"].shape == (2, 3)
    assert front["vbe"][0] == pytest.approx(grid.vbe[1, 1] + 1e-3)
    assert front["vbe"][1] == pytest.approx(grid.vbe[2, 1] + 1e-3)


def test_interpolation_between_nodes_is_not_a_nearest_node():
    values = np.array([[plane(x, y) for y in HIGH_PO] for x in RDP])
    middle = np.sqrt(197.0 * 228.0)
    found = process.interpolate(RDP, HIGH_PO, values, [middle], [325.0])[0]
    assert found == pytest.approx(0.5 * (values[1, 1] + values[2, 1]), abs=1e-12)


@pytest.mark.parametrize("change", [
    {"rdp": np.array([197.0, 166.0, 228.0])},
    {"high_po": np.array([325.0])},
    {"vbe": np.zeros((3, 2, 3))},
    {"dv": np.full((3, 3, 3), np.nan)},
])
def test_garbled_grid_fails(change):
    grid = synthetic_grid()
    for name, value in change.items():
        setattr(grid, name, value)
    with pytest.raises(ValueError):
        process.chip_front(grid, [197.0], [325.0])


def test_one_sheet_value_a_chip():
    with pytest.raises(ValueError):
        process.chip_front(synthetic_grid(), [197.0, 200.0], [325.0])


# SPLIT-NORMAL DRAW

def test_split_normal_sides_follow_their_sigmas():
    rng = np.random.default_rng(3)
    draws = process.split_normal(rng, 325.0, 30.0, 3.0, 200000)
    above, below = draws[draws > 325.0] - 325.0, 325.0 - draws[draws < 325.0]
    assert np.median(draws) == pytest.approx(325.0, abs=0.5)
    # a half-normal of sigma s has mean s sqrt(2/pi)
    assert above.mean() == pytest.approx(30.0 * np.sqrt(2 / np.pi), rel=0.02)
    assert below.mean() == pytest.approx(3.0 * np.sqrt(2 / np.pi), rel=0.02)
    assert np.quantile(draws, 0.99865) == pytest.approx(325.0 + 3 * 30.0, rel=0.01)
    assert np.quantile(draws, 0.00135) == pytest.approx(325.0 - 3 * 3.0, rel=0.01)


def test_sheet_draws_take_the_corners_as_three_sigma():
    rdp, high_po = process.draw_sheets(100000, 11, (197.0, 228.0, 166.0), (325.0, 370.0, 277.0))
    assert np.std(rdp) == pytest.approx(31.0 / 3, rel=0.02)
    assert np.std(high_po[high_po > 325.0] - 325.0) == pytest.approx(15.0 * np.sqrt(1 - 2 / np.pi), rel=0.03)
    assert np.std(325.0 - high_po[high_po < 325.0]) == pytest.approx(16.0 * np.sqrt(1 - 2 / np.pi), rel=0.03)
    assert abs(np.corrcoef(rdp, high_po)[0, 1]) < 0.01
    again = process.draw_sheets(100000, 11, (197.0, 228.0, 166.0), (325.0, 370.0, 277.0))
    assert np.array_equal(again[0], rdp)


@pytest.mark.parametrize("span", [(197.0, 166.0, 228.0), (197.0, 197.0, 166.0)])
def test_span_out_of_order_fails(span):
    with pytest.raises(ValueError):
        process.draw_sheets(10, 1, span, (325.0, 370.0, 277.0))


# IS SCALING CHECK

def test_is_scaling_reads_one_for_the_kit_law():
    ratios = process.is_scaling(synthetic_grid(), 197.0)
    assert ratios.shape == (2, 3, 3)
    assert ratios == pytest.approx(np.ones((2, 3, 3)), abs=1e-9)


def test_is_scaling_catches_half_the_shift():
    grid = synthetic_grid()
    grid.vbe = 0.5 * (grid.vbe + grid.vbe[1:2])
    assert process.is_scaling(grid, 197.0) == pytest.approx(np.full((2, 3, 3), 0.5), abs=1e-9)


def test_is_scaling_catches_a_swapped_sign():
    assert process.is_scaling(synthetic_grid(is_sign=-1.0), 197.0) == pytest.approx(-np.ones((2, 3, 3)), abs=1e-9)


def test_is_scaling_needs_the_nominal_on_the_grid():
    with pytest.raises(ValueError):
        process.is_scaling(synthetic_grid(), 200.0)


# SHARE OF THE SPREAD

def test_spread_share_known_answer():
    assert process.spread_share([0.2, 1.0, 0.4], [0.75, 0.1]) == pytest.approx(0.25)


def test_spread_share_picks_the_worst_in_either_order():
    assert process.spread_share([1.0, 0.5], [0.6, 0.3]) == pytest.approx(0.4)
    assert process.spread_share([0.5, 1.0], [0.3, 0.6]) == pytest.approx(0.4)


def test_spread_share_is_negative_when_spread_lowers_the_worst():
    assert process.spread_share([0.5], [1.0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("with_spread, without", [([], [0.5]), ([0.5, np.nan], [0.5]), ([0.5], [-0.1]),
                                                  ([0.0], [0.0])])
def test_spread_share_rejects_bad_errors(with_spread, without):
    with pytest.raises(ValueError):
        process.spread_share(with_spread, without)

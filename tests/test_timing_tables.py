# ==============================================================================
# test_timing_tables.py
# Tests of table interpolation, worst side state and point plans
# ==============================================================================

import math

import pytest

from robustmargin import timing
from robustmargin.timing import TimingError

SLEWS  = [0.01, 0.1, 1.0]
LOADS  = [0.001, 0.01, 0.1, 0.3]
# Every corner of every cell differs
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [3.0, 5.0, 11.0, 19.0],
          [13.0, 17.0, 29.0, 43.0]]


def bilinear(i, j, u, v):
    return ((1 - u) * (1 - v) * VALUES[i][j] + u * (1 - v) * VALUES[i + 1][j]
            + (1 - u) * v * VALUES[i][j + 1] + u * v * VALUES[i + 1][j + 1])


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_grid_points_return_the_entries():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    slew, load = 0.055, 0.004
    u, v = (slew - 0.01) / 0.09, (load - 0.001) / 0.009
    assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(bilinear(0, 0, u, v))


def test_last_interval_of_both_axes():
    slew, load = 0.7, 0.25
    u, v = (slew - 0.1) / 0.9, (load - 0.1) / 0.2
    assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(bilinear(1, 2, u, v))
    # Hand value of the same point: 0.4 of the way down the last load step
    assert bilinear(1, 2, u, v) == pytest.approx((1 - u) * (0.25 * 11 + 0.75 * 19) + u * (0.25 * 29 + 0.75 * 43))


def test_one_axis_off_grid():
    assert timing.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.2) == pytest.approx((11.0 + 19.0) / 2)
    assert timing.interpolate(SLEWS, LOADS, VALUES, 0.55, 0.01) == pytest.approx((5.0 + 17.0) / 2)


@pytest.mark.parametrize("slews, loads, values", [
    (SLEWS, LOADS, VALUES[:2]),
    ([0.01, 0.01, 1.0], LOADS, VALUES),
    (SLEWS, LOADS, [row[:] for row in VALUES[:2]] + [[1.0, math.nan, 1.0, 1.0]]),
    ([0.01], [0.001], [[1.0]]),
])
def test_garbled_tables_raise(slews, loads, values):
    with pytest.raises(TimingError):
        timing.interpolate(slews, loads, values, 0.05, 0.005)


# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert timing.worst([0.10, 0.12]) == (0.12, 1)
    assert timing.worst([0.12, 0.10]) == (0.12, 0)


def test_worst_of_negative_delays():
    assert timing.worst([-0.05, -0.09]) == (-0.05, 0)
    assert timing.worst([-0.09, -0.05]) == (-0.05, 1)


def test_worst_tie_keeps_the_first():
    assert timing.worst([0.2, 0.2, 0.1]) == (0.2, 0)


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.inf]])
def test_worst_refuses_missing_or_garbled_values(values):
    with pytest.raises(TimingError):
        timing.worst(values)


# ------------------------------------------------------------------------------
# Point plans
# ------------------------------------------------------------------------------

def test_ci_subset_holds_the_last_interval_of_each_axis():
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
    loads = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
    chosen = timing.centres(slews, loads, subset=True)
    assert len(chosen) == 8
    assert any(i == len(slews) - 2 for _, _, i, _ in chosen)
    assert any(j == len(loads) - 2 for _, _, _, j in chosen)
    assert (0.75, 0.15, 5, 6) in chosen


def test_full_check_takes_every_centre():
    chosen = timing.centres([0.1, 0.2, 0.4], [0.01, 0.02, 0.04, 0.08], subset=False)
    assert len(chosen) == 2 * 3
    assert chosen[0][:2] == pytest.approx((0.15, 0.015))


def test_chunks_cover_every_point_once():
    items = list(range(131))
    parts = timing.chunks(items, 48)
    assert [item for part in parts for item in part] == items
    assert max(map(len, parts)) <= 48 and len(parts) == 3


def test_window_grows_with_load_and_ramp():
    edges = timing.Edges({"rise": 20e-12, "fall": 15e-12}, {"rise": 30e-12, "fall": 20e-12}, {}, True)
    heavy = timing.Edges({"rise": 2e-9, "fall": 1.5e-9}, {"rise": 3e-9, "fall": 2e-9}, {}, True)
    estimate = timing.Estimate((1e-15, 1e-12), (edges, heavy))
    light_window, light_step = estimate.window(10e-12, 1e-15)
    heavy_window, heavy_step = estimate.window(10e-12, 1e-12)
    assert light_window == pytest.approx(10e-12 + 2 * 20e-12 + 4 * 30e-12 + 50e-12)
    assert heavy_window > 20 * light_window
    assert light_step == pytest.approx(20e-12 / 50)
    slow_window, slow_step = estimate.window(8e-9, 1e-15)
    assert slow_window > 8e-9 and slow_step == pytest.approx(8e-9 / 50)

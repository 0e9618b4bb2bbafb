# ==============================================================================
# test_refine.py
# Tests of the midpoint check that refines index lists
# ==============================================================================

import math

import pytest

from robustmargin.methods import refine

SLEWS = [0.1, 0.2, 0.4, 0.8]
LOADS = [0.01, 0.02, 0.04]


def test_plane_needs_no_point():
    def plane(slew, load):
        return 0.5 + 2.0 * slew + 30.0 * load
    assert refine.additions(SLEWS, LOADS, [plane])[:2] == ([], [])


def test_curve_in_slew_splits_the_slew_intervals_that_miss():
    # Midpoint error of s**2 over [a, b] is (b - a)**2 / 4, against 5 % of the value
    def curve(slew, load):
        return 1.0 + 4.0 * slew * slew + 10.0 * load
    add_slews, add_loads, worst = refine.additions(SLEWS, LOADS, [curve])
    assert add_slews == [1, 2] and add_loads == []
    assert worst == pytest.approx(0.16 / ((1.0 + 4.0 * 0.36 + 0.1) * 0.05), rel=1e-6)


def test_half_bound_is_the_limit():
    # Errors just under and just over half of the 2 ps floor
    def make(bump):
        def value(slew, load):
            middle = any(abs(load - mid) < 1e-12 for mid in (0.015, 0.03))
            return 0.010 + (bump if middle else 0.0)
        return value
    assert refine.additions(SLEWS, LOADS, [make(0.00099)])[1] == []
    assert refine.additions(SLEWS, LOADS, [make(0.00101)])[1] == [0, 1]


def twist(slew, load):
    """Zero on every line of an even grid, largest at the cell centres."""
    return 0.5 * math.sin(math.pi * (slew - 0.1) / 0.1) * math.sin(math.pi * (load - 0.01) / 0.01)


def test_centre_only_error_splits_both_axes_on_a_tie():
    even_slews, even_loads = [0.1, 0.2, 0.3], [0.01, 0.02, 0.03]
    add_slews, add_loads, _ = refine.additions(even_slews, even_loads, [lambda s, l: 1.0 + twist(s, l)])
    assert add_slews == [0, 1] and add_loads == [0, 1]


def test_centre_only_error_splits_the_worse_axis():
    # A slew curve under half the bound decides which axis takes the point
    even_slews, even_loads = [0.1, 0.2, 0.3], [0.01, 0.02, 0.03]
    add_slews, add_loads, _ = refine.additions(even_slews, even_loads, [lambda s, l: 1.0 + twist(s, l) + 8.0 * s * s])
    assert add_slews == [0, 1] and add_loads == []


def test_worst_over_tables_in_both_orders():
    def flat(slew, load):
        return 1.0

    def curved(slew, load):
        return 1.0 + 4.0 * slew * slew
    assert refine.additions(SLEWS, LOADS, [flat, curved])[:2] == refine.additions(SLEWS, LOADS, [curved, flat])[:2]
    assert refine.additions(SLEWS, LOADS, [flat, curved])[0] == [1, 2]


def test_midpoints_are_rounded_and_sorted():
    assert refine.midpoints([0.01, 0.0281727, 0.0793701], [1]) == [0.01, 0.0281727, 0.0537714, 0.0793701]

# ==============================================================================
# test_unseen.py
# Tests of the unseen-point judgement
# ==============================================================================

import math

import pytest

from robustmargin import unseen
from robustmargin.unseen import UnseenError


def test_bound_is_five_percent_above_forty_ps():
    assert unseen.allowed(1.0) == pytest.approx(0.05)
    assert unseen.allowed(-1.0) == pytest.approx(0.05)
    assert unseen.allowed(0.010) == pytest.approx(0.002)
    assert unseen.allowed(0.040) == pytest.approx(0.002)


@pytest.mark.parametrize("table, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_just_inside_and_just_past_five_percent(table, passed):
    assert unseen.judge([(1.0, 0.01, 1.0, table)]).passed is passed


@pytest.mark.parametrize("table, passed", [(0.01199, True), (0.01201, False), (0.00801, True), (0.00799, False)])
def test_just_inside_and_just_past_two_ps(table, passed):
    assert unseen.judge([(1.0, 0.01, 0.010, table)]).passed is passed


def test_worst_point_is_picked_in_both_orders():
    small = (0.1, 0.001, 1.0, 1.01)
    large = (0.2, 0.002, 1.0, 1.04)
    for points in ([small, large], [large, small]):
        worst = unseen.judge(points)
        assert worst.slew == 0.2 and worst.error == pytest.approx(0.04)
        assert worst.passed


def test_worst_is_by_share_of_the_bound_not_by_size():
    # 3 ps on a 20 ps delay misses, 30 ps on a 1 ns delay does not
    short = (0.1, 0.001, 0.020, 0.023)
    long = (0.2, 0.002, 1.000, 1.030)
    for points in ([short, long], [long, short]):
        worst = unseen.judge(points)
        assert worst.simulated == 0.020 and not worst.passed
        assert worst.percent == pytest.approx(15.0)


def test_one_miss_among_passes_fails_the_table():
    points = [(0.1, 0.001, 1.0, 1.0)] * 5 + [(0.3, 0.003, 1.0, 1.2)]
    assert not unseen.judge(points).passed


@pytest.mark.parametrize("points", [[], [(0.1, 0.001, 1.0)], [(0.1, 0.001, math.nan, 1.0)], [(0.1, 0.001, 1.0, "x")]])
def test_missing_or_garbled_points_raise(points):
    with pytest.raises((UnseenError, ValueError)):
        unseen.judge(points)

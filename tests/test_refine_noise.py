# ==============================================================================
# test_refine_noise.py
# Tests of the N-dimensional midpoint check that refines noise index lists
# ==============================================================================

import itertools
import math

import pytest

from robustmargin.methods import noise, refine, timing
from robustmargin.methods.timing import middles

WIDTHS = [0.02, 0.04, 0.07, 0.12]
SHARES = [0.0, 0.5, 0.75, 1.0]
LOADS  = [0.001, 0.01, 0.05]
AXES   = [WIDTHS, SHARES, LOADS]
CENTRES = [middles(WIDTHS), refine.share_middles(SHARES), middles(LOADS)]


def flat_bound(value):
    """A bound of 10 mV at every value, so that ratios are errors in units of 10 mV."""
    return 0.01


def curved_in_shares(k):
    # The midpoint error of k s**2 over [a, b] is k (b - a)**2 / 4
    def value(point):
        width, share, load = point
        return 0.3 + k * share * share + 0.1 * width + 2.0 * load
    return value


# ------------------------------------------------------------------------------
# Midpoints of shares
# ------------------------------------------------------------------------------

def test_share_middles_and_with_middles():
    assert refine.share_middles(SHARES) == [0.25, 0.625, 0.875]
    assert refine.with_middles(SHARES, [0, 2]) == [0.0, 0.25, 0.5, 0.75, 0.875, 1.0]
    assert refine.with_middles(SHARES, []) == SHARES


# ------------------------------------------------------------------------------
# Splits
# ------------------------------------------------------------------------------

def test_multilinear_function_needs_no_split():
    def multilinear(point):
        width, share, load = point
        return 0.3 + 2.0 * width + 0.7 * share + 5.0 * load + 3.0 * width * share + 40.0 * width * share * load
    chosen, worst = refine.additions_nd(AXES, CENTRES, [multilinear], noise.allowed_height)
    assert chosen == [[], [], []]
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_curve_in_shares_splits_the_share_intervals_that_miss():
    # 0.2 * 0.5**2 / 4 = 12.5 mV on the first share interval, and
    # 0.2 * 0.25**2 / 4 = 3.125 mV on the others, against 10 mV
    intervals, centres = refine.errors_nd(AXES, CENTRES, curved_in_shares(0.2), flat_bound)
    assert intervals[1] == pytest.approx([1.25, 0.3125, 0.3125], rel=1e-9)
    assert intervals[0] == pytest.approx([0.0] * 3, abs=1e-9)
    assert intervals[2] == pytest.approx([0.0] * 2, abs=1e-9)
    # The centre of a cell misses by as much as its share interval
    assert len(centres) == 3 * 3 * 2
    assert all(found == pytest.approx([1.25, 0.3125, 0.3125][cell[1]], rel=1e-9) for cell, found in centres.items())
    chosen, worst = refine.additions_nd(AXES, CENTRES, [curved_in_shares(0.2)], flat_bound)
    assert chosen == [[], [0], []]
    assert worst == pytest.approx(1.25, rel=1e-9)


def test_curve_in_widths_against_the_height_bound():
    # On [0.07, 0.12]: 20 * 0.05**2 / 4 = 12.5 mV against 5 % of 0.3805 V;
    # on [0.04, 0.07]: 4.5 mV against the 15 mV floor at 0.2605 V
    def curve(point):
        width, share, load = point
        return 0.2 + 20.0 * width * width
    intervals, _ = refine.errors_nd(AXES, CENTRES, curve, noise.allowed_height)
    assert intervals[0] == pytest.approx([0.002 / 0.015, 0.0045 / 0.015, 0.0125 / 0.019025], rel=1e-6)
    chosen, worst = refine.additions_nd(AXES, CENTRES, [curve], noise.allowed_height)
    assert chosen == [[2], [], []]
    assert worst == pytest.approx(0.0125 / 0.019025, rel=1e-6)


@pytest.mark.parametrize("ratio, split", [(0.499, []), (0.501, [0])])
def test_half_bound_is_the_limit(ratio, split):
    # The first share interval misses by 6.25 k of the bound, at its edges and centres
    chosen, worst = refine.additions_nd(AXES, CENTRES, [curved_in_shares(ratio / 6.25)], flat_bound)
    assert chosen == [[], split, []]
    assert worst == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("bump, split", [(0.00499, []), (0.00501, [0])])
def test_half_bound_is_the_limit_of_an_edge_alone(bump, split):
    # Only the edge midpoints of the first share interval miss, the cell centres
    # do not, so the interval decides alone
    def value(point):
        width, share, load = point
        return 0.3 + (bump if share == 0.25 and width in WIDTHS and load in LOADS else 0.0)
    intervals, centres = refine.errors_nd(AXES, CENTRES, value, flat_bound)
    assert max(centres.values()) == 0.0
    assert intervals[1] == pytest.approx([bump / 0.01, 0.0, 0.0])
    chosen, worst = refine.additions_nd(AXES, CENTRES, [value], flat_bound)
    assert chosen == [[], split, []]
    assert worst == pytest.approx(bump / 0.01)


def test_worst_over_tables_in_both_orders():
    def flat(point):
        return 0.3
    first = refine.additions_nd(AXES, CENTRES, [flat, curved_in_shares(0.2)], flat_bound)
    second = refine.additions_nd(AXES, CENTRES, [curved_in_shares(0.2), flat], flat_bound)
    assert first[0] == second[0] == [[], [0], []]
    assert first[1] == pytest.approx(second[1])


EVEN = [[0.1, 0.2, 0.3], [0.0, 0.5, 1.0], [0.01, 0.02, 0.03]]
EVEN_CENTRES = [middles(EVEN[0]), refine.share_middles(EVEN[1]), middles(EVEN[2])]


def twist(point):
    """Zero on every edge of an even grid, largest at the cell centres."""
    width, share, load = point
    return (0.5 * math.sin(math.pi * (width - 0.1) / 0.1) * math.sin(math.pi * share / 0.5)
            * math.sin(math.pi * (load - 0.01) / 0.01))


def test_centre_only_error_splits_every_axis():
    chosen, worst = refine.additions_nd(EVEN, EVEN_CENTRES, [lambda point: 1.0 + twist(point)], flat_bound)
    assert chosen == [[0, 1], [0, 1], [0, 1]]
    assert worst == pytest.approx(50.0, rel=1e-9)


def test_centre_only_error_splits_the_worse_axis():
    # A share curve at 0.3 of the bound, over a quarter, takes the point
    def value(point):
        return 1.0 + 0.1 * twist(point) + 0.048 * point[1] ** 2
    chosen, _ = refine.additions_nd(EVEN, EVEN_CENTRES, [value], flat_bound)
    assert chosen == [[], [0, 1], []]


# ------------------------------------------------------------------------------
# Two dimensions agree with the timing check
# ------------------------------------------------------------------------------

SLEWS = [0.1, 0.2, 0.4, 0.8]
TIMING_LOADS = [0.01, 0.02, 0.04]


@pytest.mark.parametrize("function", [
    lambda slew, load: 0.5 + 2.0 * slew + 30.0 * load,
    lambda slew, load: 1.0 + 4.0 * slew * slew + 10.0 * load,
    lambda slew, load: 1.0 + 0.5 * math.sin(math.pi * (slew - 0.1) / 0.1) * math.sin(math.pi * (load - 0.01) / 0.01),
    lambda slew, load: (1.0 + 0.5 * math.sin(math.pi * (slew - 0.1) / 0.1) * math.sin(math.pi * (load - 0.01) / 0.01)
                        + 700.0 * load * load),
], ids=["plane", "curve", "twist", "twist-and-load-curve"])
def test_two_dimensions_split_as_the_timing_check(function):
    slews, loads, worst = refine.additions(SLEWS, TIMING_LOADS, [function])
    chosen, found = refine.additions_nd([SLEWS, TIMING_LOADS], [middles(SLEWS), middles(TIMING_LOADS)],
                                        [lambda point: function(*point)], timing.allowed)
    assert chosen == [slews, loads]
    assert found == pytest.approx(worst, rel=1e-12, abs=1e-12)


# ------------------------------------------------------------------------------
# Points read
# ------------------------------------------------------------------------------

SMALL = [[0.02, 0.04, 0.07], [0.0, 0.5, 1.0], [0.001, 0.01]]
SMALL_CENTRES = [[0.03, 0.055], [0.25, 0.75], [0.0055]]


def test_needed_on_3_by_3_by_2_axes_holds_55_points_in_a_fixed_order():
    assert [middles(SMALL[0]), refine.share_middles(SMALL[1]), middles(SMALL[2])] == SMALL_CENTRES
    found = refine.needed(SMALL, SMALL_CENTRES)

    # 18 grid points, 12 + 12 + 9 edge midpoints and 4 cell centres
    grid = set(itertools.product(*SMALL))
    edges = (set(itertools.product(SMALL_CENTRES[0], SMALL[1], SMALL[2]))
             | set(itertools.product(SMALL[0], SMALL_CENTRES[1], SMALL[2]))
             | set(itertools.product(SMALL[0], SMALL[1], SMALL_CENTRES[2])))
    centres = list(itertools.product(*SMALL_CENTRES))
    assert len(found) == len(set(found)) == 55
    assert set(found) == grid | edges | set(centres)

    # Along the widths first, at the first share and load; the centres last
    assert found[:7] == [(0.02, 0.0, 0.001), (0.04, 0.0, 0.001), (0.03, 0.0, 0.001),
                         (0.07, 0.0, 0.001), (0.055, 0.0, 0.001), (0.02, 0.0, 0.01), (0.04, 0.0, 0.01)]
    assert found[-4:] == centres
    assert refine.needed(SMALL, SMALL_CENTRES) == found


def test_needed_holds_every_point_that_the_check_reads():
    read = []

    def value(point):
        read.append(point)
        return 1.0
    refine.additions_nd(SMALL, SMALL_CENTRES, [value], flat_bound)
    assert set(read) == set(refine.needed(SMALL, SMALL_CENTRES))


# ------------------------------------------------------------------------------
# Committed noise lists
# ------------------------------------------------------------------------------

def test_written_noise_lists_read_back(tmp_path):
    from robustmargin.methods import noise
    path = tmp_path / "noise_grids.toml"
    heights = {region.name: [0.0, 0.5, 0.75, 1.0] if not region.beyond else [0.0, 1.0] for region in noise.REGIONS}
    found = refine.NoiseRefinement("sky130_fd_sc_hd__o21ai_2", "ss_125C_1v60", "B1", [0.02, 0.04, 1.0],
                                   [0.0005, 0.01], heights, 0.45, 3, True)
    refine.write_noise([found], "test run", path)
    grid = noise.grids(path)["sky130_fd_sc_hd__o21ai_2", "ss_125C_1v60", "B1"]
    assert grid.widths == (0.02, 0.04, 1.0) and grid.loads == (0.0005, 0.01)
    assert grid.heights == {name: tuple(values) for name, values in heights.items()}
    text = path.read_text()
    assert "Last written by run test run." in text
    assert "# run test run: 3 widths by 2 loads, worst midpoint error 0.45 of the bound after 3 iterations\n" in text
    assert "grow no axis" not in text

    # A second pin merges, and the first keeps its note
    other = refine.NoiseRefinement("sky130_fd_sc_hd__o21ai_2", "ss_125C_1v60", "A2", [0.02, 1.0],
                                   [0.0005, 0.01], heights, 1.3, 2, False, "propagated_noise_width_low A1=0 B1=1")
    refine.write_noise([other], "second run", path)
    assert len(noise.grids(path)) == 2
    text = path.read_text()
    assert "0.45 of the bound after 3 iterations\n" in text
    assert (f"# run second run: 2 widths by 2 loads, worst midpoint error 1.30 of the bound after 2 iterations, "
            f"not converged, stopped at the axis limit of {refine.MOST_INDEX} points by propagated_noise_width_low "
            f"A1=0 B1=1\n") in text

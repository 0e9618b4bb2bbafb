# ==============================================================================
# test_noise.py
# Tests of the immunity search, output bumps, height axes and noise grids
# ==============================================================================

import itertools
import math

import numpy as np
import pytest

from robustmargin import cells
from robustmargin.methods import noise, search
from robustmargin.methods.noise import NoiseError
from robustmargin.methods.search import Immunity, SearchError

VDD   = 1.6
LIMIT = 1.6
STEP  = 0.001
PS    = 1e-12
NS    = 1e-9

# Steps after the limit: the bracket halves from LIMIT until it is under STEP
STEPS = math.ceil(math.log2(LIMIT / STEP))


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def threshold_fails(thresholds, calls):
    """A search step that fails each key at or above its threshold, and logs every step."""
    def fails(heights):
        calls.append(dict(heights))
        return {key: height >= thresholds[key] for key, height in heights.items()}
    return fails


@pytest.mark.parametrize("middle", [0.8, 0.4, 1.2, 0.1])
@pytest.mark.parametrize("offset", [-1e-6, +1e-6])
def test_bisection_ends_within_one_resolution_above_the_threshold(middle, offset):
    # 0.8 is the first midpoint, 0.4 and 1.2 the second, 0.1 the fourth
    threshold = middle + offset
    calls = []
    found = search.bisect(["key"], threshold_fails({"key": threshold}, calls), LIMIT, STEP)
    assert found["key"].bound is False
    assert threshold <= found["key"].height < threshold + STEP
    assert len(calls) == 1 + STEPS


def test_bisection_by_hand_on_both_sides_of_the_first_midpoint():
    # Just below 0.8 the failing midpoint is kept; just above, the bracket
    # closes on 0.8 from above in steps of 1.6 / 2**11
    calls = []
    thresholds = {"below": 0.8 - 1e-9, "above": 0.8 + 1e-9}
    found = search.bisect(["below", "above"], threshold_fails(thresholds, calls), LIMIT, STEP)
    assert found["below"] == Immunity(0.8, False)
    assert found["above"].height == pytest.approx(0.8 + 1.6 / 2 ** 11, abs=1e-12)
    assert STEPS == 11 and len(calls) == 12


def test_limit_is_simulated_first_for_every_key_and_then_all_keys_step_together():
    calls = []
    thresholds = {"a": 0.3, "b": 1.1, "c": 0.95}
    search.bisect(["a", "b", "c"], threshold_fails(thresholds, calls), LIMIT, STEP)
    assert calls[0] == {"a": LIMIT, "b": LIMIT, "c": LIMIT}
    assert calls[1] == {"a": 0.8, "b": 0.8, "c": 0.8}
    assert all(set(step) == {"a", "b", "c"} for step in calls[1:])
    assert len(calls) == 1 + STEPS


def test_key_that_does_not_fail_at_the_limit_is_a_bound():
    calls = []
    thresholds = {"never": LIMIT + 1e-9, "once": 0.5}
    found = search.bisect(["never", "once"], threshold_fails(thresholds, calls), LIMIT, STEP)
    assert found["never"] == Immunity(LIMIT, True)
    assert found["once"].bound is False and 0.5 <= found["once"].height < 0.5 + STEP
    # The bound is not simulated again
    assert all("never" not in step for step in calls[1:])


def test_every_key_a_bound_takes_one_step():
    calls = []
    found = search.bisect(["a", "b"], threshold_fails({"a": 2.0, "b": 3.0}, calls), LIMIT, STEP)
    assert found == {"a": Immunity(LIMIT, True), "b": Immunity(LIMIT, True)}
    assert len(calls) == 1


def test_threshold_at_the_limit_fails_there():
    found = search.bisect(["key"], threshold_fails({"key": LIMIT}, []), LIMIT, STEP)
    assert found["key"].bound is False
    assert LIMIT - STEP < found["key"].height <= LIMIT


def test_repeated_keys_are_searched_once():
    calls = []
    found = search.bisect(["a", "a", "b"], threshold_fails({"a": 0.3, "b": 0.6}, calls), LIMIT, STEP)
    assert set(found) == {"a", "b"}
    assert calls[0] == {"a": LIMIT, "b": LIMIT}


class RunFailed(Exception):
    pass


@pytest.mark.parametrize("failing_call", [0, 3])
def test_run_that_fails_propagates_and_returns_nothing(failing_call):
    calls = []
    inner = threshold_fails({"a": 0.3, "b": 0.9}, calls)

    def fails(heights):
        if len(calls) == failing_call:
            raise RunFailed("ngspice run failed")
        return inner(heights)

    found = "not set"
    with pytest.raises(RunFailed):
        found = search.bisect(["a", "b"], fails, LIMIT, STEP)
    assert found == "not set"
    assert len(calls) == failing_call


@pytest.mark.parametrize("failing_call", [0, 2])
def test_step_that_leaves_out_a_key_raises(failing_call):
    calls = []
    inner = threshold_fails({"a": 0.3, "b": 0.9}, calls)

    def fails(heights):
        answers = inner(heights)
        if len(calls) == failing_call + 1:
            del answers["b"]
        return answers

    with pytest.raises(SearchError, match="'b'"):
        search.bisect(["a", "b"], fails, LIMIT, STEP)


@pytest.mark.parametrize("limit", [0.0, -1.6, math.nan, math.inf, -math.inf])
def test_limit_that_is_not_a_positive_number_raises(limit):
    calls = []
    with pytest.raises(SearchError, match="limit"):
        search.bisect(["key"], threshold_fails({"key": 0.5}, calls), limit, STEP)
    assert calls == []


# ------------------------------------------------------------------------------
# Immunity of each side state
# ------------------------------------------------------------------------------

def o21ai_b1(region_name="low"):
    """The sets of o21ai_2 B1's three side states in one region."""
    return [side for side in noise.sets_of(cells.cell("o21ai_2"), "B1") if side.region.name == region_name]


@pytest.mark.parametrize("order", [(0.62, 0.55), (0.55, 0.62)])
def test_immunity_of_each_side_state_stays_its_own_in_both_orders(order):
    # Neither table takes the other state's lower value
    first, second = o21ai_b1()[:2]
    found = {(first, 0.2, 0.001): Immunity(order[0], False), (second, 0.2, 0.001): Immunity(order[1], False)}
    assert noise.immunity_table(first, [0.2], [0.001], found) == {"values": [[order[0]]], "bound": [[False]]}
    assert noise.immunity_table(second, [0.2], [0.001], found) == {"values": [[order[1]]], "bound": [[False]]}


def test_immunity_table_runs_over_widths_then_loads():
    chosen, = o21ai_b1()[:1]
    widths, loads = [0.02, 0.2, 1.0], [0.001, 0.01]
    found = {(chosen, width, load): Immunity(0.5 + width + load, width == 0.02 and load == 0.01)
             for width in widths for load in loads}
    table = noise.immunity_table(chosen, widths, loads, found)
    assert table["values"] == [[0.521, 0.53], [0.701, 0.71], [1.501, 1.51]]
    assert table["bound"] == [[False, True], [False, False], [False, False]]


@pytest.mark.parametrize("entry", [None, Immunity(math.nan, False), Immunity(math.inf, False)],
                         ids=["missing", "nan", "inf"])
def test_immunity_table_refuses_missing_or_garbled_entries(entry):
    first, second = o21ai_b1()[:2]
    found = {(first, 0.2, 0.001): Immunity(0.6, False), (second, 0.2, 0.001): Immunity(0.5, False)}
    if entry is None:
        del found[first, 0.2, 0.001]
    else:
        found[first, 0.2, 0.001] = entry
    with pytest.raises((NoiseError, KeyError)):
        noise.immunity_table(first, [0.2], [0.001], found)


# ------------------------------------------------------------------------------
# Output bumps
# ------------------------------------------------------------------------------

def trace(corners, samples=3001):
    """A trace sampled every ps through piecewise-linear corners given as (sample, volts)."""
    time = np.arange(samples) * PS
    at, volts = zip(*corners)
    return time, np.interp(time, np.array(at) * PS, volts)


def high_dip(bottom):
    """A high output with a triangular dip from 1 ns to 1.4 ns, deepest at 1.2 ns."""
    return trace([(0, VDD), (1000, VDD), (1200, bottom), (1400, VDD), (3000, VDD)])


def test_high_output_that_dips_below_half_fails():
    time, vout = high_dip(0.7)
    bump = noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)
    assert bump.failed and bump.complete
    assert math.isnan(bump.height) and math.isnan(bump.width)


def test_high_output_that_dips_to_half_fails():
    time, vout = high_dip(0.8)
    assert noise.judge_output(time, vout, VDD, 1, 0.8).failed


def test_high_output_that_dips_to_0v9_holds_by_hand():
    # A 0.7 V dip of a 0.2 ns slope each side is 0.35 V deep at 1.1 and 1.3 ns
    time, vout = high_dip(0.9)
    bump = noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)
    assert not bump.failed and bump.complete
    assert bump.height == pytest.approx(0.7, rel=1e-6)
    assert bump.width == pytest.approx(0.2, rel=1e-6)
    assert 199 <= bump.samples <= 201 and bump.resolved


def test_overshoot_beyond_the_own_rail_is_not_the_bump():
    # 0.5 V above vdd at 0.6 ns, then a 0.3 V dip from 1 ns to 1.3 ns
    time, vout = trace([(0, VDD), (500, VDD), (600, VDD + 0.5), (700, VDD),
                        (1000, VDD), (1150, VDD - 0.3), (1300, VDD), (3000, VDD)])
    bump = noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)
    assert not bump.failed and bump.complete
    assert bump.height == pytest.approx(0.3, rel=1e-6)
    assert bump.width == pytest.approx(0.15, rel=1e-6)
    # Samples at half the dip or deeper, 1.075 to 1.225 ns, and none of the overshoot
    assert 149 <= bump.samples <= 151


def test_low_output_bumping_up_by_hand():
    time, vout = trace([(0, 0.0), (1000, 0.0), (1100, 0.4), (1200, 0.0), (3000, 0.0)])
    bump = noise.judge_output(time, vout, VDD, 0, 0.5 * VDD)
    assert not bump.failed and bump.complete
    assert bump.height == pytest.approx(0.4, rel=1e-6)
    assert bump.width == pytest.approx(0.1, rel=1e-6)


def test_low_output_bumping_past_half_fails():
    time, vout = trace([(0, 0.0), (1000, 0.0), (1100, 0.85), (1200, 0.0), (3000, 0.0)])
    assert noise.judge_output(time, vout, VDD, 0, 0.5 * VDD).failed


def test_low_output_undershoot_is_not_the_bump():
    # Below ground first, larger than the bump up that follows
    time, vout = trace([(0, 0.0), (400, 0.0), (500, -0.5), (600, 0.0),
                        (1000, 0.0), (1100, 0.2), (1200, 0.0), (3000, 0.0)])
    bump = noise.judge_output(time, vout, VDD, 0, 0.5 * VDD)
    assert bump.height == pytest.approx(0.2, rel=1e-6)
    assert bump.width == pytest.approx(0.1, rel=1e-6)


def test_output_without_a_bump_is_no_bump_and_resolved():
    # No bump has no width to resolve, so it never runs again
    time, vout = trace([(0, VDD), (3000, VDD)])
    bump = noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)
    assert bump == noise.Bump(False, 0.0, 0.0, 0, True)
    assert bump.resolved


def test_bump_still_above_half_height_at_the_end_is_incomplete():
    # 0.7 V deep at 1.2 ns, and still 0.4 V deep at the end. The parabola
    # through 1199, 1200 and 1201 ps has slopes 7/2000 and -1/6000 V/ps, so
    # its vertex lies (1/600)**2 / (4 * 11/6000) = 1/2640 V below the corner
    time, vout = trace([(0, VDD), (1000, VDD), (1200, 0.9), (3000, 1.2)])
    bump = noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)
    assert not bump.failed and not bump.complete
    assert not bump.resolved
    assert bump.height == pytest.approx(0.7 + 1 / 2640, rel=1e-9)


def test_low_bump_still_above_half_height_at_the_end_is_incomplete():
    time, vout = trace([(0, 0.0), (1000, 0.0), (1100, 0.4), (3000, 0.25)])
    bump = noise.judge_output(time, vout, VDD, 0, 0.5 * VDD)
    assert not bump.failed and not bump.complete


def with_nan(values, at=1500):
    values = values.copy()
    values[at] = math.nan
    return values


@pytest.mark.parametrize("time, vout", [
    (high_dip(0.9)[0], with_nan(high_dip(0.9)[1])),
    (high_dip(0.9)[0], with_nan(high_dip(0.9)[1], 0)),
    (with_nan(high_dip(0.9)[0]), high_dip(0.9)[1]),
    (np.array([0.0, 1.0]) * NS, np.array([VDD, VDD])),
    (np.array([]), np.array([])),
    (np.arange(5) * PS, np.full(4, VDD)),
], ids=["nan-in-vout", "nan-first", "nan-in-time", "two-samples", "empty", "unequal-lengths"])
def test_garbled_trace_raises(time, vout):
    with pytest.raises(NoiseError):
        noise.judge_output(time, vout, VDD, 1, 0.5 * VDD)


# ------------------------------------------------------------------------------
# Height axes and bounds
# ------------------------------------------------------------------------------

IMMUNITY = [[0.9, 0.8], [0.7, 1.0], [0.75, 1.2]]


def test_height_axis_from_a_tenth_of_vdd_to_95_percent_of_the_lowest_immunity():
    # 0.16 V to 0.95 * 0.7 = 0.665 V
    axis = noise.height_axis(IMMUNITY, VDD, [0, 0.25, 0.5, 1])
    assert axis == pytest.approx([0.16, 0.28625, 0.4125, 0.665], abs=1e-12)


def test_height_axis_at_uneven_shares():
    axis = noise.height_axis([[1.2]], VDD, [0, 0.1, 0.7, 1])
    # 0.16 V to 1.14 V, a span of 0.98 V
    assert axis == pytest.approx([0.16, 0.258, 0.846, 1.14], abs=1e-12)


@pytest.mark.parametrize("shares", [[0.1, 0.5, 1], [0, 0.5, 0.9], [0, 0.5, 0.5, 1], [0, 0.6, 0.4, 1],
                                    [1, 0], [0], [1]])
def test_height_shares_that_do_not_rise_from_0_to_1_raise(shares):
    with pytest.raises(NoiseError, match="shares"):
        noise.height_axis(IMMUNITY, VDD, shares)


def test_immunity_too_low_for_a_height_axis_raises():
    # 0.95 of 0.168 V is 0.1596 V, under 0.16 V; 0.95 of 0.169 V is 0.16055 V
    low = [[0.9, 0.168], [0.7, 1.0]]
    with pytest.raises(NoiseError, match="immunity"):
        noise.height_axis(low, VDD, [0, 1])
    assert noise.height_axis([[0.9, 0.169]], VDD, [0, 1]) == pytest.approx([0.16, 0.16055], abs=1e-12)


def test_allowed_height_just_past_each_limit():
    # 5 % equals the 15 mV floor at 0.3 V
    assert noise.allowed_height(0.2999) == 0.015
    assert noise.allowed_height(0.3001) == pytest.approx(0.015005)
    assert noise.allowed_height(0.0) == 0.015
    assert noise.allowed_height(-0.5) == pytest.approx(0.025)
    assert noise.allowed_height(1.2) == pytest.approx(0.06)


def test_allowed_width_just_past_each_limit():
    # 5 % equals the 2 ps floor at 0.04 ns
    assert noise.allowed_width(0.0399) == 0.002
    assert noise.allowed_width(0.0401) == pytest.approx(0.002005)
    assert noise.allowed_width(0.0) == 0.002
    assert noise.allowed_width(0.5) == pytest.approx(0.025)


# ------------------------------------------------------------------------------
# Committed grids
# ------------------------------------------------------------------------------

GOOD_GRID = """\
["o21ai_2@ss_125C_1v60/B1"]
# 3 widths by 2 loads
widths = [0.02, 0.1, 0.5]
loads = [0.001, 0.01]
heights_low = [0, 0.5, 1]
heights_high = [0, 0.25, 1]
heights_below_low = [0, 1]
heights_above_high = [0, 0.5, 0.75, 1]
"""


def write_grid(tmp_path, text):
    path = tmp_path / "noise_grids.toml"
    path.write_text(text)
    return path


def test_good_grid_reads(tmp_path):
    found = noise.grids(write_grid(tmp_path, GOOD_GRID))
    assert list(found) == [(cells.PREFIX + "o21ai_2", "ss_125C_1v60", "B1")]
    grid = found[cells.PREFIX + "o21ai_2", "ss_125C_1v60", "B1"]
    assert grid.widths == (0.02, 0.1, 0.5) and grid.loads == (0.001, 0.01)
    assert grid.heights == {"low": (0, 0.5, 1), "high": (0, 0.25, 1), "below_low": (0, 1),
                            "above_high": (0, 0.5, 0.75, 1)}


def test_two_pins_read(tmp_path):
    second = GOOD_GRID.replace("/B1", "/A1").replace("[0.02, 0.1, 0.5]", "[0.02, 0.2]")
    found = noise.grids(write_grid(tmp_path, GOOD_GRID + "\n" + second))
    assert found[cells.PREFIX + "o21ai_2", "ss_125C_1v60", "A1"].widths == (0.02, 0.2)
    assert found[cells.PREFIX + "o21ai_2", "ss_125C_1v60", "B1"].widths == (0.02, 0.1, 0.5)


@pytest.mark.parametrize("old, new", [
    ("heights_below_low = [0, 1]\n", ""),
    ("/B1", "/C1"),
    ("/B1", ""),
    ("o21ai_2@", "o21ai_3@"),
    ("@ss_125C_1v60", "@ss_125C"),
    ("widths = [0.02, 0.1, 0.5]", "widths = [0.02, 0.5, 0.1]"),
    ("widths = [0.02, 0.1, 0.5]", "widths = [0.02]"),
    ("widths = [0.02, 0.1, 0.5]", "widths = [0, 0.1, 0.5]"),
    ("loads = [0.001, 0.01]", "loads = [0.01, 0.001]"),
    ("heights_high = [0, 0.25, 1]", "heights_high = [0, 0.25, 0.9]"),
    ("heights_high = [0, 0.25, 1]", "heights_high = [0.1, 0.25, 1]"),
    ("heights_high = [0, 0.25, 1]", "heights_high = [0, 0.5, 0.25, 1]"),
    ("heights_high = [0, 0.25, 1]", "heights_high = [0, 0.25, 1]\nheights_middle = [0, 1]"),
], ids=["missing-heights", "unknown-pin", "no-pin", "unknown-cell", "garbled-corner", "falling-widths",
        "one-width", "zero-width", "falling-loads", "shares-end-short", "shares-start-late",
        "shares-fall", "unknown-key"])
def test_misspelt_grid_entry_raises(tmp_path, old, new):
    assert old in GOOD_GRID
    with pytest.raises(NoiseError):
        noise.grids(write_grid(tmp_path, GOOD_GRID.replace(old, new)))


def test_missing_grid_file_raises(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        noise.grids(tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

# Y = !((A1 | A2) & B1), written out row by row
O21AI = {(0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
         (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 0}
O21AI_PINS = ("A1", "A2", "B1")


def following(pin):
    """Side states of the truth table under which Y changes with pin."""
    at = O21AI_PINS.index(pin)
    others = [name for name in O21AI_PINS if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=2):
        rows = []
        for level in (0, 1):
            row = list(levels)
            row.insert(at, level)
            rows.append(O21AI[tuple(row)])
        if rows[0] != rows[1]:
            found.append(tuple(zip(others, levels)))
    return found


def test_o21ai_side_states_against_the_truth_table():
    cell = cells.cell("o21ai_2")
    b1 = [side.levels for side in noise.side_states(cell, "B1")]
    a1 = [side.levels for side in noise.side_states(cell, "A1")]
    assert b1 == following("B1") == [(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))]
    assert a1 == following("A1") == [(("A2", 0), ("B1", 1))]
    assert [side.levels for side in noise.side_states(cell, "A2")] == following("A2")


def test_output_rest_against_the_truth_table():
    cell = cells.cell("o21ai_2")
    for chosen in noise.sets_of(cell, "B1"):
        levels = dict(chosen.side.levels, B1=chosen.region.rest)
        assert chosen.output_rest == O21AI[tuple(levels[name] for name in O21AI_PINS)]
    assert len(noise.sets_of(cell, "B1")) == 3 * len(noise.REGIONS)


def test_three_state_cell_takes_the_enabled_state_and_each_data_state():
    # The data pin follows only with the driver on; the enable pin is
    # searched under each level of the data, one for each output level
    cell = cells.cell("ebufn_2")
    assert [side.levels for side in noise.side_states(cell, "A")] == [(("TE_B", 0),)]
    assert [side.levels for side in noise.side_states(cell, "TE_B")] == [(("A", 0),), (("A", 1),)]


def test_unknown_pin_raises():
    with pytest.raises(NoiseError):
        noise.side_states(cells.cell("o21ai_2"), "C1")


# ------------------------------------------------------------------------------
# Glitch waves
# ------------------------------------------------------------------------------

def bench():
    from robustmargin import kit
    return noise.Bench(kit.corner("ss_125C_1v60"), kit.header("ss_100C_1v60"))


@pytest.mark.parametrize("name, rest, peak", [
    ("low",        0.0, 0.3),
    ("high",       1.6, 1.3),
    ("below_low",  0.0, -0.3),
    ("above_high", 1.6, 1.9),
])
def test_wave_of_each_region_by_hand(name, rest, peak):
    # Rest until 20 ps, peak 100 ps later, back at rest 100 ps after that
    wave = bench().wave(noise.REGION[name], 0.1, 0.3)
    assert [time for time, _ in wave] == pytest.approx([0, 20e-12, 120e-12, 220e-12], abs=1e-18)
    assert [volts for _, volts in wave] == pytest.approx([rest, rest, peak, rest], abs=1e-12)
    assert noise.REGION[name].beyond == (not 0.0 <= peak <= VDD)


def test_regions_cover_each_rest_and_direction_once():
    assert sorted((region.rest, region.direction) for region in noise.REGIONS) == [(0, -1), (0, 1), (1, -1), (1, 1)]
    assert noise.REGION["above_high"].immunity == "noise_immunity_above_high"
    assert noise.REGION["below_low"].propagated("width") == "propagated_noise_width_below_low"


# ------------------------------------------------------------------------------
# Propagated tables of each side state
# ------------------------------------------------------------------------------

def two_sides(region_name="low"):
    return o21ai_b1(region_name)[:2]


@pytest.mark.parametrize("order", [(0.020, 0.030), (0.030, 0.020)])
def test_propagated_table_of_each_side_state_holds_its_own_bump_and_width_in_both_orders(order):
    # The larger bump of the two states is never taken over the other's
    first, second = two_sides()
    point = (0.2, 0.5, 0.001)
    found = {(first, point): noise.Bump(False, order[0], 0.11, 9, True),
             (second, point): noise.Bump(False, order[1], 0.22, 3, True)}
    table = noise.propagated_table(first, [0.2], [0.5], [0.001], found)
    assert table == {"heights": [0.5], "height": [[[order[0]]]], "width": [[[0.11]]], "unresolved": []}
    table = noise.propagated_table(second, [0.2], [0.5], [0.001], found)
    assert table == {"heights": [0.5], "height": [[[order[1]]]], "width": [[[0.22]]], "unresolved": [[0, 0, 0]]}


def test_propagated_table_runs_over_widths_heights_and_loads():
    chosen, = two_sides()[:1]
    widths, heights, loads = [0.02, 0.2], [0.16, 0.4, 0.6], [0.001, 0.01]
    found = {(chosen, (width, height, load)): noise.Bump(False, width + height + load, 10 * width + load, 9, True)
             for width in widths for height in heights for load in loads}
    found[chosen, (0.2, 0.16, 0.01)] = noise.Bump(False, 0.0, 0.0, 0, True)
    table = noise.propagated_table(chosen, widths, heights, loads, found)
    assert table["height"][1][2][0] == pytest.approx(0.801) and table["width"][0][1][1] == pytest.approx(0.21)
    assert (table["height"][1][0][1], table["width"][1][0][1]) == (0.0, 0.0)

    # No bump and a bump of nine samples are both resolved
    assert table["unresolved"] == []


def test_propagated_point_that_fails_below_the_immunity_raises():
    first, second = two_sides()
    point = (0.2, 0.5, 0.001)
    found = {(first, point): noise.Bump(True, math.nan, math.nan, 0, True),
             (second, point): noise.Bump(False, 0.02, 0.2, 9, True)}
    assert noise.propagated_table(second, [0.2], [0.5], [0.001], found)["height"] == [[[0.02]]]
    with pytest.raises(NoiseError, match="o21ai_2 B1 A10_A21 low fails at width 0.2 ns.* below its immunity"):
        noise.propagated_table(first, [0.2], [0.5], [0.001], found)


# ------------------------------------------------------------------------------
# Retries of a bump that is not over
# ------------------------------------------------------------------------------

class Engine:
    """A runner that simulates nothing and records each batch's stop times."""

    def __init__(self, build):
        self.build, self.stops, self.steps = build, [], []

    def run(self, batches, stage, keep_going=False):
        self.stops.append([stop for batch in batches for stop in batch.stops])
        self.steps.append([float(line.split()[1]) for batch in batches for line in batch.deck.splitlines()
                           if line.startswith("tran ")])
        return [tuple(f"{len(self.stops)}/{name}" for name in batch.rawfiles) for batch in batches]


def retry_bench(tmp_path):
    from robustmargin import kit
    corner = kit.corner("ss_125C_1v60")
    return noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), tmp_path)


def test_bump_that_never_ends_raises_after_the_retries(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "measure_point",
                        lambda path, chosen, bench: noise.Bump(False, 1.1 * noise.FLOOR, math.nan, 0, False))
    engine = Engine(tmp_path)
    chosen = two_sides()[0]
    with pytest.raises(NoiseError, match="is not over after"):
        noise.simulate([(chosen, [(0.2, 0.5, 0.001)])], retry_bench(tmp_path), engine, "retry")
    assert len(engine.stops) == noise.RETRIES + 1
    tails = [(stop[0] * 1e9 - noise.START_NS - 2 * 0.2) for stop in engine.stops]
    assert tails == pytest.approx([noise.first_tail(0.2, 0.001, 2) * 2 ** at for at in range(noise.RETRIES + 1)], rel=1e-6)


def slow_tail(peak):
    """A high output that dips by peak at 1.1 ns and is still 0.995 of it deep at 3 ns."""
    return trace([(0, VDD), (1000, VDD), (1100, VDD - peak), (3000, VDD - 0.995 * peak)])


def still_sagging(largest):
    """A high output that sags from 1 ns on and is largest deep, still sagging, at 3 ns."""
    return trace([(0, VDD), (1000, VDD), (3000, VDD - largest)])


def simulated_from(tmp_path, monkeypatch, time, vout):
    """The table entry and the runs of a point whose every run gives this trace."""
    monkeypatch.setattr(noise, "measure_point",
                        lambda path, chosen, bench: noise.judge_output(time, vout, VDD, 1, 0.8))
    engine = Engine(tmp_path)
    chosen = two_sides()[0]
    found = noise.simulate([(chosen, [(0.2, 0.5, 0.001)])], retry_bench(tmp_path), engine, "retry")
    return found[chosen, (0.2, 0.5, 0.001)], engine


@pytest.mark.parametrize("share, none", [(0.99, True), (1.01, False)])
def test_tail_that_is_not_over_is_no_bump_below_the_floor_at_the_first_window(tmp_path, monkeypatch, share, none):
    # The parabola through 1099, 1100 and 1101 ps peaks 1/800 of the dip
    # above the corner (slopes 1/100 and -1/380000 of it a ps). Below the
    # floor the point is no bump and never runs again; above it, the tail
    # stays above the floor at the end of every window and the point stops
    # the run
    assert noise.judge_output(*slow_tail(0.5), VDD, 1, 0.8).height == pytest.approx(0.5 * 1.00125, rel=1e-4)
    time, vout = slow_tail(share * noise.FLOOR)
    if none:
        bump, engine = simulated_from(tmp_path, monkeypatch, time, vout)
        assert bump == noise.Bump(False, 0.0, 0.0, 0, True) and len(engine.stops) == 1
        return
    with pytest.raises(NoiseError, match=r"bump of [\d.]+ mV at width 0.2 ns, .* is not over after"):
        simulated_from(tmp_path, monkeypatch, time, vout)


@pytest.mark.parametrize("share, none", [(0.49, True), (0.51, False)])
def test_trace_still_rising_at_its_end_is_decided_at_half_the_floor(tmp_path, monkeypatch, share, none):
    # Its last sample is its largest, so the peak may lie beyond the window:
    # under half the floor it is no bump, from there on it runs again
    time, vout = still_sagging(share * noise.FLOOR)
    bump = noise.judge_output(time, vout, VDD, 1, 0.8)
    if none:
        assert bump == noise.Bump(False, 0.0, 0.0, 0, True)
        found, engine = simulated_from(tmp_path, monkeypatch, time, vout)
        assert found == bump and len(engine.stops) == 1
        return
    assert not bump.failed and not bump.complete and bump.height == pytest.approx(share * noise.FLOOR, rel=1e-9)
    with pytest.raises(NoiseError, match="is not over after"):
        simulated_from(tmp_path, monkeypatch, time, vout)


def test_coarse_bump_runs_again_at_half_the_step_and_is_kept(tmp_path, monkeypatch):
    answers = iter([noise.Bump(False, 0.002, math.nan, 0, False, True), noise.Bump(False, 0.0021, 0.05, 8, True)])
    monkeypatch.setattr(noise, "measure_point", lambda path, chosen, bench: next(answers))
    engine = Engine(tmp_path)
    chosen = two_sides()[0]
    found = noise.simulate([(chosen, [(0.2, 0.5, 0.001)])], retry_bench(tmp_path), engine, "retry")
    assert found == {(chosen, (0.2, 0.5, 0.001)): noise.Bump(False, 0.0021, 0.05, 8, True)}
    assert len(engine.steps) == 2
    assert engine.steps[1][0] == pytest.approx(engine.steps[0][0] / 2, rel=1e-9)
    assert engine.stops[1] == engine.stops[0]


def test_coarse_bump_after_the_retries_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "measure_point", lambda path, chosen, bench: noise.Bump(False, 0.002, math.nan, 0, False, True))
    engine = Engine(tmp_path)
    chosen = two_sides()[0]
    with pytest.raises(NoiseError, match="is not resolved at a step of"):
        noise.simulate([(chosen, [(0.2, 0.5, 0.001)])], retry_bench(tmp_path), engine, "retry")
    assert len(engine.steps) == noise.RETRIES + 1
    assert engine.steps[-1][0] == pytest.approx(0.2e-9 / (noise.STEPS_A_WIDTH * 2 ** noise.RETRIES), rel=1e-9)


def test_bump_that_ends_on_a_retry_is_kept(tmp_path, monkeypatch):
    answers = iter([noise.Bump(False, math.nan, math.nan, 0, False), noise.Bump(False, 0.05, 0.3, 12, True)])
    monkeypatch.setattr(noise, "measure_point", lambda path, chosen, bench: next(answers))
    engine = Engine(tmp_path)
    chosen = two_sides()[0]
    found = noise.simulate([(chosen, [(0.2, 0.5, 0.001)])], retry_bench(tmp_path), engine, "retry")
    assert found == {(chosen, (0.2, 0.5, 0.001)): noise.Bump(False, 0.05, 0.3, 12, True)}
    assert len(engine.stops) == 2


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_each_side_state_keeps_its_own_bound_at_the_limit(order):
    # Both states reach the limit, one without failing and one failing there
    first, second = two_sides()
    found = {(first, 0.2, 0.001): Immunity(1.6, order[0]), (second, 0.2, 0.001): Immunity(1.6, order[1])}
    for chosen, bound in zip((first, second), order):
        assert noise.immunity_table(chosen, [0.2], [0.001], found) == {"values": [[1.6]], "bound": [[bound]]}


def spike(largest):
    """A one-sample spike from a high output, largest deep, back to 1/40 of it 1 ps later."""
    time = np.array([0.0, 10e-12, 20e-12, 21e-12, 200e-12, 400e-12])
    return time, VDD - np.array([0.0, 0.0, largest, largest / 40, 0.0, 0.0])


@pytest.mark.parametrize("share, none", [(0.99, True), (1.01, False)])
def test_spike_is_decided_on_its_parabola_peak_against_the_floor(share, none):
    # Through 0, 1 and 1/40 of the spike at 10, 20 and 21 ps the parabola has
    # slopes 1/10 and -39/40 of the spike a ps and curvature -43/440, so it
    # peaks 193**2 / 220**2 * 110 / 43 = 63/32 of the spike above the sample,
    # at 95/32 of it. Below the floor that is no bump; above it, more than
    # twice the largest sample, the trace is too coarse and runs again
    largest = share * noise.FLOOR * 32 / 95
    time, vout = spike(largest)
    bump = noise.judge_output(time, vout, VDD, 1, 0.8)
    if none:
        assert bump == noise.Bump(False, 0.0, 0.0, 0, True)
    else:
        assert (bump.failed, bump.complete, bump.coarse) == (False, False, True)
        assert math.isnan(bump.height) and math.isnan(bump.width)


def test_floor_is_passed_to_the_judgement():
    # The same spike is no bump under a floor of twice its peak
    time, vout = spike(noise.FLOOR)
    assert noise.judge_output(time, vout, VDD, 1, 0.8).coarse
    assert noise.judge_output(time, vout, VDD, 1, 0.8, floor=2 * 95 / 32 * noise.FLOOR) == \
        noise.Bump(False, 0.0, 0.0, 0, True)


def test_bump_that_cannot_be_measured_otherwise_raises():
    # Still above half height at the start of the trace
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 200e-12])
    vout = 1.6 - 2 * noise.FLOOR * np.array([0.8, 1.0, 0.3, 0.0, 0.0])
    with pytest.raises(NoiseError, match="cannot be measured"):
        noise.judge_output(time, vout, VDD, 1, 0.8)


# ------------------------------------------------------------------------------
# Time after the glitch
# ------------------------------------------------------------------------------

def test_drive_strength_is_read_from_the_cell_name():
    assert [cells.cell(name).drive for name in ("inv_1", "o21ai_2", "buf_8")] == [1, 2, 8]


def test_first_tail_shrinks_with_the_drive():
    assert noise.first_tail(0.02, 0.1, 2) == pytest.approx(0.3)
    assert noise.first_tail(0.02, 5.0, 8) == pytest.approx(2.6)
    assert noise.first_tail(0.02, 5.0, 2) == pytest.approx(10.1)


def test_first_tail_is_at_least_twice_the_width():
    assert noise.first_tail(1.0, 0.0005, 8) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Pins of one cell batched together
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offsets", [(0.1, 0.0, 0.2), (0.2, 0.1, 0.0)], ids=["least in the middle", "least last"])
def test_pins_of_a_cell_share_each_search_step_and_keep_their_own_axes(tmp_path, monkeypatch, offsets):
    cell = cells.cell("o21ai_2")
    grid = noise.Grid((0.02, 0.2), (0.0005, 0.01), {region.name: (0.0, 0.5, 1.0) for region in noise.REGIONS})
    searched, simulated = [], []
    states = noise.side_states(cell, "B1")

    # A2 is 0.2 V less immune than B1, and each side state of B1 lies above
    # its lowest by its own offset, so that every axis ends at its own height
    def base(side):
        return 0.6 if side.pin == "A2" else 0.8 + offsets[states.index(side.side)]

    def search(keys, bench, engine, stage="immunity"):
        searched.append(list(keys))
        return {(side, width, load): Immunity(base(side) + width + load, False) for side, width, load in keys}

    def simulate(work, bench, engine, stage):
        simulated.append([side.pin for side, _ in work])
        return {(side, key): noise.Bump(False, 0.01 * key[1], 0.1, 10, True) for side, keys in work for key in keys}

    monkeypatch.setattr(noise, "search", search)
    monkeypatch.setattr(noise, "simulate", simulate)
    found = noise.characterise_pins(kit_corner(), cell, {"A2": grid, "B1": grid}, retry_bench(tmp_path), None)
    assert len(searched) == 1 and len(simulated) == 1
    assert {side.pin for side, _, _ in searched[0]} == {"A2", "B1"}
    assert len(searched[0]) == (1 + 3) * 4 * 2 * 2
    assert set(simulated[0]) == {"A2", "B1"}
    assert list(found) == ["A2", "B1"]

    # One entry of each side state, named by its condition where the pin has several
    assert [(state["side_state"], state["when"]) for state in found["A2"]["states"]] == [("A1=0 B1=1", "")]
    assert [(state["side_state"], state["when"]) for state in found["B1"]["states"]] == \
        [("A1=0 A2=1", "!A1&A2"), ("A1=1 A2=0", "A1&!A2"), ("A1=1 A2=1", "A1&A2")]
    lowest = {"A2": [0.6205], "B1": [0.8205 + offset for offset in offsets]}
    for pin in ("A2", "B1"):
        for state, least in zip(found[pin]["states"], lowest[pin], strict=True):
            for region in noise.REGIONS:
                assert state["immunity"][region.name]["values"][0][0] == pytest.approx(least)
                heights = state["propagated"][region.name]["heights"]
                assert heights[-1] == pytest.approx(noise.AXIS_END * least, rel=1e-6)
                assert state["gap"][region.name] == pytest.approx(least + 0.18 + 0.0095 - heights[-1], rel=1e-9)


def test_empty_result_names_the_floor():
    assert noise.result_of(kit_corner(), cells.cell("o21ai_2"))["floor"] == noise.FLOOR


def kit_corner():
    from robustmargin import kit
    return kit.corner("ss_125C_1v60")

# ==============================================================================
# test_temperature_study.py
# Tests of the linear extrapolation in temperature
# ==============================================================================

import copy

import pytest

from robustmargin import cells
from robustmargin.methods import noise, search
from robustmargin.studies import temperature

INV   = "sky130_fd_sc_hd__inv_1"
TEMPS = (-40.0, 100.0, 150.0)


def result(corner, slews, loads, rise, fall=None, kept=True, when=""):
    """A tables file of inv_1 whose four tables are rise, fall, rise and fall."""
    fall = fall if fall is not None else rise
    arc = {"related": "A", "output": "Y", "sense": "negative_unate", "when": when, "side_state": "", "kept": kept,
           "tables": {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise, "fall_transition": fall}}
    return {"cell": INV, "corner": corner, "run": f"run {corner}", "slews": list(slews), "loads": list(loads),
            "arcs": [arc]}


def point(percent, corner="ss_150C_1v60", arc_class="delay_rise", simulated=100.0):
    return temperature.Point(corner, arc_class, INV, "A-Y", 0.1, 0.01, simulated, simulated * (1 + percent / 100),
                             0.05 * simulated)


# ------------------------------------------------------------------------------
# Extrapolation, by hand
# ------------------------------------------------------------------------------

def test_extrapolation_by_hand_at_one_point():
    # 100 ps at -40 C and 170 ps at 100 C rise 0.5 ps a degree, so 195 ps at
    # 150 C and 182.5 ps at 125 C
    assert temperature.extrapolate(100.0, 170.0, -40.0, 100.0, 150.0) == pytest.approx(195.0)
    assert temperature.extrapolate(100.0, 170.0, -40.0, 100.0, 125.0) == pytest.approx(182.5)

    # A falling value keeps falling, and swapping the two ends changes nothing
    assert temperature.extrapolate(1.2, 1.1, -40.0, 100.0, 150.0) == pytest.approx(1.1 - 0.1 * 50 / 140)
    assert temperature.extrapolate(170.0, 100.0, 100.0, -40.0, 150.0) == pytest.approx(195.0)


def test_extrapolation_of_equal_temperatures_or_a_nan_fails():
    with pytest.raises(temperature.TemperatureError, match="same temperature"):
        temperature.extrapolate(1.0, 2.0, 100.0, 100.0, 150.0)
    with pytest.raises(temperature.TemperatureError, match="not finite"):
        temperature.extrapolate(float("nan"), 2.0, -40.0, 100.0, 150.0)


def test_a_known_pair_of_tables_gives_the_median_and_sign_by_hand():
    slews, loads = (0.01, 0.1), (0.001, 0.01)
    cold = result("ss_n40C_1v60", slews, loads, [[100.0, 200.0], [300.0, 400.0]])
    warm = result("ss_100C_1v60", slews, loads, [[170.0, 270.0], [370.0, 470.0]])

    # The line gives 195, 295, 395 and 495 at 150 C; the simulated table lies
    # 5 above, 5 above, 5 below and 50 above
    hot = result("ss_150C_1v60", slews, loads, [[200.0, 300.0], [390.0, 545.0]])
    points, outside, left = temperature.timing_points(hot, cold, warm, TEMPS)
    assert (len(points), outside, left) == (16, 0, [])
    rise = [entry for entry in points if entry.arc_class == "delay_rise"]
    assert [round(entry.extrapolated, 6) for entry in rise] == [195.0, 295.0, 395.0, 495.0]
    assert [round(entry.error, 6) for entry in rise] == [-5.0, -5.0, 5.0, -50.0]

    # Errors of -2.5, -1.667, +1.282 and -9.174 %
    figures = next(entry for entry in temperature.summarise(points) if entry.arc_class == "delay_rise")
    assert figures.count == 4
    assert figures.median == pytest.approx((5 / 300 * 100 + 5 / 200 * 100) / 2)
    assert figures.signed == pytest.approx((-5 / 200 * 100 - 5 / 300 * 100) / 2)
    assert figures.below == pytest.approx(0.75)
    assert figures.worst.error == pytest.approx(-50.0)
    assert figures.worst.percent == pytest.approx(-50 / 545 * 100)


def test_colder_tables_are_read_off_their_grid_in_both_axes_and_in_the_last_interval():
    # Corners that all differ; the hot point 0.3 ns and 0.006 pF lies off the
    # cold grid in both axes, in the last interval of each
    slews, loads = (0.01, 0.1, 0.5), (0.001, 0.002, 0.01)
    table = [[10.0, 20.0, 35.0], [40.0, 55.0, 80.0], [90.0, 130.0, 210.0]]
    cold = result("ss_n40C_1v60", slews, loads, table)
    warm = result("ss_100C_1v60", slews, loads, [[2 * value for value in row] for row in table])
    hot = result("ss_150C_1v60", (0.01, 0.3), (0.001, 0.006), [[1.0, 1.0], [1.0, 1.0]])
    points, _, _ = temperature.timing_points(hot, cold, warm, TEMPS)
    found = next(entry for entry in points if entry.arc_class == "delay_rise" and (entry.first, entry.second) == (0.3, 0.006))

    # Bilinear by hand: u = 0.5 along slews 0.1 to 0.5, v = 0.5 along loads
    # 0.002 to 0.01, corners 55, 80, 130 and 210
    cold_value = 0.25 * (55.0 + 80.0 + 130.0 + 210.0)
    assert found.extrapolated == pytest.approx(2 * cold_value + 50 / 140 * cold_value)


def test_hot_points_beyond_a_colder_range_are_counted_not_compared():
    cold = result("ss_n40C_1v60", (0.01, 0.1), (0.001, 0.005), [[1.0, 2.0], [3.0, 4.0]])
    warm = result("ss_100C_1v60", (0.01, 0.1), (0.001, 0.01), [[1.0, 2.0], [3.0, 4.0]])
    hot = result("ss_150C_1v60", (0.01, 0.1), (0.001, 0.005, 0.01), [[1.0] * 3, [1.0] * 3])
    points, outside, _ = temperature.timing_points(hot, cold, warm, TEMPS)
    assert outside == 4 * 2 and len(points) == 4 * 4
    assert temperature.inside((0.001, 0.005), 0.005 * (1 + 1e-7))
    assert not temperature.inside((0.001, 0.005), 0.00501)


def test_a_group_missing_at_a_colder_corner_fails_and_one_left_out_is_named():
    slews, loads = (0.01, 0.1), (0.001, 0.01)
    table = [[1.0, 2.0], [3.0, 4.0]]
    cold = result("ss_n40C_1v60", slews, loads, table, when="B")
    warm = result("ss_100C_1v60", slews, loads, table)
    hot = result("ss_150C_1v60", slews, loads, table)
    with pytest.raises(temperature.TemperatureError, match="has no group at ss_n40C_1v60"):
        temperature.timing_points(hot, cold, warm, TEMPS)

    cold = result("ss_n40C_1v60", slews, loads, table, kept=False)
    points, _, left = temperature.timing_points(hot, cold, warm, TEMPS)
    assert points == [] and left == [f"{INV} A-Y at ss_n40C_1v60"]


def test_worst_is_the_greatest_share_of_the_bound_in_either_order():
    small, large, negative = point(2.0), point(6.0), point(-7.0)
    assert temperature.worst([small, large]) is large
    assert temperature.worst([large, small]) is large
    assert temperature.worst([negative, large]) is negative
    assert temperature.worst([large, negative]) is negative
    with pytest.raises(temperature.TemperatureError):
        temperature.worst([])

    # A delay near zero has the greater percentage and the lesser share of
    # its 2 ps bound
    near_zero = temperature.Point("c", "delay_fall", INV, "A-Y", 5.0, 0.001, 0.0001, 0.0011, 0.002)
    far = temperature.Point("c", "delay_fall", INV, "A-Y", 5.0, 0.1, 1.0, 0.9, 0.05)
    assert abs(near_zero.percent) > abs(far.percent) and near_zero.ratio < far.ratio
    assert temperature.worst([near_zero, far]) is far
    assert temperature.worst([far, near_zero]) is far


def test_median_and_share_below_in_either_order():
    points = [point(value) for value in (-4.0, 1.0, 3.0, -8.0)]
    for chosen in (points, points[::-1]):
        figures, = temperature.summarise(chosen)
        assert figures.median == pytest.approx(3.5)
        assert figures.signed == pytest.approx(-1.5)
        assert figures.below == pytest.approx(0.5)
        assert figures.worst.percent == pytest.approx(-8.0)


def test_a_simulated_zero_gives_no_percentage():
    with pytest.raises(temperature.TemperatureError, match="gives no percentage"):
        temperature.Point("c", "delay_rise", INV, "A-Y", 0.1, 0.01, 0.0, 1.0, 0.002).percent
    with pytest.raises(temperature.TemperatureError, match="not a positive number"):
        temperature.Point("c", "delay_rise", INV, "A-Y", 0.1, 0.01, 1.0, 1.1, 0.0).ratio


# ------------------------------------------------------------------------------
# Noise immunity
# ------------------------------------------------------------------------------

def noise_result(values, bound):
    state = {"side_state": "A1=0 B1=1", "when": "",
             "immunity": {"low": {"values": values, "bound": bound}, "high": {"values": values, "bound": bound},
                          "below_low": {"values": values, "bound": bound},
                          "above_high": {"values": values, "bound": bound}}}
    return {"cell": "sky130_fd_sc_hd__o21ai_2", "corner": "ss_150C_1v60",
            "pins": {"A2": {"widths": [0.02, 0.2], "loads": [0.001, 0.01], "states": [state], "run": "run r2"}}}


def test_immunity_is_extrapolated_by_hand_and_bounds_are_counted():
    hot = noise_result([[1.0, 1.2], [0.9, 1.1]], [[False, False], [False, True]])
    keys = temperature.immunity_keys([hot])
    assert len(keys) == 2 * 2 * 2
    assert {chosen.region.name for chosen, _, _ in keys} == {"low", "high"}
    cold = {key: search.Immunity(1.2, False) for key in keys}
    warm = {key: search.Immunity(1.1, False) for key in keys}
    warm[keys[1]] = search.Immunity(1.6, True)
    points, bound = temperature.immunity_points(hot, cold, warm, TEMPS)

    # Two table bounds and one warm bound; 1.1 - 0.1 * 50 / 140 at 150 C
    assert bound == 3 and len(points) == 5
    assert points[0].extrapolated == pytest.approx(1.1 - 0.1 * 50 / 140)
    assert points[0].error == pytest.approx(1.1 - 0.1 * 50 / 140 - 1.0)
    assert points[0].arc_class == "noise_immunity_low"


def test_immunity_of_a_side_state_the_cell_lacks_or_a_missing_search_fails():
    hot = noise_result([[1.0, 1.0], [1.0, 1.0]], [[False, False], [False, False]])
    keys = temperature.immunity_keys([hot])
    found = {key: search.Immunity(1.0, False) for key in keys}
    partial = dict(found)
    del partial[keys[0]]
    with pytest.raises(temperature.TemperatureError, match="has no search"):
        temperature.immunity_points(hot, found, partial, TEMPS)
    wrong = copy.deepcopy(hot)
    wrong["pins"]["A2"]["states"][0]["side_state"] = "A1=1 B1=1"
    with pytest.raises(temperature.TemperatureError, match="not a side state"):
        temperature.immunity_keys([wrong])


def test_the_noise_cells_have_in_rail_regions_for_the_study():
    for name in noise.CELLS:
        cell = cells.cell(name)
        for pin in cell.inputs:
            regions = {chosen.region.name for chosen in noise.sets_of(cell, pin)}
            assert set(temperature.REGIONS) <= regions


def test_the_report_names_runs_and_counts():
    slews, loads = (0.01, 0.1), (0.001, 0.01)
    cold = result("ss_n40C_1v60", slews, loads, [[100.0, 200.0], [300.0, 400.0]])
    warm = result("ss_100C_1v60", slews, loads, [[170.0, 270.0], [370.0, 470.0]])
    hot = result("ss_150C_1v60", slews, loads, [[200.0, 300.0], [390.0, 545.0]])
    points, outside, left = temperature.timing_points(hot, cold, warm, TEMPS)
    text = temperature.render((points, outside, left, ["run a", "run b"]), None, "robustmargin study temperature",
                              1e-9)
    assert "runs run a and run b" in text
    assert "| ss_150C_1v60 | combinational rise delay | 4 | 2.08 | -2.08 | 75 % | -50000.00 | -9.17 | 1.83 |" in text
    assert "were not compared in this run" in text
    with pytest.raises(temperature.TemperatureError, match="compared no point"):
        temperature.render(([], 0, [], []), None, "x", 1e-9)

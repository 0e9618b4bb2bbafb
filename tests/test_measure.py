# ==============================================================================
# test_measure.py
# Tests of crossings, delay, slew, charge and glitch measures
# ==============================================================================

import math
import types

import numpy as np
import pytest

from robustmargin import measure
from robustmargin.measure import MeasureError, Thresholds

NS  = 1e-9
PS  = 1e-12
VDD = 1.8

STANDARD = Thresholds(input_rise=50.0, input_fall=50.0,
                      output_rise=50.0, output_fall=50.0,
                      slew_lower_rise=20.0, slew_upper_rise=80.0,
                      slew_lower_fall=20.0, slew_upper_fall=80.0,
                      derate=1.0)
WIDE     = Thresholds(input_rise=50.0, input_fall=50.0,
                      output_rise=50.0, output_fall=50.0,
                      slew_lower_rise=10.0, slew_upper_rise=90.0,
                      slew_lower_fall=10.0, slew_upper_fall=90.0,
                      derate=0.6)


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

def ramp_up():
    """Rising piecewise-linear trace on uneven samples."""
    time   = np.array([0.0, 1.0, 1.3, 1.7, 2.2, 3.0]) * NS
    values = np.array([0.0, 0.0, 0.5, 1.4, 1.8, 1.8])
    return time, values


def ramp_down():
    """Falling piecewise-linear trace on uneven samples."""
    time   = np.array([0.0, 0.6, 0.9, 1.05, 1.5, 2.0]) * NS
    values = np.array([1.8, 1.8, 1.5, 0.2, 0.0, 0.0])
    return time, values


def twice_up(steep_first):
    """Trace that rises through 0.9 V twice, once steeply."""
    time = np.array([0.0, 1.0, 1.1, 2.0, 3.0, 4.0]) * NS
    if steep_first:
        values = np.array([0.0, 0.0, 1.8, 0.0, 0.0, 1.8])
    else:
        values = np.array([0.0, 1.8, 1.8, 0.0, 3.9, 3.9])
    return time, values


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def header(**changes):
    thresholds = {"input_threshold_pct_rise":      50.0,
                  "input_threshold_pct_fall":      50.0,
                  "output_threshold_pct_rise":     50.0,
                  "output_threshold_pct_fall":     50.0,
                  "slew_lower_threshold_pct_rise": 20.0,
                  "slew_upper_threshold_pct_rise": 80.0,
                  "slew_lower_threshold_pct_fall": 10.0,
                  "slew_upper_threshold_pct_fall": 90.0}
    thresholds.update(changes)
    return types.SimpleNamespace(thresholds=thresholds, slew_derate=1.0)


def test_thresholds_from_header():
    thresholds = Thresholds.from_header(header())
    assert thresholds.slew_lower_rise == 20.0
    assert thresholds.slew_upper_rise == 80.0
    assert thresholds.slew_lower_fall == 10.0
    assert thresholds.slew_upper_fall == 90.0
    assert thresholds.derate == 1.0


def test_thresholds_missing_key():
    source = header()
    del source.thresholds["slew_upper_threshold_pct_fall"]
    with pytest.raises(MeasureError, match="slew_upper_threshold_pct_fall"):
        Thresholds.from_header(source)


def test_thresholds_missing_derate():
    source = types.SimpleNamespace(thresholds=header().thresholds)
    with pytest.raises(MeasureError, match="slew_derate"):
        Thresholds.from_header(source)


@pytest.mark.parametrize("changes", [
    {"input_threshold_pct_rise": 0.0},
    {"output_threshold_pct_fall": 100.0},
    {"slew_lower_threshold_pct_rise": 80.0},
    {"slew_upper_threshold_pct_fall": 10.0},
    {"input_threshold_pct_fall": "half"},
    {"input_threshold_pct_fall": math.nan},
])
def test_thresholds_out_of_range(changes):
    with pytest.raises(MeasureError):
        Thresholds.from_header(header(**changes))


def test_thresholds_just_inside_range():
    thresholds = Thresholds.from_header(header(
        input_threshold_pct_rise=0.001, output_threshold_pct_fall=99.999,
        slew_lower_threshold_pct_rise=79.999))
    assert thresholds.slew_lower_rise == 79.999


@pytest.mark.parametrize("derate", [0.0, -0.6, math.inf])
def test_thresholds_bad_derate(derate):
    source = header()
    source.slew_derate = derate
    with pytest.raises(MeasureError, match="derate"):
        Thresholds.from_header(source)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_rising_crossing():
    time, values = ramp_up()
    expected = 1.3 * NS + 0.4 * NS * (0.9 - 0.5) / (1.4 - 0.5)
    found    = measure.crossings(time, values, 0.9, rising=True)
    assert found == pytest.approx([expected], rel=1e-12)
    assert measure.crossings(time, values, 0.9, rising=False).size == 0


def test_falling_crossing():
    time, values = ramp_down()
    expected = 0.9 * NS + 0.15 * NS * (1.5 - 0.9) / (1.5 - 0.2)
    found    = measure.crossings(time, values, 0.9, rising=False)
    assert found == pytest.approx([expected], rel=1e-12)
    assert measure.crossings(time, values, 0.9, rising=True).size == 0


def test_crossing_on_a_sample():
    time, values = ramp_up()
    assert measure.crossings(time, values, 0.5, True) == pytest.approx(
        [1.3 * NS], rel=1e-12)
    assert measure.crossings(time, values, 1.8, True) == pytest.approx(
        [2.2 * NS], rel=1e-12)
    assert measure.crossings(time, values, 0.0, True).size == 0


@pytest.mark.parametrize("steep_first", [True, False])
def test_first_and_last_crossing(steep_first):
    time, values = twice_up(steep_first)
    if steep_first:
        first = 1.0 * NS + 0.1 * NS * 0.5
        last  = 3.0 * NS + 1.0 * NS * 0.5
    else:
        first = 0.0 * NS + 1.0 * NS * 0.5
        last  = 2.0 * NS + 1.0 * NS * 0.9 / 3.9
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(
        first, rel=1e-12)
    assert measure.crossing(time, values, 0.9, True, which="last") == \
        pytest.approx(last, rel=1e-12)


def test_crossing_window():
    time, values = twice_up(True)
    assert measure.crossing(time, values, 0.9, True, start=1.5 * NS) == \
        pytest.approx(3.5 * NS, rel=1e-12)
    assert measure.crossing(time, values, 0.9, True, end=3.0 * NS,
                            which="last") == pytest.approx(1.05 * NS,
                                                           rel=1e-12)
    assert measure.crossing(time, values, 0.9, True, start=1.05 * NS,
                            end=1.05 * NS) == pytest.approx(1.05 * NS,
                                                            rel=1e-12)


def test_crossing_window_just_past():
    time, values = twice_up(True)
    with pytest.raises(MeasureError, match="between"):
        measure.crossing(time, values, 0.9, True, start=1.0501 * NS,
                         end=3.4999 * NS)


def test_crossing_in_first_and_last_interval():
    time   = np.array([0.0, 0.3, 1.0, 1.6]) * NS
    values = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(
        0.15 * NS, rel=1e-12)
    assert measure.crossing(time, values, 0.9, False) == pytest.approx(
        1.3 * NS, rel=1e-12)


@pytest.mark.parametrize("level", [math.nan, math.inf, "high"])
def test_crossing_bad_level(level):
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="level"):
        measure.crossing(time, values, level, True)


def test_no_crossing():
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="no falling crossing of 0.9 V"):
        measure.crossing(time, values, 0.9, rising=False)
    with pytest.raises(MeasureError, match="no rising crossing of 1.9 V"):
        measure.crossing(time, values, 1.9, rising=True)


@pytest.mark.parametrize("which", ["middle", "", None])
def test_crossing_bad_which(which):
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="which"):
        measure.crossing(time, values, 0.9, True, which=which)


def test_crossing_reversed_window():
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="window"):
        measure.crossing(time, values, 0.9, True, start=2 * NS, end=1 * NS)


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_delay_rising_input_falling_output():
    time_in, vin   = ramp_up()
    time_out, vout = ramp_down()
    time = np.union1d(time_in, time_out)
    vin  = np.interp(time, time_in, vin)
    vout = np.interp(time, time_out, vout)

    input_time  = 1.3 * NS + 0.4 * NS * 0.4 / 0.9
    output_time = 0.9 * NS + 0.15 * NS * 0.6 / 1.3
    found = measure.delay(time, vin, vout, VDD, True, False, STANDARD)
    assert found == pytest.approx(output_time - input_time, rel=1e-12)
    assert found < 0.0


def test_delay_falling_input_rising_output():
    time_in, vin   = ramp_down()
    time_out, vout = ramp_up()
    time = np.union1d(time_in, time_out)
    vin  = np.interp(time, time_in, vin)
    vout = np.interp(time, time_out, vout)

    input_time  = 0.9 * NS + 0.15 * NS * 0.6 / 1.3
    output_time = 1.3 * NS + 0.4 * NS * 0.4 / 0.9
    found = measure.delay(time, vin, vout, VDD, False, True, STANDARD)
    assert found == pytest.approx(output_time - input_time, rel=1e-12)
    assert found > 0.0


def test_delay_uses_threshold_by_edge():
    thresholds = Thresholds(input_rise=40.0, input_fall=60.0,
                            output_rise=30.0, output_fall=70.0,
                            slew_lower_rise=20.0, slew_upper_rise=80.0,
                            slew_lower_fall=20.0, slew_upper_fall=80.0,
                            derate=1.0)
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    vin  = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    vout = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 0.0])

    input_time  = 1.0 * NS + 1.0 * NS * 0.4
    output_time = 2.0 * NS + 1.0 * NS * 0.3
    found = measure.delay(time, vin, vout, VDD, True, False, thresholds)
    assert found == pytest.approx(output_time - input_time, rel=1e-12)

    input_time  = 1.0 * NS + 1.0 * NS * 0.4
    found = measure.delay(time, vin, 1.8 - vout, VDD, True, True, thresholds)
    assert found == pytest.approx(2.3 * NS - input_time, rel=1e-12)


def test_delay_takes_last_input_crossing():
    time = np.array([0.0, 1.0, 1.2, 1.4, 2.0, 3.0, 4.0, 5.0]) * NS
    vin  = np.array([0.0, 1.2, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8])
    vout = np.array([1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0])

    input_time  = 2.5 * NS
    output_time = 3.5 * NS
    found = measure.delay(time, vin, vout, VDD, True, False, STANDARD)
    assert found == pytest.approx(output_time - input_time, rel=1e-12)


def test_delay_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * NS
    vin  = np.array([0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0])
    vout = np.array([1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8])

    rise = measure.delay(time, vin, vout, VDD, True, False, STANDARD,
                         end=3.0 * NS)
    fall = measure.delay(time, vin, vout, VDD, False, True, STANDARD,
                         start=3.0 * NS)
    assert rise == pytest.approx(1.5 * NS - 0.5 * NS, rel=1e-12)
    assert fall == pytest.approx(4.5 * NS - 3.5 * NS, rel=1e-12)


def test_delay_without_output_edge():
    time = np.array([0.0, 1.0, 2.0]) * NS
    vin  = np.array([0.0, 1.8, 1.8])
    vout = np.array([1.8, 1.8, 1.7])
    with pytest.raises(MeasureError, match="no falling crossing of 0.9 V"):
        measure.delay(time, vin, vout, VDD, True, False, STANDARD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan])
def test_delay_bad_vdd(vdd):
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="vdd"):
        measure.delay(time, values, values, vdd, True, True, STANDARD)


# ------------------------------------------------------------------------------
# Transition
# ------------------------------------------------------------------------------

def test_rising_transition():
    time, values = ramp_up()
    t20 = 1.0 * NS + 0.3 * NS * 0.36 / 0.5
    t80 = 1.7 * NS + 0.5 * NS * 0.04 / 0.4
    found = measure.transition(time, values, VDD, True, STANDARD)
    assert found == pytest.approx(t80 - t20, rel=1e-12)


def test_rising_transition_derated():
    time, values = ramp_up()
    t10 = 1.0 * NS + 0.3 * NS * 0.18 / 0.5
    t90 = 1.7 * NS + 0.5 * NS * 0.22 / 0.4
    found = measure.transition(time, values, VDD, True, WIDE)
    assert found == pytest.approx((t90 - t10) / 0.6, rel=1e-12)


def test_falling_transition():
    time, values = ramp_down()
    t80 = 0.9 * NS + 0.15 * NS * 0.06 / 1.3
    t20 = 0.9 * NS + 0.15 * NS * 1.14 / 1.3
    found = measure.transition(time, values, VDD, False, STANDARD)
    assert found == pytest.approx(t20 - t80, rel=1e-12)


def test_falling_transition_derated():
    time, values = ramp_down()
    t90 = 0.6 * NS + 0.3 * NS * 0.18 / 0.3
    t10 = 1.05 * NS + 0.45 * NS * 0.02 / 0.2
    found = measure.transition(time, values, VDD, False, WIDE)
    assert found == pytest.approx((t10 - t90) / 0.6, rel=1e-12)


def test_transition_skips_upper_before_lower():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    vout = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    found = measure.transition(time, vout, VDD, True, STANDARD,
                               start=0.5 * NS)
    assert found == pytest.approx(0.6 * NS, rel=1e-12)


def test_transition_incomplete_edge():
    time = np.array([0.0, 1.0, 2.0]) * NS
    vout = np.array([0.0, 1.4399, 1.4399])
    with pytest.raises(MeasureError, match="1.44"):
        measure.transition(time, vout, VDD, True, STANDARD)


def test_transition_just_reaching_upper():
    time = np.array([0.0, 1.0, 2.0]) * NS
    vout = np.array([0.0, 1.44, 1.44])
    found = measure.transition(time, vout, VDD, True, STANDARD)
    assert found == pytest.approx(0.75 * NS, rel=1e-12)


def test_ramp_time():
    assert measure.ramp_time(60 * PS, STANDARD, True) == pytest.approx(
        100 * PS, rel=1e-12)
    assert measure.ramp_time(60 * PS, STANDARD, False) == pytest.approx(
        100 * PS, rel=1e-12)
    assert measure.ramp_time(80 * PS, WIDE, True) == pytest.approx(
        60 * PS, rel=1e-12)


def test_ramp_time_by_edge():
    thresholds = Thresholds.from_header(header())
    assert measure.ramp_time(60 * PS, thresholds, True) == pytest.approx(
        100 * PS, rel=1e-12)
    assert measure.ramp_time(80 * PS, thresholds, False) == pytest.approx(
        100 * PS, rel=1e-12)


def test_ramp_time_round_trip():
    full = measure.ramp_time(150 * PS, WIDE, True)
    time = np.array([0.0, 0.1 * NS, 0.1 * NS + full, 2 * NS])
    vout = np.array([0.0, 0.0, VDD, VDD])
    found = measure.transition(time, vout, VDD, True, WIDE)
    assert found == pytest.approx(150 * PS, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -1 * PS, math.inf, math.nan])
def test_ramp_time_bad_slew(slew):
    with pytest.raises(MeasureError, match="slew"):
        measure.ramp_time(slew, STANDARD, True)


# ------------------------------------------------------------------------------
# Charge and settling
# ------------------------------------------------------------------------------

def test_charge_of_constant_current():
    time    = np.array([0.0, 0.25, 0.9, 1.0, 1.65, 2.0]) * NS
    current = np.full(time.size, 2e-3)
    found   = measure.charge(time, current, 0.3 * NS, 1.7 * NS)
    assert found == pytest.approx(2e-3 * 1.4 * NS, rel=1e-12)


def test_charge_of_triangular_current():
    time    = np.array([0.0, 0.2, 0.7, 1.0, 1.45, 2.6, 3.0]) * NS
    current = np.interp(time, [0.0, 1.0 * NS, 3.0 * NS], [0.0, 1e-3, 0.0])
    whole   = measure.charge(time, current, 0.0, 3.0 * NS)
    part    = measure.charge(time, current, 0.5 * NS, 2.0 * NS)
    assert whole == pytest.approx(0.5 * 3.0 * NS * 1e-3, rel=1e-12)
    assert part == pytest.approx((0.375 + 0.75) * NS * 1e-3, rel=1e-12)


def test_charge_of_empty_interval():
    time, values = ramp_up()
    assert measure.charge(time, values, 1.5 * NS, 1.5 * NS) == 0.0


@pytest.mark.parametrize("start, end", [
    (2.0 * NS, 1.0 * NS),
    (-1 * PS, 1.0 * NS),
    (1.0 * NS, 3.0 * NS + 1 * PS),
])
def test_charge_bad_interval(start, end):
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="charge"):
        measure.charge(time, values, start, end)


def test_settled():
    time, values = ramp_up()
    at = 1.5 * NS
    level = 0.5 + 0.9 * 0.5
    assert measure.settled(time, values, level + 0.01, 0.0101, at)
    assert measure.settled(time, values, level - 0.01, 0.0101, at)
    assert not measure.settled(time, values, level + 0.01, 0.0099, at)
    assert not measure.settled(time, values, level - 0.01, 0.0099, at)


def test_settled_bad_inputs():
    time, values = ramp_up()
    with pytest.raises(MeasureError, match="tolerance"):
        measure.settled(time, values, 1.8, -0.01, 2.5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        measure.settled(time, values, 1.8, 0.01, 3.1 * NS)


# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------

def triangle_samples():
    """Uneven samples with equal neighbours around the peak at 1.2 ns."""
    return np.array([0.0, 0.5, 0.93, 1.04, 1.11, 1.17, 1.2, 1.23, 1.26,
                     1.31, 1.38, 1.52, 2.0]) * NS


def triangle(time, height, start, base):
    return np.interp(time, [start, start + base / 2, start + base],
                     [0.0, height, 0.0])


@pytest.mark.parametrize("direction", [1, -1])
def test_glitch_of_triangle(direction):
    time   = triangle_samples()
    bump   = triangle(time, 0.6, 1.0 * NS, 0.4 * NS)
    rail   = 0.0 if direction == 1 else VDD
    height, width = measure.glitch(time, rail + direction * bump, rail,
                                   direction)
    assert height == pytest.approx(0.6, rel=1e-6)
    assert width == pytest.approx(0.2 * NS, rel=1e-6)


def test_glitch_of_cosine_bump():
    steps  = np.tile([1.3, 2.9, 0.8, 2.2, 3.1], 80) * PS
    time   = np.concatenate(([0.0], np.cumsum(steps)))
    centre = 0.6007 * NS
    period = 0.2 * NS
    phase  = 2 * np.pi * (time - centre) / period
    bump   = np.where(np.abs(phase) < np.pi, 0.7 * (1 + np.cos(phase)) / 2,
                      0.0)
    values = VDD - bump

    height, width = measure.glitch(time, values, VDD, -1)
    assert abs(bump.max() / 0.7 - 1) > 1e-4
    assert height == pytest.approx(0.7, rel=1e-4)
    assert width == pytest.approx(period / 2, rel=1e-3)


@pytest.mark.parametrize("big_first", [True, False])
def test_glitch_takes_larger_bump(big_first):
    time  = np.linspace(0.0, 4.0, 81) * NS
    big   = triangle(time, 0.8, 0.5 * NS, 1.0 * NS)
    small = triangle(time, 0.3, 2.5 * NS, 0.6 * NS)
    if not big_first:
        big   = triangle(time, 0.8, 2.5 * NS, 1.0 * NS)
        small = triangle(time, 0.3, 0.5 * NS, 0.6 * NS)
    height, width = measure.glitch(time, big + small, 0.0, 1)
    assert height == pytest.approx(0.8, rel=1e-6)
    assert width == pytest.approx(0.5 * NS, rel=1e-6)


def test_flat_trace():
    time = np.array([0.0, 0.3, 1.0, 1.8]) * NS
    assert measure.glitch(time, np.full(4, VDD), VDD, 1) == (0.0, 0.0)
    assert measure.glitch(time, np.full(4, 0.0), 0.0, -1) == (0.0, 0.0)


def test_glitch_in_other_direction():
    time   = triangle_samples()
    values = triangle(time, 0.6, 1.0 * NS, 0.4 * NS)
    assert measure.glitch(time, values, 0.0, -1) == (0.0, 0.0)


def test_glitch_just_past_the_rail():
    time   = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.0, 1e-6, 0.0])
    height, width = measure.glitch(time, values, 0.0, 1)
    assert height == pytest.approx(1e-6, rel=1e-9)
    assert width == pytest.approx(1.0 * NS, rel=1e-9)


def test_glitch_at_trace_end():
    time   = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.0, 0.4, 0.8])
    with pytest.raises(MeasureError, match="end"):
        measure.glitch(time, values, 0.0, 1)


def test_glitch_at_trace_start():
    time   = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.8, 0.4, 0.0, 0.0])
    with pytest.raises(MeasureError, match="start"):
        measure.glitch(time, values, 0.0, 1)


def test_glitch_two_samples():
    with pytest.raises(MeasureError, match="three samples"):
        measure.glitch([0.0, 1.0], [0.0, 0.5], 0.0, 1)


@pytest.mark.parametrize("direction", [0, 2, "up"])
def test_glitch_bad_direction(direction):
    time = triangle_samples()
    with pytest.raises(MeasureError, match="direction"):
        measure.glitch(time, np.zeros(time.size), 0.0, direction)


# ------------------------------------------------------------------------------
# Bad traces
# ------------------------------------------------------------------------------

def calls(time, values):
    return [
        lambda: measure.crossings(time, values, 0.9, True),
        lambda: measure.crossing(time, values, 0.9, True),
        lambda: measure.delay(time, values, values, VDD, True, True,
                              STANDARD),
        lambda: measure.transition(time, values, VDD, True, STANDARD),
        lambda: measure.charge(time, values, 0.0, 1e-10),
        lambda: measure.settled(time, values, 0.9, 0.1, 1e-10),
        lambda: measure.glitch(time, values, 0.0, 1),
    ]


GOOD_TIME   = [0.0, 1.0 * NS, 2.0 * NS, 3.0 * NS]
GOOD_VALUES = [0.0, 0.6, 1.8, 1.8]
BAD_TRACES  = {
    "lengths":     (GOOD_TIME, GOOD_VALUES[:3], "samples"),
    "nan value":   (GOOD_TIME, [0.0, math.nan, 1.8, 1.8], "nan"),
    "inf value":   (GOOD_TIME, [0.0, 0.6, math.inf, 1.8], "inf"),
    "nan time":    ([0.0, math.nan, 2 * NS, 3 * NS], GOOD_VALUES, "nan"),
    "backwards":   ([0.0, 2 * NS, 1 * NS, 3 * NS], GOOD_VALUES, "increase"),
    "repeated":    ([0.0, 1 * NS, 1 * NS, 3 * NS], GOOD_VALUES, "increase"),
    "empty":       ([], [], "empty"),
    "text":        (GOOD_TIME, ["0", "x", "1", "1"], "numeric"),
    "table":       (GOOD_TIME, [GOOD_VALUES, GOOD_VALUES], "dimensions"),
}


@pytest.mark.parametrize("case", BAD_TRACES)
@pytest.mark.parametrize("call", range(7))
def test_bad_trace(case, call):
    time, values, message = BAD_TRACES[case]
    with pytest.raises(MeasureError, match=message):
        calls(time, values)[call]()


def test_good_trace_for_bad_trace_calls():
    for call in calls(GOOD_TIME, GOOD_VALUES)[:6]:
        call()
    with pytest.raises(MeasureError, match="end"):
        calls(GOOD_TIME, GOOD_VALUES)[6]()

# ==============================================================================
# test_floor.py
# Resolution floor rule, bump traces and one point against a second deck
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.kit import netlist
from robustmargin.methods import floor, noise
from robustmargin.spice import decks, rawfile, runner
from robustmargin.methods.floor import FloorError, Record, Trace

MV  = 1e-3
VDD = 1.6
NS  = 1e-9


def record(peak, width=0.5, tight_peak=None, tight_width=None, status=("over", "over"), point="point"):
    """A synthetic record: peaks in V, widths in ns, the tight values equal unless given."""
    tight_peak = peak if tight_peak is None else tight_peak
    tight_width = width if tight_width is None else tight_width
    return Record(point, status, (peak, tight_peak), (width, tight_width), (1.0, 1.0))


def unstable(peak, point="unstable"):
    """A record whose width moves by 20 %."""
    return record(peak, 0.5, peak, 0.6, point=point)


# ------------------------------------------------------------------------------
# Largest unstable peak and the floor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_unstable_peak_in_both_orders(order):
    records = [unstable(2.0 * MV, "a"), record(2.5 * MV), unstable(3.0 * MV, "b"), record(3.2 * MV),
               record(4.0 * MV)][::order]
    assert floor.largest_unstable(records).point == "b"
    assert floor.floor_of(records) == pytest.approx(3.2 * MV, abs=1e-12)


def test_stable_peaks_below_the_largest_unstable_do_not_set_the_floor():
    records = [record(1.5 * MV), record(2.0 * MV), unstable(6.0 * MV), record(7.04 * MV), record(9.0 * MV)]
    assert floor.floor_of(records) == pytest.approx(7.1 * MV, abs=1e-12)


@pytest.mark.parametrize("least, expected", [(3.2 * MV, 3.2 * MV), (3.2 * MV + 1e-9, 3.3 * MV),
                                             (3.29 * MV, 3.3 * MV)])
def test_floor_rounds_up_to_the_next_tenth_of_a_millivolt(least, expected):
    records = [unstable(3.0 * MV), record(least), record(5.0 * MV)]
    assert floor.floor_of(records) == pytest.approx(expected, abs=1e-12)


def test_floor_is_never_below_one_millivolt():
    assert floor.floor_of([unstable(0.3 * MV), record(0.5 * MV), record(2.0 * MV)]) == floor.LEAST_FLOOR
    assert floor.floor_of([unstable(0.9 * MV), record(1.0 * MV + 1e-9)]) == pytest.approx(1.1 * MV, abs=1e-12)


def test_study_with_no_unstable_bump_gives_one_millivolt():
    assert floor.floor_of([record(3.0 * MV), record(40.0 * MV)]) == floor.LEAST_FLOOR


def test_no_stable_peak_above_the_largest_unstable_raises():
    with pytest.raises(FloorError, match="no stable peak"):
        floor.floor_of([record(1.0 * MV), unstable(5.0 * MV)])


@pytest.mark.parametrize("records", [[], [record(0.0)], [record(0.0), record(0.0, 0.0)],
                                     [record(math.nan, math.nan, status=("failed", "failed"))]])
def test_study_with_no_bump_raises(records):
    with pytest.raises(FloorError, match="no (record|bump)"):
        floor.floor_of(records)


# ------------------------------------------------------------------------------
# Stability bounds
# ------------------------------------------------------------------------------

# Each case: tight value, bound on it; the peak or width at the project's
# reltol lies just inside or just outside the bound
HEIGHT_CASES = [(20 * MV, 15 * MV), (0.5, 0.025)]
WIDTH_CASES  = [(0.01, 0.002), (1.0, 0.05)]
EDGE         = 1e-9


@pytest.mark.parametrize("tight, bound", HEIGHT_CASES)
@pytest.mark.parametrize("sense", [+1, -1])
def test_height_just_inside_and_just_past_its_bound(tight, bound, sense):
    assert noise.allowed_height(tight) == pytest.approx(bound)
    inside = record(tight - sense * (bound - EDGE), tight_peak=tight)
    past = record(tight - sense * (bound + EDGE), tight_peak=tight)
    assert inside.stable and not past.stable


@pytest.mark.parametrize("tight, bound", WIDTH_CASES)
@pytest.mark.parametrize("sense", [+1, -1])
def test_width_just_inside_and_just_past_its_bound(tight, bound, sense):
    assert noise.allowed_width(tight) == pytest.approx(bound)
    inside = record(10 * MV, tight + sense * (bound - EDGE), tight_width=tight)
    past = record(10 * MV, tight + sense * (bound + EDGE), tight_width=tight)
    assert inside.stable and not past.stable


@pytest.mark.parametrize("offset, expected", [(15 * MV - EDGE, 5.0 * MV), (15 * MV + EDGE, 8.0 * MV)])
def test_floor_follows_a_bump_just_inside_and_just_past_the_height_bound(offset, expected):
    # The tight peak is 20 mV, whose bound is 15 mV
    candidate = record(5.0 * MV, tight_peak=5.0 * MV + offset)
    records = [unstable(2.0 * MV), candidate, record(8.0 * MV)]
    assert floor.floor_of(records) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("offset, expected", [(0.05 - EDGE, 5.0 * MV), (0.05 + EDGE, 8.0 * MV)])
def test_floor_follows_a_bump_just_inside_and_just_past_the_width_bound(offset, expected):
    candidate = record(5.0 * MV, 1.0 + offset, tight_width=1.0)
    records = [unstable(2.0 * MV), candidate, record(8.0 * MV)]
    assert floor.floor_of(records) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("status", [("not over", "over"), ("over", "not over"), ("over", "unresolved")])
def test_trace_not_measured_makes_the_record_unstable(status):
    peak_width = [0.5 if state == "over" else math.nan for state in status]
    candidate = Record("candidate", status, (5 * MV, 5 * MV), tuple(peak_width), (1.0, 1.0))
    assert not candidate.stable
    assert floor.floor_of([candidate, record(6.0 * MV)]) == pytest.approx(6.0 * MV, abs=1e-12)


def test_failed_record_is_dropped():
    failed = Record("failed", ("over", "failed"), (0.9, math.nan), (0.2, math.nan), (1.0, math.nan))
    assert floor.floor_of([failed, unstable(2.0 * MV), record(3.0 * MV)]) == pytest.approx(3.0 * MV, abs=1e-12)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

GARBLED = [
    Record("nan peak", ("over", "over"), (math.nan, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    Record("negative peak", ("over", "over"), (-1 * MV, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    Record("text peak", ("over", "over"), ("1e-3", 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    Record("missing width", ("over", "over"), (1 * MV, 1 * MV), (math.nan, 0.5), (1.0, 1.0)),
    Record("width not over", ("not over", "over"), (1 * MV, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    Record("unknown status", ("flat", "over"), (1 * MV, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    Record("one reltol", ("over",), (1 * MV,), (0.5,), (1.0,)),
    Record("no window", ("over", "over"), (1 * MV, 1 * MV), (0.5, 0.5), (0.0, 1.0)),
    Record("", ("over", "over"), (1 * MV, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
    ("point", ("over", "over"), (1 * MV, 1 * MV), (0.5, 0.5), (1.0, 1.0)),
]


@pytest.mark.parametrize("garbled", GARBLED,
                         ids=lambda entry: entry.point or "no point" if isinstance(entry, Record) else "tuple")
def test_garbled_record_raises(garbled):
    with pytest.raises(FloorError):
        floor.floor_of([unstable(2.0 * MV), record(3.0 * MV), garbled])


def test_trace_of_unknown_status_raises():
    with pytest.raises(FloorError, match="status"):
        Trace("flat", 0.0, 0.0, 1.0)


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

def triangle(peak, width, start=0.2 * NS, stop=3 * NS, rest=1, samples=3001):
    """An output at rest (0 or 1) with a triangular bump toward the other rail, width at half height in s."""
    time = np.linspace(0, stop, samples)
    bump = peak * np.clip(1 - np.abs(time - start - width) / width, 0, None)
    return time, (VDD - bump if rest else bump)


@pytest.mark.parametrize("rest", [0, 1])
def test_triangle_bump_by_hand(rest):
    # A triangle of base 2w has its half height w wide
    time, vout = triangle(0.1, 0.4 * NS, rest=rest)
    trace = floor.judge(time, vout, VDD, rest, 1.0)
    assert trace.status == "over"
    assert trace.height == pytest.approx(0.1, rel=1e-6)
    assert trace.width == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("rest", [0, 1])
def test_overshoot_beyond_the_own_rail_is_not_the_bump(rest):
    time, vout = triangle(0.1, 0.4 * NS, rest=rest)
    beyond = vout + (0.3 if rest else -0.3) * np.exp(-((time - 2 * NS) / (0.1 * NS)) ** 2)
    trace = floor.judge(time, beyond, VDD, rest, 1.0)
    assert trace.height == pytest.approx(0.1, rel=1e-6) and trace.width == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("rest", [0, 1])
def test_output_just_past_half_vdd_fails(rest):
    time, vout = triangle(0.8 + 1e-6, 0.4 * NS, rest=rest)
    assert floor.judge(time, vout, VDD, rest, 1.0).status == "failed"
    time, vout = triangle(0.8 - 1e-3, 0.4 * NS, rest=rest)
    assert floor.judge(time, vout, VDD, rest, 1.0).status == "over"


def test_bump_above_half_its_height_at_the_end_is_not_over():
    time, vout = triangle(0.1, 0.4 * NS, rest=0)
    vout = vout.copy()
    vout[-1] = 0.05 + 1e-9
    trace = floor.judge(time, vout, VDD, 0, 1.0)
    assert trace.status == "not over" and trace.height == pytest.approx(0.1, rel=1e-6) and math.isnan(trace.width)
    vout[-1] = 0.05 - 1e-6
    assert floor.judge(time, vout, VDD, 0, 1.0).status == "over"


def test_output_at_its_rail_is_no_bump():
    time = np.linspace(0, 1 * NS, 11)
    assert floor.judge(time, np.full(11, VDD), VDD, 1, 1.0) == Trace("over", 0.0, 0.0, 1.0)


def test_output_above_half_the_peak_at_the_start_is_unresolved():
    time = np.linspace(0, 1 * NS, 101)
    vout = 1e-3 * (1 + 0.2 * np.exp(-((time - 0.5 * NS) / (0.05 * NS)) ** 2)) * np.where(time < 0.9 * NS, 1, 0.1)
    assert floor.judge(time, vout, VDD, 0, 1.0).status == "unresolved"


def two_lobes(valley):
    """A spike of 12.3 mV at 145 ps on a broad lobe, with the valley between them in V."""
    time = np.linspace(0, 400e-12, 4001)
    knots = ([0, 120e-12, 145e-12, 170e-12, 200e-12, 240e-12, 400e-12], [0, 0, 12.3 * MV, valley, 7 * MV, 0, 0])
    return time, np.interp(time, *knots)


def test_two_lobed_bump_width_jumps_where_its_valley_passes_half_height():
    """Finding: the full width at half height of a two-lobed bump is not continuous.

    A valley 20 uV either side of half the peak moves the width from the
    spike alone to both lobes, so the record is unstable although its peak
    agrees. The largest unstable peak of ss_150C_1v60 is such a record.
    """
    above = floor.judge(*two_lobes(6.15 * MV + 20e-6), VDD, 0, 1.0)
    below = floor.judge(*two_lobes(6.15 * MV - 20e-6), VDD, 0, 1.0)
    assert above.height == pytest.approx(below.height, rel=1e-5)
    assert above.height == pytest.approx(12.3 * MV, rel=1e-3)

    # Half height crossed at 132.5 ps, then at 169.9 ps in the valley or at 204.9 ps on the broad lobe
    assert below.width == pytest.approx(0.0374, abs=0.0005) and above.width == pytest.approx(0.0724, abs=0.0005)
    split = Record("split", ("over", "over"), (below.height, above.height), (below.width, above.width), (1.0, 1.0))
    assert not split.stable


@pytest.mark.parametrize("time, vout, rest", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0),
    ([0.0, 1.0, 2.0], [0.0, 0.1], 0),
    ([0.0, 2.0, 1.0], [0.0, 0.1, 0.0], 0),
    ([0.0, 1.0], [0.0, 0.1], 0),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.0], 2),
])
def test_garbled_trace_raises(time, vout, rest):
    with pytest.raises(FloorError):
        floor.judge(time, vout, VDD, rest, 1.0)


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def series(peaks, statuses=None):
    """Coarse points of one series with the traces of the given peaks."""
    chosen = noise.sets_of(cells.cell("o21ai_2"), "A1")[0]
    points = [floor.Point("ss_125C_1v60", chosen, 1.0, 0.0005, height) for height in floor.coarse_heights(VDD)]
    statuses = statuses or ["over"] * len(peaks)
    traces = {point: Trace(status, peak, 0.5, 1.0) for point, peak, status in zip(points, peaks, statuses)}
    return points[:len(peaks)], traces


def test_coarse_heights_run_from_a_twentieth_of_vdd_to_vdd():
    heights = floor.coarse_heights(VDD)
    assert len(heights) == 20 and heights[0] == pytest.approx(0.08) and heights[-1] == pytest.approx(VDD)
    assert np.allclose(np.diff(heights), 0.08)


@pytest.mark.parametrize("order", [1, -1])
def test_eight_dense_heights_inside_a_passing_interval_in_both_directions(order):
    peaks = [0.1 * MV, 0.4 * MV, 21 * MV, 40 * MV][::order]
    points, traces = series(peaks)
    dense = floor.dense_points(points, traces)
    low, high = points[1].height, points[2].height
    assert [point.height for point in dense] == pytest.approx(list(np.linspace(low, high, 10)[1:-1]))
    assert all(point.series == points[0].series for point in dense)


@pytest.mark.parametrize("peaks", [[0.5 * MV, 21 * MV], [0.4 * MV, 20 * MV], [0.6 * MV, 40 * MV],
                                   [0.4 * MV, 6 * MV]])
def test_no_dense_heights_without_a_pass_past_both_limits(peaks):
    points, traces = series(peaks)
    assert floor.dense_points(points, traces) == []


def test_failed_output_counts_as_a_peak_above_twenty_millivolts():
    points, traces = series([0.1 * MV, math.nan], ["over", "failed"])
    assert len(floor.dense_points(points, traces)) == floor.DENSE_HEIGHTS


@pytest.mark.parametrize("values, expected", [
    ((0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9), (0.1, 0.3, 0.5, 0.7, 0.9)),
    ((0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8), (0.1, 0.3, 0.5, 0.6, 0.8)),
    ((0.1, 0.2, 0.3, 0.4, 0.5), (0.1, 0.2, 0.3, 0.4, 0.5)),
    ((0.1, 0.2), (0.1, 0.2)),
])
def test_five_points_of_an_axis_by_index(values, expected):
    assert floor.axis_points(values) == expected


def test_empty_axis_raises():
    with pytest.raises(FloorError, match="axis"):
        floor.axis_points(())


def test_reltols_are_those_of_the_noise_decks_and_ten_times_tighter():
    assert floor.RELTOLS == (1e-5, 1e-6)
    assert floor.options(1e-5) == noise.OPTIONS != decks.OPTIONS
    assert floor.options(1e-6) == noise.OPTIONS.replace("reltol=1e-5", "reltol=1e-6")


@pytest.mark.parametrize("value, written", [(1e-4, "1e-4"), (1e-5, "1e-5"), (2.5e-5, "2.5e-5"), (0.001, "1e-3")])
def test_reltol_as_written_in_the_deck(value, written):
    assert floor.power(value) == written


@pytest.mark.parametrize("options", ["klu method=gear", "reltol=1e-4 reltol=1e-4", "klu reltol=1e-4x",
                                     "klu reltol=0", "klu reltol=-1e-4"])
def test_options_without_one_reltol_raise(monkeypatch, options):
    monkeypatch.setattr(noise, "OPTIONS", options)
    with pytest.raises(FloorError, match="reltol"):
        floor.options(1e-5)


class Planned(Exception):
    pass


class Capture:
    """An engine that keeps the batches it is given and runs none."""

    def __init__(self, build):
        self.build, self.batches = build, []

    def run(self, batches, stage):
        self.batches += batches
        raise Planned


def test_one_set_at_two_corners_runs_in_two_decks(tmp_path):
    chosen = noise.sets_of(cells.cell("xnor2_1"), "B")[0]
    work = []
    for name in ("ss_125C_1v60", "ss_150C_1v60"):
        bench = floor.Bench(kit.corner(name), kit.header(HEADER), tmp_path, floor.PROJECT_RELTOL)
        work.append((bench, floor.Point(name, chosen, POINT_WIDTH, POINT_LOAD, POINT_HEIGHT)))
    engine = Capture(tmp_path)
    with pytest.raises(Planned):
        floor.simulate(work, engine, "corners")
    assert sorted(re.findall(r"(?m)^\.temp (\S+)$", batch.deck)[0] for batch in engine.batches) == ["125", "150"]


def test_point_on_a_testbench_of_another_corner_raises(tmp_path):
    chosen = noise.sets_of(cells.cell("xnor2_1"), "B")[0]
    bench = floor.Bench(kit.corner("ss_125C_1v60"), kit.header(HEADER), tmp_path, floor.PROJECT_RELTOL)
    point = floor.Point("ss_150C_1v60", chosen, POINT_WIDTH, POINT_LOAD, POINT_HEIGHT)
    with pytest.raises(FloorError, match="testbench"):
        floor.simulate([(bench, point)], Capture(tmp_path), "corners")


@pytest.mark.parametrize("reltol", [1e-5, 1e-6])
def test_deck_holds_the_options_of_its_reltol(tmp_path, reltol):
    corner = kit.corner(CORNER)
    bench = floor.Bench(corner, kit.header(HEADER), tmp_path, reltol)
    chosen = noise.sets_of(cells.cell("xnor2_1"), "B")[0]
    text = bench.deck(chosen, [noise.Glitch(POINT_WIDTH, POINT_HEIGHT, POINT_LOAD, 1.0)], "title").deck
    assert re.findall(r"(?m)^\.options?\s+(.*)$", text) == [floor.options(reltol)]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_names_the_run_floor_and_nearest_records(tmp_path):
    records = [unstable(2.0 * MV, "ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF 0.08 V")]
    records += [record(peak * MV, point=f"ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF {peak:g} V")
                for peak in (1.0, 2.5, 3.0)]
    path = tmp_path / "floor.md"
    assert floor.report({"ss_125C_1v60": records}, "run-name", path) == pytest.approx(2.5 * MV, abs=1e-12)
    text = path.read_text()
    assert "generated by robustmargin/methods/floor.py from run run-name" in text
    assert "| ss_125C_1v60 | 4 | 3 | 0 | 4 | 0 | 0 | 1 |" in text
    assert ("| ss_125C_1v60 | 2.0000 | ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF 0.08 V | 2.0000 | 500.0 "
            "| 600.0 | 2.5 |") in text
    assert "| ss_125C_1v60 o21ai_2 A1 A20_B11 1 ns 0.0005 pF | 1 | 2.0000 |" in text
    assert text.count("| yes |") == 3 and text.count("| no |") == 1
    assert "The noise decks run at reltol 1e-5 and the timing decks at reltol 1e-3." in text
    first = floor.PROBES[0][0]
    assert f"| {first} | 1e-3 | 10.41 | 39.5 | - | - |" in text
    assert "| 2026-12-20T20:54Z 4b17f73 | 1e-4 | 1e-5 | five starting widths and five shipped loads | 14.5 |" in text
    assert re.findall(r"(?m)^## (\d) ", text) == list("1234567")


def test_report_gives_this_runs_figures_of_the_probe_point(tmp_path):
    point = floor.PROBES[0][0]
    probe = record(7.7 * MV, 0.0755, 7.5 * MV, 0.0789, point=point)
    records = [unstable(2.0 * MV, "ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF 0.08 V"), probe]
    floor.report({"ss_125C_1v60": records}, "run-name", tmp_path / "floor.md")
    text = (tmp_path / "floor.md").read_text()
    assert f"| {point} | 1e-5 | 7.54 | 78.8 | 7.7000 | 75.5 |" in text
    assert f"| {point} | 1e-6 | 7.54 | 78.8 | 7.5000 | 78.9 |" in text
    assert f"| {point} | 1e-3 | 10.41 | 39.5 | - | - |" in text
    assert "Over the whole run no record passes the peak bound" in text
    assert "The dense rule added no height in this run" in text
    assert "In this run no kept record holds such a trace." in text


# ------------------------------------------------------------------------------
# Limits of the study
# ------------------------------------------------------------------------------

def at(width, load, height):
    """A point of o21ai_2 A1 at ss_125C_1v60, whose study axes run 0.02 to 1 ns and 0.0005 to 0.287 pF."""
    return f"ss_125C_1v60 o21ai_2 A1 A20_B11 low {width:g} ns {load:g} pF {height:g} V"


def limit_records():
    """Records of known figures; the two at 0.0825 ns lie off the first, middle and last study width."""
    unresolved = Record(at(0.0825, 0.0005, 0.9), ("over", "unresolved"), (45 * MV, 44 * MV), (0.5, math.nan),
                        (1.0, 1.0))
    return [record(10 * MV, tight_peak=11 * MV, point=at(1, 0.0005, 0.1)),
            record(12 * MV, tight_peak=12.5 * MV, point=at(0.02, 0.286875, 0.2)),
            unstable(8 * MV, at(1, 0.0005, 0.3)),
            record(40 * MV, tight_peak=20 * MV, point=at(0.0825, 0.0005, 0.4)),
            unresolved,
            record(42 * MV, point=at(1, 0.0005, 0.5)),
            record(50 * MV, point=at(0.2, 0.0119765, 0.6))]


@pytest.mark.parametrize("order", [1, -1])
def test_limits_figures_in_both_orders(order):
    records = limit_records()[::order]
    found = floor.limits(records)
    assert (found["kept"], found["below"], found["unstable below"], found["by peak"]) == (7, 3, 1, 1)
    assert found["largest change"].point == at(1, 0.0005, 0.1)
    assert floor.peak_change(found["largest change"]) == pytest.approx(1 / 11)
    assert found["share"] == 5 and found["share worst"].point == at(1, 0.0005, 0.3)
    assert found["share floor"] == pytest.approx(10 * MV, abs=1e-12)
    assert [item.point for item in found["unread"]] == [at(0.0825, 0.0005, 0.9)]
    assert found["floor read"] == pytest.approx(42 * MV, abs=1e-12)
    assert floor.floor_of(records) == pytest.approx(50 * MV, abs=1e-12)


@pytest.mark.parametrize("peaks, change", [((10 * MV, 11 * MV), 1 / 11), ((12 * MV, 11 * MV), 1 / 11),
                                           ((0.0, 0.0), 0.0), ((1 * MV, 0.0), math.inf)])
def test_peak_change_is_a_share_of_the_tight_peak(peaks, change):
    assert floor.peak_change(record(peaks[0], tight_peak=peaks[1])) == pytest.approx(change)


def test_limits_report_their_figures(tmp_path):
    floor.report({"ss_125C_1v60": limit_records()}, "run-name", tmp_path / "floor.md")
    text = (tmp_path / "floor.md").read_text().split("## 7 Limits")[1]
    assert "In this run 3 of the 7 kept records have both peaks below 15 mV, 1 of them unstable." in text
    assert "The largest peak change among the stable ones is 9.1 %, from 11.0000 mV at reltol 1e-6" in text
    assert "Over the whole run 1 record passes the peak bound." in text
    assert "In this run 1 kept record holds such a trace, 1 unresolved and 0 not over." in text
    assert "give a floor of 10.0 mV against 50.0 mV" in text
    assert "the floor without these records would be 42.0 mV" in text


@pytest.mark.parametrize("height, expected", [(0.72, False), (0.72 + 0.08 / 9, True), (1.6, False)])
def test_dense_record_lies_off_the_coarse_heights(height, expected):
    assert floor.dense(record(1 * MV, point=at(1, 0.0005, height))) is expected


@pytest.mark.parametrize("label", ["ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF",
                                   "ss_125C_1v60 o21ai_2 A1 A20_B11 low x ns 0.0005 pF 0.1 V",
                                   "ss_125C_1v60 o21ai_2 A1 A20_B11 low 1 ps 0.0005 pF 0.1 V"])
def test_garbled_point_label_raises(label):
    with pytest.raises(FloorError, match="point"):
        floor.label_axes(label)


def test_point_of_an_unknown_corner_raises():
    with pytest.raises(FloorError, match="nokit is not a corner"):
        floor.first_study_share([record(1 * MV, point="nokit o21ai_2 A1 A20_B11 low 1 ns 0.0005 pF 0.1 V")])


def test_study_axes_are_the_starting_widths_and_the_shipped_loads():
    widths, loads = floor.study_axes(cells.cell("o21ai_2"), kit.corner("ss_125C_1v60"))
    assert widths == (0.02, 0.07, 0.2, 0.35, 1.0)
    assert loads == (0.0005, 0.00415474, 0.0119765, 0.099519, 0.286875)


def test_report_of_no_corner_raises(tmp_path):
    with pytest.raises(FloorError):
        floor.report({}, "run-name", tmp_path / "floor.md")


# ------------------------------------------------------------------------------
# One point against a second deck
# ------------------------------------------------------------------------------

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "floor" / "bump.sp"

CORNER = "ss_125C_1v60"
HEADER = "ss_100C_1v60"
TEMP   = 125

# A stable point above the floor of run 2026-12-20T16:51Z 35a32eb-dirty, a
# dip of the high output of xnor2_1 with A high and B glitching down
POINT_WIDTH  = 0.2375
POINT_HEIGHT = 0.96
POINT_LOAD   = 0.0005
POINT_SIDE   = (("A", 1),)

# The point's glitch start, maximum step of a twentieth of the width and
# window after the glitch, written out rather than taken from the project
START = 20e-12
STEPS = 20
TAIL  = 0.475e-9

# Agreement of the two decks, far inside a factor of 2. The decks differ in
# the order of their lines, which moves the accepted steps. They left 0.6 %
# in the peak and 0.4 % in the width at reltol 1e-4, and 0.4 % and 0.04 % at
# 1e-5.
HEIGHT_SHARE = 0.02
WIDTH_SHARE  = 0.03


def second_deck(models, cell_netlist, reltol):
    width = POINT_WIDTH * NS
    return DECK.read_text().format(
        title=f"second floor deck at reltol {floor.power(reltol)}", models=models, netlist=cell_netlist,
        reltol=floor.power(reltol),
        start=f"{START:.9g}", bottom_time=f"{START + width:.9g}", bottom=f"{VDD - POINT_HEIGHT:.9g}",
        end=f"{START + 2 * width:.9g}", load=f"{POINT_LOAD * 1e-12:.9g}", step=f"{width / STEPS:.9g}",
        stop=f"{START + 2 * width + TAIL:.9g}")


def run_second(folder, text):
    """The rawfile plot of one ngspice -b run of the second deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log), log[-2000:]
    return rawfile.read_one(folder / "bump.raw")


def dip_by_hand(time, vout):
    """Vertex of the parabola through the largest dip sample and its neighbours, and the width at half it."""
    dip = VDD - vout
    peak = int(np.argmax(dip))
    curvature, slope, value = np.polyfit(time[peak - 1:peak + 2] - time[peak], dip[peak - 1:peak + 2], 2)
    height = value - slope ** 2 / (4 * curvature)
    half = height / 2
    before = np.flatnonzero(dip[:peak] < half)[-1]
    after = peak + np.flatnonzero(dip[peak:] < half)[0]
    fall = np.interp(half, dip[before:before + 2], time[before:before + 2])
    rise = np.interp(half, dip[after - 1:after + 1][::-1], time[after - 1:after + 1][::-1])
    return float(height), float(rise - fall) / NS


def test_one_point_at_both_reltols_agrees_with_a_second_deck(tmp_path):
    build = tmp_path / "build"
    corner = kit.corner(CORNER)
    assert (corner.process, corner.temp, corner.vdd) == ("ss", TEMP, VDD)
    assert f".temp {TEMP}\n" in DECK.read_text()

    # The hand-written deck runs at the noise decks' reltol and ten times tighter
    for reltol in floor.RELTOLS:
        text = second_deck("models", "netlist", reltol)
        assert re.findall(r"(?m)^\.options?\s+(.*)$", text) == [floor.options(reltol)]
    assert ".option " + noise.OPTIONS + "\n" in second_deck("models", "netlist", floor.PROJECT_RELTOL)

    cell = cells.cell("xnor2_1")
    assert tuple(netlist.read(cell.name).ports) == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    chosen = next(item for item in noise.sets_of(cell, "B")
                  if item.region.name == "high" and item.side.levels == POINT_SIDE)
    assert chosen.output_rest == 1
    point = floor.Point(CORNER, chosen, POINT_WIDTH, POINT_LOAD, POINT_HEIGHT)
    engine = runner.Runner(build=build, jobs=2, echo=lambda text: None)
    header = kit.header(HEADER)
    benches = [floor.Bench(corner, header, build, reltol) for reltol in floor.RELTOLS]
    traces = floor.simulate([(bench, point) for bench in benches], engine, "second")
    models, cell_netlist = kit.model_file(corner.process, build), netlist.write(cell.name, build / "netlists")

    for reltol in floor.RELTOLS:
        plot = run_second(tmp_path / f"second-{floor.power(reltol)}", second_deck(models, cell_netlist, reltol))
        time, vin, vout = plot["time"].real, plot["v(b)"].real, plot["v(y)"].real

        # The deck is the point meant, and the output is back at its rail
        assert np.min(vin) == pytest.approx(VDD - POINT_HEIGHT, abs=1e-6)
        assert time[np.argmin(vin)] == pytest.approx(START + POINT_WIDTH * NS, abs=1e-15)
        assert time[-1] == pytest.approx(START + 2 * POINT_WIDTH * NS + TAIL, rel=1e-6)
        assert vout[-1] == pytest.approx(VDD, abs=1e-4)

        dip, width = dip_by_hand(time, vout)
        overshoot = float(np.max(vout - VDD))
        trace = traces[reltol, point]
        print(f"reltol {floor.power(reltol)}: project {trace.height * 1e3:.4f} mV {trace.width * 1e3:.2f} ps, "
              f"second {dip * 1e3:.4f} mV {width * 1e3:.2f} ps, overshoot {overshoot * 1e3:.4f} mV")
        assert trace.status == "over" and trace.tail * NS == pytest.approx(TAIL)

        # The tolerances tell a factor of 2 and the overshoot apart
        assert abs(overshoot - dip) > 4 * HEIGHT_SHARE * dip
        assert trace.height == pytest.approx(dip, rel=HEIGHT_SHARE)
        assert trace.width == pytest.approx(width, rel=WIDTH_SHARE)

# ==============================================================================
# test_playback.py
# Tests of reading noise groups back, interpolating and judging them
# ==============================================================================

import itertools
import math
import pathlib
import re

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.checks import playback
from robustmargin.kit import syntax
from robustmargin.liberty import reader
from robustmargin.methods import noise
from robustmargin.checks.playback import PlaybackError
from robustmargin.liberty.reader import ReaderError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "playback"
GOOD  = CASES / "good.lib"
SCALED = CASES / "good_mv_ps_ff.lib"
O21AI = cells.PREFIX + "o21ai_2"
VDD   = 1.6

# Each bad group and what the reader says of it
BAD_GROUPS = {
    "immunity_empty_value.lib":      "holds '', which is not a number",
    "immunity_extra_index.lib":      "holds index_3, which it cannot read",
    "immunity_extra_simple.lib":     "holds sigma, which it cannot read",
    "immunity_falling_index.lib":    "index_1 of noise_immunity_low must rise",
    "immunity_garbled_index.lib":    "index_1 holds '0.1x', which is not a number",
    "immunity_garbled_number.lib":   "values holds '0.1x', which is not a number",
    "immunity_missing_value.lib":    "a row of noise_immunity_low holds 1 values, 2 expected",
    "immunity_no_values.lib":        "needs one values, has 0",
    "immunity_wrong_rows.lib":       "has 2 value rows, 3 expected",
    "propagated_extra_index.lib":    "holds index_4, which it cannot read",
    "propagated_falling_index.lib":  "index_2 of propagated_noise_height_low must rise",
    "propagated_garbled_number.lib": "values holds '0.1x', which is not a number",
    "propagated_missing_value.lib":  "a row of propagated_noise_height_low holds 1 values, 2 expected",
    "propagated_two_dimensions.lib": "needs one index_3, has 0",
    "propagated_wrong_rows.lib":     "has 5 value rows, 6 expected",
}

# Each bad timing group of B1 and what the reader says of it; the line is
# that of the group's timing () or of its first noise group
BAD_TIMING = {
    "timing_when_unknown.lib":     ("noise", "when '!A1&!A2' names none of its side states (!A1&A2, A1&!A2, A1&A2)"),
    "timing_when_twice.lib":       ("timing", "a timing group with noise has 2 when attributes"),
    "timing_without_when.lib":     ("noise", "pin B1 has 3 side states, so each group needs a when"),
    "timing_same_state_twice.lib": (None, "a noise group is given twice for one timing group"),
}


def group_lines(lines, name):
    """First and last line index of the group that opens with name in the good file."""
    start = next(at for at, line in enumerate(lines) if line.strip().startswith(name + " ("))
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    end = next(at for at in range(start + 1, len(lines)) if lines[at] == indent + "}")
    return start, end, indent


def spliced(tmp_path, snippet):
    """The good file with its group of the snippet's name replaced by the snippet."""
    lines = GOOD.read_text().splitlines()
    text = (CASES / snippet).read_text().splitlines()
    start, end, indent = group_lines(lines, text[0].split()[0])
    path = tmp_path / snippet
    path.write_text("\n".join(lines[:start] + [indent + line for line in text] + lines[end + 1:]) + "\n")
    return path


def timing_spliced(tmp_path, snippet):
    """The good file with the timing group of the snippet's related pin replaced by the snippet's groups."""
    lines = GOOD.read_text().splitlines()
    text = (CASES / snippet).read_text().splitlines()
    related = text[1].strip()
    assert related.startswith("related_pin : ")
    start = next(at for at, line in enumerate(lines) if line.strip() == related) - 1
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    assert lines[start] == indent + "timing () {"
    end = next(at for at in range(start + 1, len(lines)) if lines[at] == indent + "}")
    shifted = [indent + line if not line.startswith("\"") else line for line in text]
    path = tmp_path / snippet
    path.write_text("\n".join(lines[:start] + shifted + lines[end + 1:]) + "\n")
    return path


def line_of(path, start, text):
    """The number of the first line from start on that begins with text."""
    lines = path.read_text().splitlines()
    return next(at + 1 for at in range(start, len(lines)) if lines[at].strip().startswith(text))


def edited(tmp_path, old, new, count=1):
    text = GOOD.read_text()
    assert text.count(old) == count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_headers_of_the_cases_read_with_the_kit():
    header = kit.read_header(GOOD)
    assert (header.time_unit, header.voltage_unit, header.capacitance_unit) == (1e-9, 1.0, 1e-12)
    assert header.operating_conditions["name"] == "ss_125C_1v60"
    header = kit.read_header(SCALED)
    assert header.time_unit == pytest.approx(1e-12)
    assert header.voltage_unit == pytest.approx(1e-3)
    assert header.capacitance_unit == pytest.approx(1e-15)


def test_good_file_reads():
    corner, tables = reader.read(GOOD)
    assert corner == kit.corner("ss_125C_1v60") and corner.vdd == VDD
    assert [table.group for table in tables] == ["noise_immunity_low", "propagated_noise_height_low",
                                                 "propagated_noise_width_low"]
    assert all((table.cell, table.pin, table.when) == (O21AI, "B1", "A1&!A2") for table in tables)
    assert all(table.key == "B1[A1&!A2]" and table.side.text == "A1=1 A2=0" for table in tables)
    immunity, height, width = tables

    # Two dimensions: widths in ns by loads in pF, values in V
    assert immunity.axes == ((0.02, 0.1, 0.5), (0.001, 0.01))
    assert immunity.values.shape == (3, 2)
    assert immunity.values.tolist() == [[0.71, 0.72], [0.65, 0.66], [0.61, 0.62]]
    assert (immunity.quantity, immunity.region) == ("immunity", noise.REGION["low"])

    # Three dimensions: rows run through the heights of each width
    assert height.axes == ((0.02, 0.1), (0.16, 0.4, 0.65), (0.001, 0.01))
    assert height.values.shape == (2, 3, 2)
    assert height.values[0, 2, 1] == 0.062 and height.values[1, 0, 1] == 0.022 and height.values[1, 1, 0] == 0.051
    assert (height.quantity, height.region) == ("height", noise.REGION["low"])
    assert width.values[1, 2, 0] == 0.181 and width.quantity == "width"

    # Lines of the groups in the file
    lines = GOOD.read_text().splitlines()
    for table in tables:
        assert lines[table.line - 1].strip().startswith(table.group + " (")


def test_units_scale_to_volts_nanoseconds_and_picofarads():
    # The same tables in mV, ps and fF read back as the V, ns and pF file
    _, good = reader.read(GOOD)
    corner, scaled = reader.read(SCALED)
    assert corner.name == "ss_125C_1v60"
    for expected, found in zip(good, scaled, strict=True):
        assert (found.group, found.key) == (expected.group, expected.key)
        for axis, other in zip(found.axes, expected.axes, strict=True):
            assert axis == pytest.approx(other, rel=1e-12)
        assert found.values == pytest.approx(expected.values, rel=1e-12)
    assert scaled[0].axes[0] == pytest.approx((0.02, 0.1, 0.5))
    assert scaled[1].axes[1] == pytest.approx((0.16, 0.4, 0.65))
    assert scaled[2].values[0, 0, 0] == pytest.approx(0.051)


def test_read_group_scales_each_quantity_by_its_own_unit():
    # Widths scale by the first factor, heights by the second and loads by the third
    _, tables = reader.read(GOOD)
    library = syntax._parse(GOOD.read_text(), GOOD)
    timing_group = library.groups("cell")[0].groups("pin")[3].groups("timing")[1]
    immunity, height, width = timing_group.groups("noise_immunity_low") + \
        timing_group.groups("propagated_noise_height_low") + timing_group.groups("propagated_noise_width_low")
    axes, values = reader.read_group(immunity, GOOD, (2.0, 3.0, 5.0))
    assert axes == (pytest.approx((0.04, 0.2, 1.0)), pytest.approx((0.005, 0.05)))
    assert values == pytest.approx(3.0 * tables[0].values)
    axes, values = reader.read_group(height, GOOD, (2.0, 3.0, 5.0))
    assert axes[1] == pytest.approx((0.48, 1.2, 1.95))
    assert values == pytest.approx(3.0 * tables[1].values)
    axes, values = reader.read_group(width, GOOD, (2.0, 3.0, 5.0))
    assert values == pytest.approx(2.0 * tables[2].values)


def test_every_bad_case_is_listed():
    names = {path.name for path in CASES.glob("*.lib") if not path.name.startswith("good")}
    assert names == set(BAD_GROUPS) | set(BAD_TIMING)


@pytest.mark.parametrize("name", sorted(BAD_GROUPS))
def test_bad_group_raises_in_read_group(name):
    path = CASES / name
    group = syntax._parse(path.read_text(), path)
    with pytest.raises(ReaderError, match=re.escape(BAD_GROUPS[name])):
        reader.read_group(group, path, (1.0, 1.0, 1.0))


@pytest.mark.parametrize("name", sorted(BAD_GROUPS))
def test_bad_group_raises_in_a_whole_file(tmp_path, name):
    with pytest.raises(ReaderError, match=re.escape(BAD_GROUPS[name])):
        reader.read(spliced(tmp_path, name))


@pytest.mark.parametrize("name", ["good_group_immunity.lib", "good_group_height.lib"])
def test_good_group_spliced_in_reads_as_the_good_file(tmp_path, name):
    # The splice of the cases above keeps a file readable
    path = CASES / name
    axes, values = reader.read_group(syntax._parse(path.read_text(), path), path, (1.0, 1.0, 1.0))
    _, tables = reader.read(spliced(tmp_path, name))
    _, expected = reader.read(GOOD)
    assert [(table.group, table.axes, table.values.tolist(), table.line) for table in tables] == \
        [(table.group, table.axes, table.values.tolist(), table.line) for table in expected]
    assert any(table.axes == axes and table.values.tolist() == values.tolist() for table in expected)


# ------------------------------------------------------------------------------
# Timing groups of side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(BAD_TIMING))
def test_bad_timing_group_raises_at_its_line(tmp_path, name):
    where, message = BAD_TIMING[name]
    path = timing_spliced(tmp_path, name)
    start = line_of(path, 0, "related_pin : \"B1\"") - 2
    line = {"timing": start + 1, "noise": line_of(path, start, "noise_immunity_low ("), None: None}[where]
    with pytest.raises(ReaderError, match=re.escape(message)) as raised:
        reader.read(path)
    if line is not None:
        assert f"line {line}:" in str(raised.value)


def test_two_side_states_of_one_pin_read_as_tables_of_their_own(tmp_path):
    _, tables = reader.read(timing_spliced(tmp_path, "good_timing_two_states.lib"))
    _, good = reader.read(GOOD)
    assert [(table.key, table.group) for table in tables] == \
        [(key, table.group) for key in ("B1[A1&!A2]", "B1[A1&A2]") for table in good]
    assert [table.side.text for table in tables] == ["A1=1 A2=0"] * 3 + ["A1=1 A2=1"] * 3

    # The second state's values lie 0.1 above the first's
    for first, second in zip(tables[:3], tables[3:]):
        assert first.axes == second.axes
        assert second.values == pytest.approx(first.values + 0.1, abs=1e-12)
    assert [table.values.tolist() for table in tables[:3]] == [table.values.tolist() for table in good]


def test_pin_of_one_side_state_reads_without_when(tmp_path):
    _, tables = reader.read(timing_spliced(tmp_path, "good_timing_one_state.lib"))
    assert [(table.pin, table.when, table.key) for table in tables] == \
        [("A1", "", "A1")] * 3 + [("B1", "A1&!A2", "B1[A1&!A2]")] * 3
    assert tables[0].side.text == "A2=0 B1=1"


def test_table_whose_cell_is_unknown_has_no_side_state():
    table = reader.Table(cells.PREFIX + "nokit_1", "A", "", "noise_immunity_low", (), np.zeros(0), 7)
    with pytest.raises(ReaderError, match="line 7: "):
        table.side


def test_unknown_noise_group_raises(tmp_path):
    path = edited(tmp_path, "propagated_noise_height_low (", "propagated_noise_height_middle (")
    with pytest.raises(ReaderError, match="unknown noise group"):
        reader.read(path)


def test_group_given_twice_raises(tmp_path):
    path = edited(tmp_path, "propagated_noise_width_low (", "propagated_noise_height_low (")
    with pytest.raises(ReaderError, match="twice"):
        reader.read(path)


def test_noise_in_a_timing_group_without_related_pin_raises(tmp_path):
    path = edited(tmp_path, "related_pin : \"B1\";\n", "")
    with pytest.raises(ReaderError, match="related_pin"):
        reader.read(path)


@pytest.mark.parametrize("old, new", [
    ("values(\"0.71, 0.72\"", "values(\"0.71, 0.72"),
    ("    cell (\"sky130_fd_sc_hd__o21ai_2\") {\n", ""),
])
def test_garbled_liberty_raises(tmp_path, old, new):
    with pytest.raises(ReaderError):
        reader.read(edited(tmp_path, old, new))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ReaderError):
        reader.read(tmp_path / "absent.lib")


def test_region_and_quantity_of_every_group_name():
    for region in noise.REGIONS:
        for group, quantity in ((region.immunity, "immunity"), (region.propagated("height"), "height"),
                                (region.propagated("width"), "width")):
            table = reader.Table(O21AI, "B1", "A1&!A2", group, (), np.zeros(0), 1)
            assert (table.region, table.quantity) == (region, quantity)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

X = (0.02, 0.1, 0.5)
Y = (0.2, 0.4, 0.8)
Z = (0.001, 0.01, 0.1)


def trilinear(x, y, z):
    return 0.3 + 2.0 * x + 0.7 * y + 5.0 * z + 40.0 * x * y * z


def bilinear(x, z):
    return 1.0 + 3.0 * x + 20.0 * z + 50.0 * x * z


def table_of(function, *axes):
    return np.array([[function(*point) for point in itertools.product(*axes)]]).reshape([len(axis) for axis in axes])


def squares_3d():
    """(9i + 3j + k) squared, which is not multilinear."""
    return np.array([(9 * i + 3 * j + k) ** 2 for i in range(3) for j in range(3) for k in range(3)],
                    float).reshape(3, 3, 3)


def test_multilinear_table_has_distinct_corners():
    assert len(set(table_of(trilinear, X, Y, Z).ravel())) == 27
    assert len(set(table_of(bilinear, X, Z).ravel())) == 9


def test_grid_points_return_the_entries():
    values = squares_3d()
    for (i, x), (j, y), (k, z) in itertools.product(enumerate(X), enumerate(Y), enumerate(Z)):
        assert playback.interpolate((X, Y, Z), values, (x, y, z)) == pytest.approx(values[i, j, k])


@pytest.mark.parametrize("point", [
    (0.05, 0.3, 0.004),     # first interval of every axis
    (0.3, 0.6, 0.05),       # last interval of every axis
    (0.05, 0.7, 0.002),     # first, last, first
    (0.45, 0.25, 0.09),     # last, first, last
    (0.1, 0.6, 0.0055),     # on the middle width
    (0.01, 0.9, 0.2),       # outside, below and above
    (0.6, 0.1, 0.0005),
])
def test_trilinear_off_grid_is_exact_on_a_multilinear_table(point):
    assert playback.interpolate((X, Y, Z), table_of(trilinear, X, Y, Z), point) == \
        pytest.approx(trilinear(*point), rel=1e-12)


def test_trilinear_by_hand_in_the_last_interval_of_every_axis():
    # u = 0.75, v = 0.25, w = 0.25 in the cell (1, 1, 1). The trilinear value
    # of n**2 is the square of the interpolated n = 20.75, plus
    # 81 u(1 - u) + 9 v(1 - v) + w(1 - w) = 91 * 0.1875
    assert playback.interpolate((X, Y, Z), squares_3d(), (0.4, 0.5, 0.0325)) == pytest.approx(447.625, rel=1e-12)
    # Corner by corner: 0.140625 * 169 + 0.046875 * (196 + 256) + 0.015625 * 289
    # + 0.421875 * 484 + 0.140625 * (529 + 625) + 0.046875 * 676
    assert (0.140625 * 169 + 0.046875 * (196 + 256) + 0.015625 * 289
            + 0.421875 * 484 + 0.140625 * (529 + 625) + 0.046875 * 676) == pytest.approx(447.625, rel=1e-12)


def test_trilinear_by_hand_at_the_centre_of_the_first_cell():
    # The mean of 0, 1, 9, 16, 81, 100, 144 and 169
    assert playback.interpolate((X, Y, Z), squares_3d(), (0.06, 0.3, 0.0055)) == pytest.approx(65.0, rel=1e-12)


def test_trilinear_extrapolates_linearly_from_the_last_cell():
    # 1.25 of the way along the last width interval: -0.25 * 169 + 1.25 * 484
    assert playback.interpolate((X, Y, Z), squares_3d(), (0.6, 0.4, 0.01)) == pytest.approx(562.75, rel=1e-12)


@pytest.mark.parametrize("point", [(0.05, 0.004), (0.3, 0.05), (0.45, 0.002), (0.01, 0.2)])
def test_bilinear_off_grid_is_exact_on_a_bilinear_table(point):
    assert playback.interpolate((X, Z), table_of(bilinear, X, Z), point) == pytest.approx(bilinear(*point), rel=1e-12)


def test_bilinear_by_hand_in_the_last_interval_of_both_axes():
    # (3i + k)**2 at u = 0.75, w = 0.25: 0.1875 * 16 + 0.0625 * 25 + 0.5625 * 49 + 0.1875 * 64
    values = np.array([(3 * i + k) ** 2 for i in range(3) for k in range(3)], float).reshape(3, 3)
    assert playback.interpolate((X, Z), values, (0.4, 0.0325)) == pytest.approx(44.125, rel=1e-12)


@pytest.mark.parametrize("axes, values, point", [
    ((X, Y, Z), np.ones((3, 3, 2)), (0.05, 0.3, 0.004)),
    ((X, Y, Z), np.ones((3, 3, 3)), (0.05, 0.3)),
    ((X, Z), np.ones((3, 3, 3)), (0.05, 0.004)),
    (((0.02, 0.5, 0.1), Y, Z), np.ones((3, 3, 3)), (0.05, 0.3, 0.004)),
    ((X, (0.2, 0.2, 0.8), Z), np.ones((3, 3, 3)), (0.05, 0.3, 0.004)),
    (((0.02,), Z), np.ones((1, 3)), (0.02, 0.004)),
    ((X, Y, Z), np.where(np.arange(27).reshape(3, 3, 3) == 13, math.nan, 1.0), (0.05, 0.3, 0.004)),
    ((X, Z), np.where(np.arange(9).reshape(3, 3) == 8, math.inf, 1.0), (0.05, 0.004)),
], ids=["shape", "short-point", "dimensions", "falling-widths", "repeated-height", "one-width", "nan", "inf"])
def test_garbled_table_raises(axes, values, point):
    with pytest.raises(PlaybackError):
        playback.interpolate(axes, values, point)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def table(group, values=np.zeros((2, 3, 2)), axes=((0.02, 0.1), (0.16, 0.4, 0.65), (0.001, 0.01))):
    return reader.Table(O21AI, "B1", "A1&!A2", group, axes, np.asarray(values, float), 1)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_picks_the_worst_ratio_not_the_worst_error(order):
    # 40 mV against 50 mV allowed is 0.8; -14 mV against the 15 mV floor is 0.93
    judged = [((0.05, 0.3, 0.004), 1.0, 1.04), ((0.3, 0.6, 0.05), 0.1, 0.086)][::order]
    verdict = playback.judge(table("propagated_noise_height_low"), judged)
    assert verdict.point == (0.3, 0.6, 0.05) and verdict.points == 2
    assert verdict.error == pytest.approx(-0.014) and verdict.allowed == 0.015
    assert verdict.ratio == pytest.approx(0.014 / 0.015) and verdict.passed
    assert (verdict.simulated, verdict.interpolated) == (0.1, 0.086)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_of_widths_takes_the_width_bound(order):
    # 20 ps against 25 ps is 0.8; 2.5 ps against the 2 ps floor is 1.25
    judged = [((0.05, 0.3, 0.004), 0.5, 0.52), ((0.3, 0.6, 0.05), 0.03, 0.0325)][::order]
    verdict = playback.judge(table("propagated_noise_width_low"), judged)
    assert verdict.point == (0.3, 0.6, 0.05)
    assert verdict.ratio == pytest.approx(1.25) and not verdict.passed


def test_judge_of_immunity_takes_the_height_bound():
    # 2.5 mV on 30 mV is within the 15 mV floor, though 8 % of the value
    verdict = playback.judge(table("noise_immunity_high", np.zeros((2, 2)), ((0.02, 0.1), (0.001, 0.01))),
                             [((0.06, 0.0055), 0.03, 0.0325)])
    assert verdict.allowed == 0.015 and verdict.passed


def test_judge_tie_keeps_the_first():
    judged = [((0.05, 0.3, 0.004), 1.0, 1.03), ((0.3, 0.6, 0.05), 1.0, 0.97)]
    assert playback.judge(table("propagated_noise_height_low"), judged).point == (0.05, 0.3, 0.004)


@pytest.mark.parametrize("judged", [[], [((0.05, 0.3, 0.004), math.nan, 1.0)], [((0.05, 0.3, 0.004), 1.0, math.inf)]])
def test_judge_refuses_missing_or_garbled_points(judged):
    with pytest.raises(PlaybackError):
        playback.judge(table("propagated_noise_height_low"), judged)


# Peaks in V at the worst point of a propagated table, against twice the floor
ONSET = noise.ONSET * noise.FLOOR


@pytest.mark.parametrize("order", [1, -1])
def test_judge_of_widths_keeps_the_peaks_of_its_worst_point(order):
    judged = [((0.05, 0.3, 0.004), 0.5, 0.52, (0.3, 0.31, 0.29)),
              ((0.3, 0.6, 0.05), 0.03, 0.0325, (0.0015, 0.0025, 0.001))][::order]
    verdict = playback.judge(table("propagated_noise_width_low"), judged)
    assert verdict.point == (0.3, 0.6, 0.05) and verdict.peaks == (0.0015, 0.0025, 0.001)


@pytest.mark.parametrize("peaks, onset", [
    ((0.999 * ONSET, 1.0, 1.0), True),
    ((1.0, 0.999 * ONSET, 1.0), True),
    ((1.0, 1.0, 0.999 * ONSET), True),
    ((1.001 * ONSET, 1.0, 1.0), False),
    ((1.0, 1.001 * ONSET, 1.0), False),
    ((1.0, 1.0, 1.001 * ONSET), False),
    ((0.0, 0.0, 0.0), True),
], ids=["simulated-below", "tabulated-below", "corner-below", "simulated-above", "tabulated-above", "corner-above",
        "no-bump"])
def test_onset_is_a_peak_or_a_cell_corner_below_twice_the_floor(peaks, onset):
    verdict = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.0325, peaks)])
    assert verdict.onset is onset and not verdict.passed
    assert playback.onset_of(verdict) == ("yes" if onset else "no")


def test_immunity_verdicts_carry_no_peaks():
    verdict = playback.judge(table("noise_immunity_low", np.zeros((2, 2)), ((0.02, 0.1), (0.001, 0.01))),
                             [((0.03, 0.005), 0.1, 0.2)])
    assert verdict.peaks == () and not verdict.onset and playback.onset_of(verdict) == ""


def test_a_height_miss_at_the_floor_is_at_the_onset():
    # The simulated bump lies below the floor and the table holds 8.96 mV
    verdict = playback.judge(table("propagated_noise_height_high"), [((0.3, 0.6, 0.05), 0.0, 0.02, (0.0, 0.02, 0.0))])
    assert verdict.onset and playback.onset_of(verdict) == "yes"


def test_cell_corners_are_the_eight_around_a_point_in_the_last_interval_too():
    values = np.arange(12.0).reshape(2, 3, 2)
    axes = ((0.02, 0.1), (0.16, 0.4, 0.65), (0.001, 0.01))
    assert sorted(playback.cell_corners(axes, values, (0.03, 0.5, 0.005))) == [2, 3, 4, 5, 8, 9, 10, 11]
    assert sorted(playback.cell_corners(axes, values, (0.03, 0.2, 0.005))) == [0, 1, 2, 3, 6, 7, 8, 9]


def test_line_of_a_width_miss_says_whether_it_lies_at_the_onset():
    corner = kit.corner("ss_125C_1v60")
    peaks = (0.5 * ONSET, 0.8 * ONSET, 0.25 * ONSET)
    at = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.0325, peaks)])
    assert playback.line_of(corner, at).startswith(f"miss  {O21AI}/ss_125C_1v60 B1[A1&!A2] propagated_noise_width_low: ")
    assert playback.line_of(corner, at).endswith(f", at the onset (peak {1000 * peaks[0]:.3f} mV simulated, "
                                                 f"{1000 * peaks[1]:.3f} mV tabulated, {1000 * peaks[2]:.3f} mV at the "
                                                 f"least corner of its cell)")
    above = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.0325, (1.0, 1.1, 0.9))])
    assert playback.line_of(corner, above).endswith(", not at the onset (peak 1000.000 mV simulated, "
                                                     "1100.000 mV tabulated, 900.000 mV at the least corner of its cell)")
    passed = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.031, (1.0, 1.1, 0.9))])
    assert passed.passed and "onset" not in playback.line_of(corner, passed)


def test_pending_row_of_a_width_miss_gives_its_error_point_and_onset():
    corner = kit.corner("ss_125C_1v60")
    peaks = (0.5 * ONSET, 0.8 * ONSET, 0.25 * ONSET)
    at = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.0325, peaks)])
    assert playback.pending_row(corner, at, "R", True) == (
        f"noise:{O21AI}/ss_125C_1v60/B1[A1&!A2]/propagated_noise_width_low  Left out. The full playback of run R "
        f"misses by +2.50 ps against 2.00 ps allowed (1.25 of the bound) at 0.3 ns, 0.6 V, 0.05 pF, at the onset "
        f"(peak {1000 * peaks[0]:.3f} mV simulated, {1000 * peaks[1]:.3f} mV tabulated, {1000 * peaks[2]:.3f} mV "
        f"at the least corner of its cell).")


def test_pending_row_of_an_immunity_miss_and_of_a_problem():
    corner = kit.corner("ss_125C_1v60")
    missed = playback.judge(table("noise_immunity_high"), [((0.3, 0.05), 1.0, 1.0625)])
    assert playback.pending_row(corner, missed, "R", False) == (
        f"noise:{O21AI}/ss_125C_1v60/B1[A1&!A2]/noise_immunity_high  Left out. The playback of the CI subset of "
        f"run R misses by +62.50 mV against 50.00 mV allowed (1.25 of the bound) at 0.3 ns, 0.05 pF.")
    problem = playback.Verdict(table("noise_immunity_high"), 0, math.nan, math.nan, math.nan, math.nan, (),
                               "heights run past twice vdd")
    assert playback.pending_row(corner, problem, "R", True).endswith(
        "could not judge it: heights run past twice vdd.")


def test_report_names_each_table_by_its_pin_key_with_its_onset():
    corner = kit.corner("ss_125C_1v60")
    missed = playback.judge(table("propagated_noise_width_low"), [((0.3, 0.6, 0.05), 0.03, 0.0325, (1.0, 1.1, 0.9))])
    passed = playback.judge(table("propagated_noise_height_low"), [((0.3, 0.6, 0.05), 0.1, 0.101, (0.1, 0.1, 0.1))])
    text = playback.report([("x.lib", corner, [missed, passed])], "test run", "robustmargin noise")
    assert "| corner | cell | pin | table | points | worst error | unit | share of bound | passed | at the onset |" in text
    assert "| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_width_low | 1 | +2.50 | ps | 1.25 | no | no |" in text
    assert "| ss_125C_1v60 | o21ai_2 | B1[A1&!A2] | propagated_noise_height_low | 1 | +1.00 | mV | 0.07 | yes |  |" in text
    assert f"twice the floor of {1000 * noise.FLOOR:g} mV" in text
    assert "centre" not in text.split("## 1")[0].replace("The cell centres are the refinement's own points", "")


# ------------------------------------------------------------------------------
# Points played back
# ------------------------------------------------------------------------------

def axes_of(*counts):
    return [tuple(0.01 * (2 ** at) * (d + 1) for at in range(count)) for d, count in enumerate(counts)]


def test_subset_holds_the_corner_cells_and_the_middle():
    axes = axes_of(5, 4, 6)
    chosen = playback.chosen_cells(axes, subset=True)
    corners = set(itertools.product((0, 3), (0, 2), (0, 4)))
    assert set(chosen) == corners | {(1, 1, 2)} and len(chosen) == 9
    # The first width interval and the last interval of every axis
    assert any(cell[0] == 0 for cell in chosen)
    for d, axis in enumerate(axes):
        assert any(cell[d] == len(axis) - 2 for cell in chosen)
    assert (3, 2, 4) in chosen


def test_subset_of_a_small_table_holds_each_cell_once():
    assert sorted(playback.chosen_cells(axes_of(3, 2), subset=True)) == [(0, 0), (1, 0)]
    assert playback.chosen_cells(axes_of(2, 2, 2), subset=True) == [(0, 0, 0)]


def test_full_check_takes_every_cell():
    chosen = playback.chosen_cells(axes_of(5, 4, 6), subset=False)
    assert len(chosen) == 4 * 3 * 5 == len(set(chosen))


def test_points_of_a_cell_are_the_thirds_of_its_diagonal_and_not_its_centre():
    # The refinement simulates every centre, so the centre is no gating point
    axes = ((0.02, 0.1, 0.5), (0.16, 0.4, 0.65), (0.001, 0.01))
    assert playback.along(axes, (1, 0, 0), 0.5) == pytest.approx((0.3, 0.28, 0.0055), rel=1e-12)
    # Rounded to seven digits as the Liberty prints them
    assert playback.points_of(axes, (1, 0, 0)) == [pytest.approx((0.2333333, 0.24, 0.004), rel=1e-12),
                                                   pytest.approx((0.3666667, 0.32, 0.007), rel=1e-12)]


def test_points_of_the_last_cell_lie_in_the_last_interval_of_every_axis():
    axes = ((0.02, 0.1, 0.5), (0.16, 0.4, 0.65), (0.001, 0.01))
    for point in playback.points_of(axes, (1, 1, 0)):
        assert all(axis[-2] < value < axis[-1] for axis, value in zip(axes, point))


# ------------------------------------------------------------------------------
# Plausible heights
# ------------------------------------------------------------------------------

def test_sane_tables_are_plausible():
    _, tables = reader.read(GOOD)
    assert [playback.plausible(table, VDD) for table in tables] == ["", "", ""]


def test_heights_written_in_mv_under_a_volt_header_are_flagged():
    _, (immunity, height, width) = reader.read(GOOD)
    shifted = reader.Table(O21AI, "B1", "A1&!A2", immunity.group, immunity.axes, immunity.values * 1000, 1)
    assert "outside" in playback.plausible(shifted, VDD)
    axes = (height.axes[0], tuple(1000 * value for value in height.axes[1]), height.axes[2])
    assert playback.plausible(reader.Table(O21AI, "B1", "A1&!A2", height.group, axes, height.values * 1000, 1), VDD)
    assert playback.plausible(reader.Table(O21AI, "B1", "A1&!A2", width.group, axes, width.values, 1), VDD)


def test_long_widths_are_not_heights():
    _, (_, _, width) = reader.read(GOOD)
    longer = reader.Table(O21AI, "B1", "A1&!A2", width.group, width.axes, width.values * 1000, 1)
    assert playback.plausible(longer, VDD) == ""


@pytest.mark.parametrize("value, flagged", [(3.2, False), (3.2001, True), (0.0, False), (-0.001, True)])
def test_plausible_edges(value, flagged):
    values = np.full((2, 2), 0.5)
    values[1, 1] = value
    found = playback.plausible(table("noise_immunity_low", values, ((0.02, 0.1), (0.001, 0.01))), VDD)
    assert bool(found) == flagged


def test_noise_group_outside_a_timing_group_raises(tmp_path):
    # The group is moved from its timing group up to the pin
    text = GOOD.read_text()
    start = text.index("                noise_immunity_low (")
    end = text.index("                }\n", start) + len("                }\n")
    group = text[start:end]
    moved = text[:start] + text[end:]
    moved = moved.replace("            direction : \"output\";\n", "            direction : \"output\";\n" + group, 1)
    path = tmp_path / "moved.lib"
    path.write_text(moved)
    with pytest.raises(ReaderError, match="noise_immunity_low stands outside a timing group"):
        reader.read(path)


def test_loads_to_the_end_of_the_axis_are_named_as_a_run():
    axis = [0.001, 0.002, 0.004, 0.008, 0.016]
    assert playback.load_list([0.016, 0.004, 0.008], axis) == "every load from 0.004 to the last, 0.016"
    assert playback.load_list([0.002, 0.008], axis) == "0.002, 0.008"
    assert playback.load_list([0.004, 0.008, 0.016][:2], axis) == "0.004, 0.008"

# ==============================================================================
# test_unseen.py
# Tests of the unseen-point judgement
# ==============================================================================

import math

import pytest

from robustmargin.checks import unseen
from robustmargin.checks.unseen import UnseenError
from robustmargin.liberty import writer
from robustmargin.methods import timing


def test_bound_is_five_percent_above_forty_ps():
    assert timing.allowed(1.0) == pytest.approx(0.05)
    assert timing.allowed(-1.0) == pytest.approx(0.05)
    assert timing.allowed(0.010) == pytest.approx(0.002)
    assert timing.allowed(0.040) == pytest.approx(0.002)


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


# ------------------------------------------------------------------------------
# Arcs kept
# ------------------------------------------------------------------------------

# Every corner differs; the bilinear value at the centre is 0.17 ns
TABLE  = [[0.10, 0.14], [0.18, 0.26]]
CENTRE = (0.2, 0.02)


def entry(related, side_state):
    return {"related": related, "output": "Y", "sense": "negative_unate", "when": "", "side_state": side_state,
            "unseen": {}, "kept": True, "tables": {table: TABLE for table in timing.TABLES}}


def result():
    """One cell with two arcs that ran and one whose points failed."""
    failed = entry("C", "A=1 B=0") | {"kept": False, "failure": "3 points failed; the first: its ngspice run failed"}
    del failed["tables"]
    return {"cell": "nokit_1", "slews": [0.1, 0.3], "loads": [0.01, 0.03], "unseen_check": "ci",
            "arcs": [entry("A", "B=0 C=0"), entry("B", "A=1 C=0"), failed]}


def fresh(simulated_a, simulated_b):
    return {("nokit_1", "A", "B=0 C=0"): {table: [(*CENTRE, simulated_a)] for table in timing.TABLES},
            ("nokit_1", "B", "A=1 C=0"): {table: [(*CENTRE, simulated_b)] for table in timing.TABLES}}


@pytest.mark.parametrize("simulated_a, simulated_b", [(0.1620, 0.1619), (0.1619, 0.1620)],
                         ids=["A inside", "B inside"])
def test_fill_keeps_the_arc_just_inside_and_leaves_out_the_one_just_past(simulated_a, simulated_b):
    # 0.17 - 0.1620 = 8.0 ps against 8.1 ps allowed, 0.17 - 0.1619 = 8.1 ps against 8.095 ps
    found = unseen.fill([result()], fresh(simulated_a, simulated_b))[0]
    first, second, failed = found["arcs"]
    assert [first["kept"], second["kept"]] == [simulated_a == 0.1620, simulated_b == 0.1620]
    for arc, simulated in ((first, simulated_a), (second, simulated_b)):
        assert set(arc["unseen"]) == set(timing.TABLES)
        assert arc["unseen"]["cell_rise"]["table"] == pytest.approx(0.17)
        assert arc["unseen"]["cell_rise"]["error"] == pytest.approx(0.17 - simulated)
        assert arc["unseen"]["cell_rise"]["passed"] is arc["kept"]
    assert failed["unseen"] == {} and failed["kept"] is False


def test_fill_keeps_the_order_of_each_arcs_fields():
    before = [list(arc) for arc in result()["arcs"]]
    found = unseen.fill([result()], fresh(0.17, 0.17))[0]
    assert [list(arc) for arc in found["arcs"]] == before


def test_fill_without_a_table_or_a_point_raises():
    values = fresh(0.17, 0.17)
    del values["nokit_1", "A", "B=0 C=0"]["cell_fall"]
    with pytest.raises(KeyError):
        unseen.fill([result()], values)
    values = fresh(0.17, 0.17)
    values["nokit_1", "B", "A=1 C=0"]["rise_transition"] = []
    with pytest.raises(UnseenError, match="no unseen point"):
        unseen.fill([result()], values)


def test_fill_of_a_kept_group_without_fresh_values_raises():
    values = fresh(0.17, 0.17)
    del values["nokit_1", "B", "A=1 C=0"]
    with pytest.raises(UnseenError, match="nokit_1 B under A=1 C=0 has no fresh values"):
        unseen.fill([result()], values)


def test_fill_with_the_check_off_leaves_every_group_as_it_is():
    off = result() | {"unseen_check": "none"}
    found = unseen.fill([off], {})[0]
    assert [arc["kept"] for arc in found["arcs"]] == [True, True, False]
    assert all(arc["unseen"] == {} for arc in found["arcs"])


# ------------------------------------------------------------------------------
# Groups of one pin and sense leave together
# ------------------------------------------------------------------------------

def three_states():
    """B1 of a cell with three side states of one sense, each a group of its own."""
    arcs = [entry("B1", side) | {"when": when} for side, when in (("A1=0 A2=1", "!A1&A2"), ("A1=1 A2=0", "A1&!A2"),
                                                                 ("A1=1 A2=1", "A1&A2"))]
    return {"cell": "nokit_1", "slews": [0.1, 0.3], "loads": [0.01, 0.03], "unseen_check": "ci", "arcs": arcs}


@pytest.mark.parametrize("missing", [0, 2], ids=["first", "last"])
def test_a_group_left_out_takes_the_other_groups_of_its_pin_and_sense(missing):
    values = {("nokit_1", "B1", arc["side_state"]): {table: [(*CENTRE, 0.17)] for table in timing.TABLES}
              for arc in three_states()["arcs"]}
    values["nokit_1", "B1", three_states()["arcs"][missing]["side_state"]]["cell_rise"] = [(*CENTRE, 0.15)]
    found = unseen.fill([three_states()], values)[0]["arcs"]
    assert [arc["kept"] for arc in found] == [False, False, False]
    assert "with" not in found[missing]
    assert all(arc["with"] == found[missing]["when"] for at, arc in enumerate(found) if at != missing)
    rows = writer.left_out_rows({"cell": "nokit_1", "corner": "ss_125C_1v60", "arcs": found})
    assert len(rows) == 3 and "misses a fresh run" in rows[missing]
    assert all(f"Left out with the group of {found[missing]['when']}" in row for at, row in enumerate(rows)
               if at != missing)


def test_groups_of_another_pin_or_sense_stay():
    values = {("nokit_1", "B1", arc["side_state"]): {table: [(*CENTRE, 0.17)] for table in timing.TABLES}
              for arc in three_states()["arcs"]}
    values["nokit_1", "B1", "A1=0 A2=1"]["cell_rise"] = [(*CENTRE, 0.15)]
    other = three_states()
    other["arcs"][2] = other["arcs"][2] | {"sense": "positive_unate"}
    found = unseen.fill([other], values)[0]["arcs"]
    assert [arc["kept"] for arc in found] == [False, False, True]

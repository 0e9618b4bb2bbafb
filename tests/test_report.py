# ==============================================================================
# test_report.py
# Tests of the timing report
# ==============================================================================

import pytest

from robustmargin import cells
from robustmargin.checks import report
from robustmargin.checks.report import ReportError


def result(error, kept=True):
    miss = {"error": error, "allowed": 0.002, "simulated": 0.020, "table": 0.020 + error, "slew": 0.5, "load": 0.01}
    other = miss | {"error": 0.0001}
    arc = {"related": "A", "output": "Y", "sense": "negative_unate", "when": "", "side_state": "none", "kept": kept,
           "unseen": {"cell_rise": other, "cell_fall": miss}}
    return {"cell": cells.PREFIX + "inv_1", "corner": "ss_125C_1v60", "run": "run X", "unseen_check": "full",
            "slews": [0.01, 0.1], "loads": [0.001, 0.01, 0.1], "capacitance": {"A": {"rise": 0.00201, "fall": 0.00199}},
            "arcs": [arc]}

def test_row_gives_the_worst_table_against_hand_values():
    text = report.render([result(0.0015)], "robustmargin characterise --unseen full")
    assert "| ss_125C_1v60 | inv_1 | A-Y | 2 x 3 | cell_fall | +1.50 | +7.50 | 0.75 | yes |" in text
    assert "| ss_125C_1v60 | inv_1 | A | 2.0100 | 1.9900 |" in text
    assert "run run X, made by `robustmargin characterise --unseen full`" in text
    assert "none was left out" in text

def test_worst_table_in_both_orders():
    first = result(0.0015)
    first["arcs"][0]["unseen"] = dict(reversed(list(first["arcs"][0]["unseen"].items())))
    assert report.worst_table(first["arcs"][0])[0] == "cell_fall"
    assert report.worst_table(result(0.0015)["arcs"][0])[0] == "cell_fall"

def test_left_out_arc_is_listed():
    text = report.render([result(-0.003, kept=False)], "command")
    assert "| no |" in text and "Left out. The cell_fall table misses a fresh run by -3.0 ps" in text

def test_arc_without_unseen_result_raises():
    broken = result(0.001)
    broken["arcs"][0]["unseen"] = {}
    with pytest.raises(ReportError):
        report.render([broken], "command")

def test_missing_tables_raise(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.gather(["ss_125C_1v60"], build=tmp_path)


def test_arcs_of_a_non_unate_pin_are_named_by_sense():
    found = result(0.0015)
    second = dict(found["arcs"][0], sense="positive_unate")
    found["arcs"].append(second)
    text = report.render([found], "command")
    assert "| ss_125C_1v60 | inv_1 | A-Y negative | 2 x 3 |" in text
    assert "| ss_125C_1v60 | inv_1 | A-Y positive | 2 x 3 |" in text


def test_groups_of_a_pin_with_several_side_states_are_named_by_their_when():
    # o21ai_2 B1 has three side states of one sense, each a timing group of its own
    found = result(0.0015)
    found["cell"] = cells.PREFIX + "o21ai_2"
    found["arcs"] = [dict(found["arcs"][0], related="B1", when=when, side_state=side)
                     for when, side in (("!A1&A2", "A1=0 A2=1"), ("A1&!A2", "A1=1 A2=0"), ("A1&A2", "A1=1 A2=1"))]
    rows = [line for line in report.render([found], "command").splitlines()
            if line.startswith("| ss_125C_1v60 | o21ai_2 |") and "x" in line.split("|")[4]]
    assert len(rows) == 3
    names = [row.split("|")[3].strip() for row in rows]
    assert len(set(names)) == 3
    for name, when in zip(names, ("!A1&A2", "A1&!A2", "A1&A2")):
        assert when in name

# ==============================================================================
# test_three_state_liberty.py
# Three-state pin and arcs through the writer, reader, checks and report
# ==============================================================================

import copy
import re
import subprocess

import numpy as np
import pytest

from robustmargin import arcs, cells, kit
from robustmargin.checks import report, unseen
from robustmargin.checks.unseen import UnseenError
from robustmargin.kit import limits
from robustmargin.liberty import reader, writer
from robustmargin.liberty.reader import ReaderError
from robustmargin.liberty.writer import LibertyError
from robustmargin.methods import timing

EBUFN  = cells.cell("ebufn_2")
CORNER = "ss_125C_1v60"
SLEWS  = [0.01, 1.5, 5.0]
LOADS  = [0.0037, 0.02, 0.2]


def table(offset):
    """Made-up values in ns whose corners all differ."""
    return [[offset + 0.3 * i + 0.01 * j + 0.001 * i * j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def transition(offset):
    return [[offset + 0.4 * i + 2.0 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def entry(related, kind, sense, side, tables):
    return {"related": related, "output": "Z", "sense": sense, "timing_type": kind, "when": "", "side_state": side,
            "unseen": {}, "kept": True, "tables": tables}


def result():
    """ebufn_2 at ss_125C_1v60 with made-up numbers; the disable fall is negative at the slow slews."""
    disable = {"cell_rise": table(0.031), "cell_fall": [[value - 0.35 * i for value in row]
                                                        for i, row in enumerate(table(0.037))]}
    return {"cell": EBUFN.name, "corner": CORNER, "run": "made-up test numbers", "slews": SLEWS, "loads": LOADS,
            "grid": "refined", "unseen_check": "none",
            "capacitance": {"A": {"rise": 0.0015, "fall": 0.0014}, "TE_B": {"rise": 0.0041, "fall": 0.0038}},
            "output": {"pin": "Z", "three_state": "TE_B", "slew": 0.05, "rise": 0.0034, "fall": 0.003,
                       "capacitance": 0.0032, "states": {"A=0": {"rise": 0.0025, "fall": 0.0028},
                                                         "A=1": {"rise": 0.0034, "fall": 0.003}}},
            "arcs": [entry("A", arcs.COMBINATIONAL, "positive_unate", "TE_B=0",
                           {"cell_rise": table(0.09), "cell_fall": table(0.1), "rise_transition": transition(0.02),
                            "fall_transition": transition(0.015)}),
                     entry("TE_B", arcs.ENABLE, "negative_unate", "A=1 for rise, A=0 for fall",
                           {"cell_rise": table(0.05), "cell_fall": table(0.07), "rise_transition": transition(0.03),
                            "fall_transition": transition(0.01)}),
                     entry("TE_B", arcs.DISABLE, "positive_unate", "A=0 for rise, A=1 for fall", disable)]}


def write(folder, results=None):
    corner = kit.corner(CORNER)
    header = kit.header(kit.nearest_shipped(corner).name)
    return writer.write(folder / f"{cells.PREFIX}{CORNER}.lib", corner, header, results or [result()], "test run")


# ------------------------------------------------------------------------------
# Writer and reader
# ------------------------------------------------------------------------------

def test_round_trip_of_the_three_state_pin_and_groups(tmp_path):
    written = result()
    corner, outputs, groups = reader.read_timing(write(tmp_path))
    assert corner.name == CORNER
    output, = outputs
    assert (output.cell, output.pin, output.function, output.three_state) == (EBUFN.name, "Z", "(A)", "TE_B")
    assert output.capacitance == pytest.approx(0.0032, rel=1e-9)
    assert [(group.related, group.timing_type, group.sense, group.when) for group in groups] == [
        ("A", arcs.COMBINATIONAL, "positive_unate", ""),
        ("TE_B", arcs.ENABLE, "negative_unate", ""),
        ("TE_B", arcs.DISABLE, "positive_unate", "")]
    for group, arc in zip(groups, written["arcs"]):
        for kind, values in arc["tables"].items():
            slews, loads, read = group.tables[kind]
            assert slews == pytest.approx(SLEWS) and loads == pytest.approx(LOADS)
            assert read == pytest.approx(np.array(values), rel=1e-6)
    disable = groups[2].tables
    assert disable["rise_transition"] == 0.0 and disable["fall_transition"] == 0.0
    assert disable["cell_fall"][2][-1][0] < 0


def test_the_written_groups_follow_liberty_names(tmp_path):
    text = write(tmp_path).read_text()
    pin = text[text.index("pin (\"Z\")"):]
    assert re.search(r"capacitance : 0.0032;\s*direction : \"output\";\s*function : \"\(A\)\";", pin)
    assert "three_state : \"TE_B\";" in pin
    assert re.search(r"fall_transition \(\"scalar\"\) \{\s*values\(\"0\"\);\s*\}", pin)
    assert pin.count("timing_type : \"three_state_enable\";") == 1
    assert pin.count("timing_type : \"three_state_disable\";") == 1


def test_opensta_and_yosys_read_the_three_state_groups(tmp_path):
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {EBUFN.name}\n")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not re.search(r"(?im)^\s*(warning|error)", done.stdout + done.stderr), done.stdout
    assert "Z tristate enable=!TE_B function=A" in done.stdout
    assert re.search(r"tristate enable\s+v -> Z1\s+v -> Z0", done.stdout)
    assert re.search(r"tristate disable\s+\^ -> 0Z\s+\^ -> 1Z", done.stdout)
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not done.stderr.strip()


def test_max_capacitance_is_the_total_load_with_nothing_subtracted(tmp_path):
    rule = limits.output_rules(EBUFN.name, kit.nearest_shipped(kit.corner(CORNER)).name)["Z"]
    tables = [arc["tables"][kind] for arc in result()["arcs"][:2] for kind in ("rise_transition", "fall_transition")]
    expected, _ = limits.output_limits(SLEWS, LOADS, tables, rule.slew_limit, rule.default_max_transition, rule.kind)
    _, (output,), _ = reader.read_timing(write(tmp_path))
    assert output.max_capacitance == pytest.approx(expected, rel=1e-6)
    assert abs(output.max_capacitance - (expected - 0.0032)) > 0.003


def test_a_three_state_cell_without_its_output_capacitance_is_refused(tmp_path):
    broken = result()
    del broken["output"]
    with pytest.raises(LibertyError, match="no measured capacitance"):
        write(tmp_path, [broken])


def test_a_disable_arc_with_a_transition_table_is_refused(tmp_path):
    broken = result()
    broken["arcs"][2]["tables"]["rise_transition"] = transition(0.0)
    with pytest.raises(LibertyError, match="holds a rise_transition"):
        write(tmp_path, [broken])


def test_an_unknown_timing_type_is_refused(tmp_path):
    broken = result()
    broken["arcs"][1]["timing_type"] = "three_state_enable_rise"
    with pytest.raises(LibertyError, match="is not one of this cell"):
        write(tmp_path, [broken])


@pytest.mark.parametrize("old, new, message", [
    (r"three_state : \"TE_B\";", "", "has no three_state"),
    (r"capacitance : 0.0032;\n", "", "needs one capacitance"),
    (r"timing_type : \"three_state_disable\";", "timing_type : \"three_state_off\";", "not one this reader knows"),
    (r"(fall_transition \(\"scalar\"\) \{\s*values\(\")0", r"\1x", "not a number"),
])
def test_a_garbled_three_state_pin_fails_to_read(tmp_path, old, new, message):
    path = write(tmp_path)
    text = path.read_text()
    assert re.search(old, text)
    path.write_text(re.sub(old, new, text, count=1))
    with pytest.raises(ReaderError, match=message):
        reader.read_timing(path)


def test_a_disable_group_with_a_transition_table_fails_to_read(tmp_path):
    path = write(tmp_path)
    text = path.read_text()
    disable = text.index("three_state_disable")
    start = text.index("fall_transition (\"scalar\")", disable - 4000)
    end = text.index("}", start) + 1
    path.write_text(text[:start] + "fall_transition (\"del_1_3_3\") {\n index_1(\"0.01, 1.5, 5\");\n"
                    " index_2(\"0.0037, 0.02, 0.2\");\n values(\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n}"
                    + text[end:])
    with pytest.raises(ReaderError, match="must be scalar"):
        reader.read_timing(path)


def test_pending_keys_name_the_three_state_type():
    found = copy.deepcopy(result())
    found["arcs"][2] |= {"kept": False, "failure": "1 points failed; the first: its ngspice run failed"}
    assert writer.left_out(found) == [f"{EBUFN.name}/{CORNER}/TE_B-Z~three_state_disable"]


# ------------------------------------------------------------------------------
# Unseen points and the report
# ------------------------------------------------------------------------------

def fresh_values(disable_error):
    """Fresh values at one centre that match each table, the disable rise off by disable_error in ns."""
    found = result()
    centre = (0.01, 0.011)
    values = {}
    for arc in found["arcs"]:
        key = (EBUFN.name, arc["related"], arc["side_state"])
        values[key] = {kind: [(*centre, timing.interpolate(SLEWS, LOADS, table_values, *centre))]
                       for kind, table_values in arc["tables"].items()}
    rise = values[EBUFN.name, "TE_B", "A=0 for rise, A=1 for fall"]["cell_rise"]
    rise[0] = (*centre, rise[0][2] + disable_error)
    return found | {"unseen_check": "ci"}, values


@pytest.mark.parametrize("error, kept", [(0.00199, True), (0.00201, False)])
def test_the_disable_delays_are_judged_at_unseen_points(error, kept):
    # The disable rise at the point is 35.5 ps, so 2 ps is its bound
    found, values = fresh_values(error)
    judged = unseen.fill([found], values)[0]["arcs"]
    assert [arc["kept"] for arc in judged] == [True, True, kept]
    assert sorted(judged[2]["unseen"]) == ["cell_fall", "cell_rise"]
    assert judged[2]["unseen"]["cell_rise"]["error"] == pytest.approx(-error)


def test_a_disable_group_holding_transitions_is_refused_by_the_check():
    found, values = fresh_values(0.0)
    found["arcs"][2]["tables"]["rise_transition"] = transition(0.0)
    with pytest.raises(UnseenError, match="three_state_disable group holds"):
        unseen.fill([found], values)


def test_a_disable_group_without_fresh_values_is_refused_by_the_check():
    found, values = fresh_values(0.0)
    del values[EBUFN.name, "TE_B", "A=0 for rise, A=1 for fall"]
    with pytest.raises(UnseenError, match="has no fresh values"):
        unseen.fill([found], values)


def test_report_names_the_three_state_arcs_and_the_output_capacitance():
    found, values = fresh_values(0.00201)
    text = report.render(unseen.fill([found], values), "robustmargin characterise --library release")
    assert "| ss_125C_1v60 | ebufn_2 | TE_B-Z three_state_enable | 3 x 3 |" in text
    assert re.search(r"\| ss_125C_1v60 \| ebufn_2 \| TE_B-Z three_state_disable \| 3 x 3 \| cell_rise \| -2.01 \| .* \| no \|",
                     text)
    assert "| ss_125C_1v60 | ebufn_2 | A-Z | 3 x 3 |" in text
    assert "| ss_125C_1v60 | ebufn_2 | Z | A=1 | 3.4000 | 3.0000 | 3.2000 |" in text
    assert f"arc:{EBUFN.name}/{CORNER}/TE_B-Z~three_state_disable  Left out." in text

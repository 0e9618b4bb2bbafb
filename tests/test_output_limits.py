# ==============================================================================
# test_output_limits.py
# Tests of max_capacitance and max_transition on outputs
# ==============================================================================

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from robustmargin import kit
from robustmargin.liberty import writer

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "output_limits"

# Every corner of every table differs
SLEWS = [0.1, 0.5, 2.0]
LOADS = [0.01, 0.05, 0.2]
RISE  = [[0.10, 0.40, 1.30],
         [0.20, 0.55, 1.45],
         [0.60, 0.95, 1.90]]
FALL  = [[0.08, 0.30, 1.00],
         [0.15, 0.45, 1.20],
         [0.50, 0.80, 1.70]]

# Crosses 1.5 ns first, though it ends below RISE at the last load
EARLY = [[0.12, 0.35, 1.55],
         [0.25, 1.20, 1.60],
         [0.30, 1.30, 1.65]]


def limits(tables, slew_limit=1.5, transition_limit=1.5, kind=kit.TRANSITION_LIMIT, slews=SLEWS, loads=LOADS):
    return kit.output_limits(slews, loads, tables, slew_limit, transition_limit, kind)


def crossing(low, high, limit, left, right):
    return left + (limit - low) / (high - low) * (right - left)


# ------------------------------------------------------------------------------
# Transition-limit rule
# ------------------------------------------------------------------------------

def test_hand_calculation_of_a_crossing_off_the_slew_grid():
    # rise_transition at 1.5 ns lies 2/3 of the way from the 0.5 ns row to the
    # 2.0 ns row, at 0.05 pF and at 0.2 pF
    at_005 = 0.55 + 2 / 3 * (0.95 - 0.55)
    at_020 = 1.45 + 2 / 3 * (1.90 - 1.45)
    assert (at_005, at_020) == pytest.approx((0.8166667, 1.75))

    # 1.5 ns is reached in the last load interval
    by_hand = 0.05 + (1.5 - 0.8166667) / (1.75 - 0.8166667) * (0.2 - 0.05)
    assert by_hand == pytest.approx(0.1598214, rel=1e-6)
    assert limits([RISE, FALL]) == pytest.approx((by_hand, 1.5), rel=1e-6)

    # The fall edge alone, or the 2.0 ns row, would give another figure
    assert limits([FALL])[0] == pytest.approx(crossing(0.6833333, 1.5333333, 1.5, 0.05, 0.2), rel=1e-6)
    assert abs(limits([FALL])[0] / by_hand - 1) > 0.2
    assert abs(limits([RISE], slew_limit=2.0)[0] / by_hand - 1) > 0.1


@pytest.mark.parametrize("tables", [[RISE, FALL], [FALL, RISE]], ids=["rise first", "fall first"])
def test_worst_edge_in_both_orders(tables):
    assert limits(tables) == pytest.approx(limits([RISE]))
    assert limits(tables)[0] < limits([FALL])[0]


@pytest.mark.parametrize("tables", [[RISE, EARLY], [EARLY, RISE]], ids=["early last", "early first"])
def test_earliest_crossing_wins_over_the_highest_end(tables):
    # EARLY at 1.5 ns lies 2/3 of the way from its 0.5 ns row to its 2.0 ns row
    low, high = 1.20 + 2 / 3 * (1.30 - 1.20), 1.60 + 2 / 3 * (1.65 - 1.60)
    assert high < 1.75
    assert limits(tables) == pytest.approx((crossing(low, high, 1.5, 0.05, 0.2), 1.5))


def test_slew_limit_on_a_row():
    assert limits([RISE, FALL], slew_limit=0.5) == pytest.approx((0.2, 1.45))
    assert limits([RISE, FALL], slew_limit=2.0) == pytest.approx((crossing(0.95, 1.90, 1.5, 0.05, 0.2), 1.5))


def test_slew_limit_in_the_first_interval():
    # Half way between the 0.1 ns and 0.5 ns rows
    assert limits([RISE, FALL], slew_limit=0.3) == pytest.approx((0.2, (1.30 + 1.45) / 2))


def test_crossing_in_the_first_load_interval():
    # The 1.5 ns row of RISE runs from 0.466667 ns at 0.01 pF to 0.816667 ns
    # at 0.05 pF, and crosses before the grid rows and the fall edge do
    low, high = 0.20 + 2 / 3 * (0.60 - 0.20), 0.55 + 2 / 3 * (0.95 - 0.55)
    assert limits([FALL, RISE], transition_limit=0.5) == pytest.approx((crossing(low, high, 0.5, 0.01, 0.05), 0.5))


def test_limit_reached_on_a_grid_load():
    assert limits([RISE, FALL], slew_limit=0.5, transition_limit=0.55) == pytest.approx((0.05, 0.55))


def test_limit_just_past_and_just_inside_the_last_load():
    worst = 1.45 + 2 / 3 * (1.90 - 1.45)
    assert limits([RISE, FALL], transition_limit=worst * (1 + 1e-6)) == pytest.approx((0.2, worst))
    load, transition = limits([RISE, FALL], transition_limit=worst * (1 - 1e-6))
    assert load < 0.2 and load == pytest.approx(0.2, rel=1e-5) and transition == pytest.approx(worst * (1 - 1e-6))


def test_limit_never_reached_gives_the_last_load():
    assert limits([RISE, FALL], transition_limit=2.5) == pytest.approx((0.2, 1.75))


def test_limit_exceeded_at_the_first_load_raises():
    with pytest.raises(kit.LimitError, match="already exceeds the limit 0.3 at the first load 0.01"):
        limits([RISE, FALL], transition_limit=0.3)


# ------------------------------------------------------------------------------
# Last-load rule
# ------------------------------------------------------------------------------

def test_last_load_rule_takes_the_worst_transition_there():
    assert limits([RISE, FALL], kind=kit.LAST_LOAD) == pytest.approx((0.2, 1.75))
    assert limits([FALL, RISE], kind=kit.LAST_LOAD, slew_limit=2.0) == pytest.approx((0.2, 1.90))
    assert limits([FALL], kind=kit.LAST_LOAD, slew_limit=0.1) == pytest.approx((0.2, 1.00))


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, reason", [
    ({"slews": [0.1, 0.5, 0.5]},                                  "slew axis must rise"),
    ({"loads": [0.01, 0.2, 0.05]},                                "load axis must rise"),
    ({"loads": [0.01, math.nan, 0.2]},                            "load axis must rise"),
    ({"tables": [RISE, FALL[:2]]},                                "not 3 slews by 3 loads"),
    ({"tables": [RISE, [row[:2] for row in FALL]]},               "not 3 slews by 3 loads"),
    ({"tables": [RISE, FALL[:2] + [[0.5, math.nan, 1.7]]]},       "not a positive number"),
    ({"tables": [RISE, FALL[:2] + [[0.5, -0.8, 1.7]]]},           "not a positive number"),
    ({"tables": []},                                              "no transition tables"),
    ({"slew_limit": 2.5},                                         "slew limit 2.5 lies outside"),
    ({"slew_limit": 0.05},                                        "slew limit 0.05 lies outside"),
    ({"slew_limit": math.nan},                                    "slew limit nan lies outside"),
    ({"transition_limit": math.nan},                              "transition limit nan"),
    ({"kind": "nokind"},                                          "output rule 'nokind'"),
])
def test_garbled_input_raises(change, reason):
    arguments = {"tables": [RISE, FALL]} | change
    with pytest.raises(kit.LimitError, match=reason):
        limits(**arguments)


# ------------------------------------------------------------------------------
# OpenSTA reads the limit
# ------------------------------------------------------------------------------

# Transition tables of a made-up inv_1, 3 slews by 3 loads; the 1.5 ns row
# crosses 1.5 ns at 0.05 + 0.6 / 1.7 * 0.15 pF
STA_SLEWS = [0.01, 0.5, 1.5]
STA_LOADS = [0.001, 0.05, 0.2]
STA_RISE  = [[0.05, 0.60, 2.10], [0.09, 0.70, 2.30], [0.20, 0.90, 2.60]]
STA_FALL  = [[0.04, 0.45, 1.70], [0.07, 0.55, 1.85], [0.15, 0.75, 2.15]]
STA_LIMIT = 0.05 + 0.6 / 1.7 * 0.15


def made_up_inverter(folder):
    corner = kit.corner("tt_025C_1v80")
    tables = {"cell_rise": STA_RISE, "cell_fall": STA_FALL, "rise_transition": STA_RISE, "fall_transition": STA_FALL}
    result = {"cell": "sky130_fd_sc_hd__inv_1", "corner": corner.name, "run": "made-up test numbers",
              "slews": STA_SLEWS, "loads": STA_LOADS, "grid": "kit", "unseen_check": "none",
              "capacitance": {"A": {"rise": 0.002, "fall": 0.002}},
              "arcs": [{"related": "A", "output": "Y", "sense": "negative_unate", "when": "", "side_state": "none",
                        "unseen": {}, "kept": True, "tables": tables}]}
    return writer.write(folder / "one_inverter.lib", corner, kit.header(corner.name), [result], "made-up test numbers")


def limit_check(check, library, netlist, net, load, folder):
    """{report: text} of limit_check.tcl, with one net loaded."""
    sta = shutil.which("sta")
    assert sta is not None, "sta is not on PATH"
    environment = {"PATH": str(pathlib.Path(sta).parent), "ROBUSTMARGIN_LIBERTY": str(library),
                   "ROBUSTMARGIN_NETLIST": str(CASES / f"{netlist}.v"), "ROBUSTMARGIN_TOP": netlist,
                   "ROBUSTMARGIN_NET": net, "ROBUSTMARGIN_LOAD": f"{load:.9g}", "ROBUSTMARGIN_CHECK": check}
    done = subprocess.run([sta, "-no_splash", "-exit", str(CASES / "limit_check.tcl")], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*(warning|error)\b", output, re.I | re.M), output
    parts = re.split(r"^robustmargin check (\w+)$", output, flags=re.M)
    assert parts[1::2] == ["violators", "verbose", "end"], output
    return dict(zip(parts[1::2], parts[2::2]))


def test_written_limit_is_the_hand_crossing(tmp_path):
    text = made_up_inverter(tmp_path).read_text()
    pin = re.search(r"pin \(\"Y\"\) \{(.*?)timing \(\)", text, re.S)[1]
    assert f"max_capacitance : {STA_LIMIT:.7g};" in pin and "max_transition : 1.5;" in pin


@pytest.mark.parametrize("scale, flagged", [(1.02, True), (0.98, False)], ids=["past", "inside"])
def test_sta_flags_a_load_past_max_capacitance(tmp_path, scale, flagged):
    # OpenSTA's violator list leaves out an excess below 1 fF, so the load
    # steps 2 % (about 2 fF) from the limit
    library = made_up_inverter(tmp_path)
    reports = limit_check("max_capacitance", library, "one_inverter", "out", STA_LIMIT * scale, tmp_path)
    violators = re.findall(r"^driver/Y\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$", reports["violators"], re.M)
    assert bool(violators) == flagged, reports["violators"]
    limit = re.search(r"^max capacitance\s+(\S+)$", reports["verbose"], re.M)
    assert limit is not None, reports["verbose"]
    assert float(limit[1]) == pytest.approx(STA_LIMIT, abs=2e-6)
    if flagged:
        assert float(violators[0][1]) == pytest.approx(STA_LIMIT * scale, abs=2e-6)


# A made-up buf_8 of the last-load rule, output limits 0.5 pF and 9 ns, driving
# a made-up inv_1 whose input carries the shipped 1.5 ns limit. At an input
# slew of 0.01 ns the buffer's rise transition runs from 0.1 ns at 0.001 pF to
# 3.0 ns at 0.5 pF.
SLEW_AXIS = [0.01, 1.0, 5.0]
SLEW_LOADS = [0.001, 0.5]


def buffer_and_inverter(folder):
    corner = kit.corner("ss_125C_1v60")
    buffer_tables = {"cell_rise": [[0.1, 0.9], [0.5, 1.3], [2.0, 2.8]], "cell_fall": [[0.1, 0.8], [0.5, 1.2], [2.0, 2.7]],
                     "rise_transition": [[0.1, 3.0], [0.5, 4.0], [2.0, 9.0]],
                     "fall_transition": [[0.1, 2.5], [0.4, 3.5], [1.5, 8.0]]}
    inverter_tables = {"cell_rise": [[0.02, 0.2], [0.1, 0.3], [0.4, 0.6]], "cell_fall": [[0.02, 0.15], [0.1, 0.25], [0.4, 0.5]],
                       "rise_transition": [[0.02, 0.3], [0.1, 0.4], [0.5, 0.9]],
                       "fall_transition": [[0.02, 0.2], [0.1, 0.3], [0.4, 0.7]]}
    results = []
    for cell, pin, output, sense, tables in (("buf_8", "A", "X", "positive_unate", buffer_tables),
                                             ("inv_1", "A", "Y", "negative_unate", inverter_tables)):
        results.append({"cell": f"sky130_fd_sc_hd__{cell}", "corner": corner.name, "run": "made-up test numbers",
                        "slews": SLEW_AXIS, "loads": SLEW_LOADS, "grid": "kit", "unseen_check": "none",
                        "capacitance": {pin: {"rise": 0.002, "fall": 0.002}},
                        "arcs": [{"related": pin, "output": output, "sense": sense, "when": "", "side_state": "none",
                                  "unseen": {}, "kept": True, "tables": tables}]})
    header = kit.header(kit.nearest_shipped(corner).name)
    return writer.write(folder / "buffer_to_inverter.lib", corner, header, results, "made-up test numbers")


@pytest.mark.parametrize("slew, flagged", [(1.6, True), (1.4, False)], ids=["past", "inside"])
def test_sta_flags_a_slew_past_an_inputs_max_transition(tmp_path, slew, flagged):
    library = buffer_and_inverter(tmp_path)

    # Net load that gives this rise transition, less the inverter's own pin
    load = SLEW_LOADS[0] + (slew - 0.1) / (3.0 - 0.1) * (SLEW_LOADS[1] - SLEW_LOADS[0]) - 0.002
    reports = limit_check("max_slew", library, "buffer_to_inverter", "middle", load, tmp_path)
    violators = re.findall(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$", reports["violators"], re.M)
    assert [row[0] for row in violators] == (["load/A"] if flagged else []), reports["violators"]
    if flagged:
        assert float(violators[0][1]) == pytest.approx(1.5, abs=1e-6)
        assert float(violators[0][2]) == pytest.approx(slew, abs=1e-3)


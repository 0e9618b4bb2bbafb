# ==============================================================================
# test_side_state_groups.py
# One timing group per side state, in Liberty and through OpenSTA
# ==============================================================================

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from robustmargin import arcs, cells, kit
from robustmargin.liberty import writer
from robustmargin.methods import timing
from robustmargin.spice import runner
from robustmargin.arcs import FunctionError

CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "side_states"
CORNER  = "tt_025C_1v80"
CELL    = cells.PREFIX + "o21ai_2"
WORKERS = 2

# A 2 by 2 grid whose slews reach the shipped 1.5 ns input limit
SLEWS = (0.5, 1.5)
LOADS = (0.002, 0.05)

# The point of the OpenSTA and ngspice checks, a grid corner, and the output
# edge whose side states lie furthest apart there
SLEW  = 0.5
LOAD  = 0.002
TABLE = "cell_fall"

# The second deck's own choices: a later ramp start, a 1 ps step and 1 ns
# after the ramp
START = 100e-12
STEP  = 1e-12
AFTER = 1e-9

B1_STATES = ("!A1&A2", "A1&!A2", "A1&A2")


# ------------------------------------------------------------------------------
# Groups and conditions
# ------------------------------------------------------------------------------

def summary(cell, pin):
    """(sense, when, key, side state text) of each group of one pin."""
    return [(group.arc.sense, group.when, group.key, group.side.text)
            for group in arcs.groups(cells.cell(cell)) if group.arc.related == pin]


def test_o21ai_b1_has_a_group_for_each_side_state():
    assert summary("o21ai_2", "B1") == [
        ("negative_unate", "!A1&A2", "B1-Y~negative[!A1&A2]", "A1=0 A2=1"),
        ("negative_unate", "A1&!A2", "B1-Y~negative[A1&!A2]", "A1=1 A2=0"),
        ("negative_unate", "A1&A2",  "B1-Y~negative[A1&A2]",  "A1=1 A2=1"),
    ]


def test_o21ai_a1_and_a2_have_one_group_without_when():
    assert summary("o21ai_2", "A1") == [("negative_unate", "", "A1-Y~negative", "A2=0 B1=1")]
    assert summary("o21ai_2", "A2") == [("negative_unate", "", "A2-Y~negative", "A1=0 B1=1")]
    assert len(arcs.groups(cells.cell("o21ai_2"))) == 5


def test_xnor2_a_has_one_group_for_each_sense():
    assert sorted(summary("xnor2_1", "A")) == [
        ("negative_unate", "!B", "A-Y~negative[!B]", "B=0"),
        ("positive_unate", "B",  "A-Y~positive[B]",  "B=1"),
    ]


def test_mux2i_a0_has_two_groups_of_one_sense():
    assert summary("mux2i_2", "A0") == [
        ("negative_unate", "!A1&!S", "A0-Y~negative[!A1&!S]", "A1=0 S=0"),
        ("negative_unate", "A1&!S",  "A0-Y~negative[A1&!S]",  "A1=1 S=0"),
    ]


def test_nand2_has_no_when():
    assert summary("nand2_1", "A") == [("negative_unate", "", "A-Y~negative", "B=1")]
    assert summary("nand2_1", "B") == [("negative_unate", "", "B-Y~negative", "A=1")]
    assert not any(group.conditional for group in arcs.groups(cells.cell("nand2_1")))


@pytest.mark.parametrize("name", ["o21ai_2", "xnor2_1", "mux2i_2", "nand2_1", "a2111oi_1"])
def test_state_of_maps_each_group_both_ways(name):
    cell = cells.cell(name)
    for group in arcs.groups(cell):
        pin = group.arc.related
        assert arcs.state_of(cell, pin, group.when) == group.side
        assert arcs.state_of(cell, pin, group.side.when) == group.side
        assert group.side in group.arc.side_states


def test_state_of_reads_a_when_with_blanks():
    side = arcs.state_of(cells.cell("o21ai_2"), "B1", " A1 & !A2 ")
    assert side.text == "A1=1 A2=0"


@pytest.mark.parametrize("name, pin, when", [
    ("o21ai_2", "B1", ""),
    ("o21ai_2", "B1", None),
    ("o21ai_2", "B1", "!A1&!A2"),
    ("o21ai_2", "B1", "A1&A2&B1"),
    ("o21ai_2", "B1", "A1&!A2&"),
    ("o21ai_2", "B1", "C1"),
    ("o21ai_2", "A1", "A2&B1"),
    ("xnor2_1", "A", ""),
    ("xnor2_1", "A", "!A"),
    ("mux2i_2", "A0", "A1&S"),
], ids=["missing", "none", "output held", "own pin", "garbled", "unknown pin", "single state, wrong when",
        "two senses, missing", "xnor2 own pin", "mux2i A0 not selected"])
def test_state_of_refuses_an_unknown_or_missing_when(name, pin, when):
    with pytest.raises(FunctionError):
        arcs.state_of(cells.cell(name), pin, when)


# ------------------------------------------------------------------------------
# Written Liberty
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The o21ai_2 result on the small grid, and its written Liberty."""
    root = tmp_path_factory.mktemp("side_states")
    corner = kit.corner(CORNER)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cells, "grids", lambda *arguments: {(CELL, CORNER): (SLEWS, LOADS)})
        engine = runner.Runner(build=root / "build", jobs=WORKERS, echo=lambda text: None)
        (result,), _ = timing.characterise(corner, [CELL], "side-state test", "none", engine)
    header = kit.header(kit.nearest_shipped(corner).name)
    path = writer.write(root / f"{cells.PREFIX}{CORNER}.lib", corner, header, [result], "side-state test")
    return {"root": root, "result": result, "path": path, "header": header}


def timing_groups(text):
    """[(related pin, when, body)] of every timing group, in file order."""
    found = []
    for match in re.finditer(r"timing \(\) \{", text):
        depth, at = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, at)
            assert brace is not None, "a timing group is not closed"
            depth += 1 if brace[0] == "{" else -1
            at = brace.end()
        body = text[match.end():at - 1]
        related = re.search(r'^\s*related_pin : "(\w+)";', body, re.M)
        when = re.search(r'^\s*when : "([^"]*)";', body, re.M)
        found.append((related[1], when[1] if when else "", body))
    return found


def table_values(body, kind):
    """The rows of one table of a timing group."""
    block = re.search(rf'{kind} \("[^"]*"\) \{{(.*?)\}}', body, re.S)
    assert block is not None, f"no {kind} table"
    rows = re.search(r"values\((.*?)\);", block[1], re.S)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]


def state_entry(result, pin, when):
    found = [entry for entry in result["arcs"] if entry["related"] == pin and entry["when"] == when]
    assert len(found) == 1, f"{pin} [{when}] has {len(found)} entries"
    return found[0]


def test_written_liberty_holds_a_group_for_each_side_state(library):
    groups = timing_groups(library["path"].read_text())
    assert [when for pin, when, _ in groups if pin == "B1"] == list(B1_STATES)
    assert [when for pin, when, _ in groups if pin == "A1"] == [""]
    assert [when for pin, when, _ in groups if pin == "A2"] == [""]
    assert len(groups) == 5
    for _, _, body in groups:
        assert 'timing_sense : "negative_unate";' in body


def test_each_group_holds_its_own_side_states_tables(library):
    result, cell = library["result"], cells.cell(CELL)
    for pin, when, body in timing_groups(library["path"].read_text()):
        entry = state_entry(result, pin, when)
        assert entry["kept"] and arcs.state_of(cell, pin, when).text == entry["side_state"]
        for kind in timing.TABLES:
            written = table_values(body, kind)
            assert written == [[pytest.approx(value, rel=1e-6, abs=1e-9) for value in row]
                               for row in entry["tables"][kind]]

    # The tables differ from state to state, so a group under another
    # state's when would show
    falls = [state_entry(result, "B1", when)["tables"][TABLE][0][0] for when in B1_STATES]
    assert len({round(value, 6) for value in falls}) == 3


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

REPORT_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+) ([v^]) y \(out\)$", re.M)
ARRIVAL     = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$", re.M)


def sta_delays(library, case, folder):
    """{output edge: B1 to Y delay in ns} of b1_delay.tcl under a case such as 'a1 1 a2 0'."""
    sta = shutil.which("sta")
    assert sta is not None, "sta is not on PATH"
    header = library["header"]
    assert (header.time_unit, header.capacitance_unit) == (1e-9, 1e-12)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       ROBUSTMARGIN_LIBERTY=str(library["path"]),
                       ROBUSTMARGIN_NETLIST=str(CASES / "one_o21ai.v"),
                       ROBUSTMARGIN_TOP="one_o21ai",
                       ROBUSTMARGIN_SLEW=f"{SLEW:.9g}",
                       ROBUSTMARGIN_LOAD=f"{LOAD:.9g}",
                       ROBUSTMARGIN_CASE=case)
    # Run
    done = subprocess.run([sta, "-no_splash", "-exit", str(CASES / "b1_delay.tcl")], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*(warning|error)\b", output, re.I | re.M), output
    parts = re.split(r"^robustmargin b1 (\w+)$", output, flags=re.M)
    assert parts[1::2] == ["rise", "fall", "end"], output

    # Reports of each output edge
    delays = {}
    for edge, report in zip(parts[1:4:2], parts[2:5:2]):
        assert "Startpoint: b1 (input port" in report and "Endpoint: y (output port" in report, report
        assert re.search(r"^\s*\S+\s+\S+ [v^] gate/Y \(sky130_fd_sc_hd__o21ai_2\)$", report, re.M), report
        # The arrival time, then its negative in the slack sum
        lines, arrivals = REPORT_LINE.findall(report), ARRIVAL.findall(report)
        assert len(lines) == 1 and len(arrivals) == 2 and float(arrivals[1]) == -float(arrivals[0]), report
        _, time, mark = lines[0]
        assert mark == ("^" if edge == "rise" else "v") and float(time) == float(arrivals[0]), report
        delays[edge] = float(arrivals[0])
    return delays


def table_value(library, when, table):
    return state_entry(library["result"], "B1", when)["tables"][table][SLEWS.index(SLEW)][LOADS.index(LOAD)]


@pytest.mark.parametrize("case, when", [
    ("",          None),
    ("a1 1 a2 0", "A1&!A2"),
    ("a1 0 a2 1", "!A1&A2"),
    ("a1 1 a2 1", "A1&A2"),
], ids=["no case", "A1&!A2", "!A1&A2", "A1&A2"])
def test_sta_delay_is_the_table_value_of_the_state_in_force(library, case, when, tmp_path):
    delays = sta_delays(library, case, tmp_path)
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        values = {state: table_value(library, state, table) for state in B1_STATES}
        expected = max(values.values()) if when is None else values[when]
        print(f"{case or 'no case'}: B1 to Y {edge} {delays[edge] * 1e3:.3f} ps, tables "
              + ", ".join(f"{state} {value * 1e3:.3f} ps" for state, value in values.items()))
        assert delays[edge] == pytest.approx(expected, abs=2e-6)


def test_slowest_state_at_the_point(library):
    # The slowest state with no case is A1&!A2, whose inner pull-up node
    # joins Y through the A2 device, so the case A1&!A2 gives the same figure
    # and the cases !A1&A2 and A1&A2 are the ones that differ from it
    values = {state: table_value(library, state, TABLE) for state in B1_STATES}
    assert max(values, key=values.get) == "A1&!A2"


def test_states_differ_by_more_than_the_bound_at_the_point(library):
    slowest = table_value(library, "A1&!A2", TABLE)
    for other in ("!A1&A2", "A1&A2"):
        value = table_value(library, other, TABLE)
        assert abs(slowest - value) > timing.allowed(slowest) + timing.allowed(value)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def second_delay(folder, when, header, corner):
    """B1 rise to Y fall delay of the hand-written deck at one side state, in ns."""
    levels = {"A1": 0, "A2": 0} | {name.lstrip("!"): int(not name.startswith("!")) for name in when.split("&")}
    ramp = SLEW * 1e-9 / 0.6
    text = (CASES / "b1_edge.sp").read_text().format(
        title=f"second B1 deck {when}",
        models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
        kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        a1=f"{corner.vdd * levels['A1']:g}", a2=f"{corner.vdd * levels['A2']:g}",
        b1_from="0", b1_to=f"{corner.vdd:g}", ramp_start=f"{START:.9g}", ramp_end=f"{START + ramp:.9g}",
        load=f"{LOAD * 1e-12:.9g}", input="rise", output="fall", step=f"{STEP:.9g}", stop=f"{START + ramp + AFTER:.9g}")

    # Run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log), log[-2000:]
    found = re.findall(r"(?m)^delay\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert len(found) == 1, log[-2000:]
    return float(found[0]) * 1e9


@pytest.fixture(scope="module")
def second(library):
    """{state: delay in ns} of the hand-written deck at the point."""
    corner, header = kit.corner(CORNER), library["header"]

    # The deck states these literally
    assert (corner.process, corner.temp, corner.vdd) == ("tt", 25, 1.8)
    assert header.slew_derate == 1.0
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["output_threshold_pct_fall"] == 50.0
    text = (CASES / "b1_edge.sp").read_text()
    assert ".temp 25\n" in text and "vpower vpwr 0 1.8\n" in text and "val=0.9" in text

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        delays = pool.map(lambda when: second_delay(library["root"] / "second" / when.replace("!", "not_"), when,
                                                    header, corner), B1_STATES)
        return dict(zip(B1_STATES, delays))


@pytest.mark.parametrize("case, when", [
    ("",          "A1&!A2"),
    ("a1 1 a2 0", "A1&!A2"),
    ("a1 0 a2 1", "!A1&A2"),
    ("a1 1 a2 1", "A1&A2"),
], ids=["no case", "A1&!A2", "!A1&A2", "A1&A2"])
def test_sta_delay_agrees_with_the_second_deck(library, second, case, when, tmp_path):
    reported = sta_delays(library, case, tmp_path)["fall"]
    print(f"{case or 'no case'}: OpenSTA {reported * 1e3:.3f} ps, second deck at {when} {second[when] * 1e3:.3f} ps, "
          f"allowed {timing.allowed(second[when]) * 1e3:.3f} ps")
    assert reported == pytest.approx(second[when], abs=timing.allowed(second[when]))

    # Every other state lies beyond the bound, so a swapped state would show
    for other in B1_STATES:
        if other != when:
            assert abs(reported - second[other]) > timing.allowed(second[other])

# ==============================================================================
# test_paths.py
# Tests of the whole-path delay check
# ==============================================================================

import dataclasses
import math
import pathlib
import re

import numpy as np
import pytest

from robustmargin import arcs, cells, kit
from robustmargin.checks import paths
from robustmargin.liberty import writer
from robustmargin.spice import rawfile, runner
from robustmargin.checks.paths import Chain, PathError, Stage

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "paths"
REPORT = CASES / "sta_buf_o21ai_nand_inv_tt_025C_1v80.txt"
CORNER = "tt_025C_1v80"
CHAIN  = {chain.name: chain for chain in paths.CHAINS}

# Made-up cell_rise and cell_fall of each cell in ns, every table constant
MADE_UP = {
    "buf_8":   (0.11, 0.13),
    "o21ai_2": (0.17, 0.19),
    "nand2_1": (0.23, 0.29),
    "inv_1":   (0.31, 0.41),
    "a2111oi_1": (0.37, 0.43),
}

# Path delays of the made-up library, summed by hand along each chain's edges.
# The chains with receivers share their stages, so their sums are equal.
FANOUT_RISE = 0.41 + 0.23 + 0.41 + 0.17 + 0.41 + 0.23 + 0.41 + 0.31
FANOUT_FALL = 0.31 + 0.29 + 0.31 + 0.19 + 0.31 + 0.29 + 0.31 + 0.41
MADE_UP_PATHS = {
    ("buf_o21ai_nand_inv", "rise"): 0.11 + 0.19 + 0.23 + 0.41,
    ("buf_o21ai_nand_inv", "fall"): 0.13 + 0.17 + 0.29 + 0.31,
    ("inv_nand_o21ai_buf", "rise"): 0.41 + 0.23 + 0.19 + 0.13,
    ("inv_nand_o21ai_buf", "fall"): 0.31 + 0.29 + 0.17 + 0.11,
    ("fanout16_inv_nand_o21ai", "rise"):  FANOUT_RISE,
    ("fanout16_inv_nand_o21ai", "fall"):  FANOUT_FALL,
    ("loaded16_inv_nand_o21ai", "rise"):  FANOUT_RISE,
    ("loaded16_inv_nand_o21ai", "fall"):  FANOUT_FALL,
    ("stacked42_inv_nand_o21ai", "rise"): FANOUT_RISE,
    ("stacked42_inv_nand_o21ai", "fall"): FANOUT_FALL,
}

# Load axis of the made-up tables in pF, and each input pin's capacitance
LOADS       = (0.0005, 0.5)
CAPACITANCE = 0.002

# Output edge of each chain for a rising input
OUTPUT_RISES = {"buf_o21ai_nand_inv": False, "inv_nand_o21ai_buf": False, "fanout16_inv_nand_o21ai": True,
                "loaded16_inv_nand_o21ai": True, "stacked42_inv_nand_o21ai": True}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def made_up_liberty(folder, names=tuple(cells.PREFIX + short for short in MADE_UP), corner=None, header=None,
                    slower=None, order=1, slope=0.0):
    """A Liberty file of made-up numbers, for the plumbing only.

    slower maps (cell, pin, when) to ns added to both delays of that timing
    group, order -1 writes each cell's groups reversed, and slope adds ns per
    pF of load to every delay.
    """
    corner = corner or kit.corner(CORNER)
    header = header or kit.header(CORNER)
    slower = slower or {}
    results = []
    for name in names:
        cell = cells.cell(name)
        groups = []
        for group in arcs.groups(cell):
            extra = slower.get((cell.short, group.arc.related, group.when), 0.0)
            rise, fall = (value + extra for value in MADE_UP[cell.short])
            constant = {"cell_rise": rise, "cell_fall": fall, "rise_transition": 0.05, "fall_transition": 0.05}
            tables = {kind: [[value + (slope if kind.startswith("cell_") else 0.0) * load for load in LOADS]] * 2
                      for kind, value in constant.items()}
            groups.append({"related": group.arc.related, "output": group.arc.output, "sense": group.arc.sense,
                           "when": group.when, "side_state": group.side.text, "unseen": {}, "kept": True,
                           "tables": tables})
        results.append({
            "cell":         cell.name,
            "corner":       corner.name,
            "run":          "made-up test numbers",
            "slews":        [0.01, 5.0],
            "loads":        list(LOADS),
            "grid":         "kit",
            "unseen_check": "none",
            "capacitance":  {pin: {"rise": CAPACITANCE, "fall": CAPACITANCE} for pin in cell.inputs},
            "arcs":         groups[::order],
        })
    path = pathlib.Path(folder) / f"{cells.PREFIX}{corner.name}.lib"
    return writer.write(path, corner, header, results, "made-up test numbers")


def reports():
    return paths.split_reports(REPORT.read_text())


def quiet_runner(folder):
    return runner.Runner(build=folder, jobs=2, echo=lambda text: None)


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sta, passed", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_judge_just_inside_and_past_the_bound(sta, passed):
    error, verdict = paths.judge(sta, 1.0)
    assert verdict is passed
    assert error == pytest.approx((sta - 1.0) * 100.0)


def test_judge_signs_follow_the_sta_side():
    assert paths.judge(0.2, 0.25)[0] == pytest.approx(-20.0)
    assert paths.judge(0.25, 0.2)[0] == pytest.approx(25.0)


@pytest.mark.parametrize("sta, simulated", [(0.1, 0.0), (0.1, -0.1), (math.nan, 0.1), (0.1, math.inf), ("0.1", 0.1)])
def test_judge_refuses_a_bad_delay(sta, simulated):
    with pytest.raises(PathError):
        paths.judge(sta, simulated)


# ------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------

def test_committed_report_gives_both_arrival_times():
    found = reports()
    assert paths.parse_report(found["rise"]) == 0.15939
    assert paths.parse_report(found["fall"]) == 0.20449


def test_committed_report_follows_the_chain():
    report = paths.read_report(reports()["rise"])
    assert (report.input_edge, report.output_edge) == ("rise", "fall")
    assert [cell for _, _, cell in report.instances] == [stage.full_name for stage in CHAIN["buf_o21ai_nand_inv"].stages]


GARBLED = {
    "arrival number":   ("0.15939   data arrival time", "0.15x39   data arrival time"),
    "arrival line":     ("              0.15939   data arrival time\n", ""),
    "path line":        ("0.03661    0.12657 ^ stage3/Y", "0.03661    0.1265? ^ stage3/Y"),
    "output line":      ("   0.00000    0.15939 v out (out)\n", ""),
    "output time":      ("0.00000    0.15939 v out (out)", "0.00000    0.15940 v out (out)"),
    "input edge":       ("0.00000    0.00000 ^ in (in)", "0.00000    0.00000   in (in)"),
    "startpoint":       ("Startpoint: in ", "Startpoint: n1 "),
    "path type":        ("Path Type: max", "Path Type: min"),
    "column head":      ("     Delay       Time   Description\n", ""),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_report_raises(name):
    before, after = GARBLED[name]
    text = reports()["rise"]
    assert before in text
    with pytest.raises(PathError):
        paths.parse_report(text.replace(before, after, 1))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Startpoint: in (input port)\n"])
def test_report_without_a_path_raises(text):
    with pytest.raises(PathError):
        paths.parse_report(text)


def test_report_cut_before_its_arrival_raises():
    text = reports()["rise"]
    with pytest.raises(PathError, match="path line not understood"):
        paths.parse_report(text[:text.index("data arrival time") - 20])
    with pytest.raises(PathError, match="ends before"):
        paths.parse_report(text[:text.index("              0.15939   data arrival time")])


def test_output_without_its_end_marker_raises():
    text = REPORT.read_text()
    with pytest.raises(PathError, match="markers"):
        paths.split_reports(text.replace("robustmargin path end", ""))


# ------------------------------------------------------------------------------
# Chain table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("chain", paths.CHAINS, ids=lambda chain: chain.name)
def test_every_stage_is_sensitised(chain):
    for stage in chain.stages:
        cell = cells.cell(stage.cell)
        levels = dict(tie.split("=") for tie in stage.ties.split())
        assert set(levels) == set(cell.inputs) - {stage.pin}
        tree = arcs.parse(cell.function)
        outputs = [arcs.evaluate(tree, {pin: int(level) for pin, level in levels.items()} | {stage.pin: value})
                   for value in (0, 1)]
        assert outputs[0] != outputs[1], f"{chain.name}: {stage.cell} {stage.pin} is blocked"


def test_each_chain_gives_its_output_edge():
    # buf_8 with three inverting stages inverts, eight inverting stages do not
    assert [chain.name for chain in paths.CHAINS] == list(OUTPUT_RISES)
    for chain in paths.CHAINS:
        assert paths.output_rises(chain, True) is OUTPUT_RISES[chain.name]
        assert paths.output_rises(chain, False) is not OUTPUT_RISES[chain.name]


def test_fanout_chain_loads_every_internal_net_with_sixteen_receivers():
    chain = CHAIN["fanout16_inv_nand_o21ai"]
    found = paths.receivers(chain)
    assert len(found) == 16 * 7
    assert {net for _, net, _ in found} == {f"n{at}" for at in range(1, 8)}
    assert len({output for _, _, output in found}) == len(found)
    assert not {"in", "out"} & {net for _, net, _ in found}
    assert paths.receivers(CHAIN["buf_o21ai_nand_inv"]) == []


def test_loaded_chain_carries_forty_femtofarads_on_each_receiver(tmp_path):
    chain = CHAIN["loaded16_inv_nand_o21ai"]
    assert chain.stages == CHAIN["fanout16_inv_nand_o21ai"].stages
    assert chain.slews_ns == (0.05, 1.0) and chain.corners == ()
    chosen = paths.library(made_up_liberty(tmp_path))
    deck = paths.Bench(chosen, tmp_path).deck(chain, 12e-9, 1.0).deck
    receivers = re.findall(r"^xfanout(\d+)_\d+ (\S+) vgnd vgnd vpwr vpwr (loaded\d+_\d+) sky130_fd_sc_hd__inv_1$",
                           deck, re.MULTILINE)
    loads = re.findall(r"^c(loaded\d+_\d+) (loaded\d+_\d+) 0 (\S+)$", deck, re.MULTILINE)
    assert len(receivers) == 16 * 7
    assert sorted((name, name, "4e-14") for _, _, name in receivers) == sorted(loads)
    assert "slew 1 ns" in deck.splitlines()[0]


def test_stacked_chain_ties_forty_two_a2111oi_inputs_at_the_hot_corners_only(tmp_path):
    chain = CHAIN["stacked42_inv_nand_o21ai"]
    assert chain.stages == CHAIN["fanout16_inv_nand_o21ai"].stages
    assert [chain.runs_at(corner) for corner in ("tt_025C_1v80", "ss_125C_1v60", "ss_150C_1v60")] == [
        False, True, True]
    text = paths.verilog(chain)
    assert "sky130_fd_sc_hd__a2111oi_1 fanout7_42 (.A1(1'b0), .A2(1'b0), .B1(1'b0), .C1(1'b0), .D1(n7), " \
           ".Y(open7_42));" in text
    assert len(paths.receivers(chain)) == 42 * 7


@pytest.mark.parametrize("name, step", [("fanout16_inv_nand_o21ai", None), ("loaded16_inv_nand_o21ai", 1e-11),
                                        ("stacked42_inv_nand_o21ai", 1e-11)])
def test_chains_with_slow_nets_take_their_own_step(tmp_path, name, step):
    bench = paths.Bench(paths.library(made_up_liberty(tmp_path)), tmp_path)
    deck = bench.deck(CHAIN[name], 8e-9).deck
    steps = {float(found) for found in re.findall(r"^tran (\S+) \S+ 0 \S+$", deck, re.MULTILINE)}
    assert len(steps) == 1 and steps.pop() == pytest.approx(step or min(bench.ramps()) / 50, rel=1e-8, abs=0)


def test_every_other_chain_runs_at_every_corner():
    assert [chain.name for chain in paths.CHAINS if chain.corners] == ["stacked42_inv_nand_o21ai"]
    assert all(chain.runs_at("nokit") for chain in paths.CHAINS if not chain.corners)


@pytest.mark.parametrize("load", [-1.0, math.nan])
def test_bad_receiver_load_raises(load):
    chain = dataclasses.replace(CHAIN["loaded16_inv_nand_o21ai"], receiver_load_ff=load)
    with pytest.raises(PathError, match="receiver load"):
        paths.receivers(chain)


def test_negative_receiver_count_raises():
    chain = dataclasses.replace(CHAIN["buf_o21ai_nand_inv"], receivers=-1)
    with pytest.raises(PathError, match="-1 receivers"):
        paths.verilog(chain)


@pytest.mark.parametrize("stage, match", [
    (Stage("o21ai_2", "B1", "A1=0 A2=0"), "not sensitised"),
    (Stage("o21ai_2", "B1", "A1=1"),      "do not match"),
    (Stage("nand2_1", "A",  "B=1 C=1"),   "do not match"),
    (Stage("nand2_1", "A",  "B=2"),       "PIN=0 or PIN=1"),
    (Stage("nand2_1", "A",  "B=1 B=1"),   "PIN=0 or PIN=1"),
    (Stage("nand2_1", "Y",  "A=1"),       "not an input"),
    (Stage("nokit",   "A"),               "not a cell"),
    (Stage("ebufn_2", "A",  "TE_B=0"),    "three-state"),
])
def test_bad_stage_raises(stage, match):
    with pytest.raises(PathError, match=match):
        paths.stage_inverts(stage)


def test_check_refuses_a_blocked_chain(monkeypatch, tmp_path):
    blocked = Chain("blocked", 5.0, (Stage("inv_1", "A"), Stage("nand2_1", "A", "B=0")))
    monkeypatch.setattr(paths, "CHAINS", (blocked,))
    with pytest.raises(PathError, match="not sensitised"):
        paths.check([tmp_path / "any.lib"], quiet_runner(tmp_path))


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

def test_verilog_names_the_cells_and_ties():
    text = paths.verilog(CHAIN["buf_o21ai_nand_inv"])
    instances = re.findall(r"^  (\S+) (stage\d) \((.*)\);$", text, re.MULTILINE)
    assert [(cell, name) for cell, name, _ in instances] == [
        ("sky130_fd_sc_hd__buf_8",   "stage1"),
        ("sky130_fd_sc_hd__o21ai_2", "stage2"),
        ("sky130_fd_sc_hd__nand2_1", "stage3"),
        ("sky130_fd_sc_hd__inv_1",   "stage4"),
    ]
    assert [pins for _, _, pins in instances] == [
        ".A(in), .X(n1)",
        ".A1(1'b1), .A2(1'b0), .B1(n1), .Y(n2)",
        ".A(n2), .B(1'b1), .Y(n3)",
        ".A(n3), .Y(out)",
    ]
    assert re.search(r"^module buf_o21ai_nand_inv \(in, out\);$", text, re.MULTILINE)


def test_verilog_of_the_fanout_chain_places_open_receivers():
    text = paths.verilog(CHAIN["fanout16_inv_nand_o21ai"])
    receivers = re.findall(r"^  sky130_fd_sc_hd__inv_1 (fanout\d+_\d+) \(\.A\((n\d)\), \.Y\((open\d+_\d+)\)\);$",
                           text, re.MULTILINE)
    assert len(receivers) == 16 * 7
    assert ("fanout3_16", "n3", "open3_16") in receivers
    assert "sky130_fd_sc_hd__o21ai_2 stage4 (.A1(n3), .A2(1'b0), .B1(1'b1), .Y(n4));" in text
    assert re.search(r"^  wire open1_1, .*open7_16;$", text, re.MULTILINE)


def test_receivers_with_other_inputs_are_tied(tmp_path):
    chain = dataclasses.replace(CHAIN["buf_o21ai_nand_inv"], receivers=2, receiver=Stage("nand2_1", "A", "B=1"))
    assert "sky130_fd_sc_hd__nand2_1 fanout2_1 (.A(n2), .B(1'b1), .Y(open2_1));" in paths.verilog(chain)
    chosen = paths.library(made_up_liberty(tmp_path))
    deck = paths.Bench(chosen, tmp_path).deck(chain, 4e-9).deck
    assert re.search(r"^xfanout2_1 n2 vpwr vgnd vgnd vpwr vpwr open2_1 sky130_fd_sc_hd__nand2_1$", deck, re.MULTILINE)


def test_deck_of_the_fanout_chain_places_open_receivers(tmp_path):
    chosen = paths.library(made_up_liberty(tmp_path))
    batch = paths.Bench(chosen, tmp_path).deck(CHAIN["fanout16_inv_nand_o21ai"], 8e-9)
    receivers = re.findall(r"^xfanout(\d+)_\d+ (\S+) vgnd vgnd vpwr vpwr (\S+) sky130_fd_sc_hd__inv_1$",
                           batch.deck, re.MULTILINE)
    assert len(receivers) == 16 * 7
    assert all(net == f"n{at}" and output.startswith(f"open{at}_") for at, net, output in receivers)
    assert len({output for _, _, output in receivers}) == 16 * 7
    assert batch.deck.count(".include") == 3


def test_verilog_of_the_second_chain_ties_its_side_inputs():
    text = paths.verilog(CHAIN["inv_nand_o21ai_buf"])
    assert "sky130_fd_sc_hd__nand2_1 stage2 (.A(1'b1), .B(n1), .Y(n2));" in text
    assert "sky130_fd_sc_hd__o21ai_2 stage3 (.A1(n2), .A2(1'b0), .B1(1'b1), .Y(n3));" in text
    assert "sky130_fd_sc_hd__buf_8 stage4 (.A(n3), .X(out));" in text


# ------------------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path, capsys):
    missing = tmp_path / f"{cells.PREFIX}{CORNER}.lib"
    with pytest.raises(PathError, match="not found"):
        paths.check([missing], quiet_runner(tmp_path))
    assert paths.main([str(missing)]) == 1
    assert "Liberty file not found" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["other.lib", f"{cells.PREFIX}nokit.lib"])
def test_liberty_name_without_a_corner_fails(tmp_path, name):
    path = tmp_path / name
    path.write_text(made_up_liberty(tmp_path).read_text())
    with pytest.raises(PathError):
        paths.check([path], quiet_runner(tmp_path))


def test_liberty_at_another_temperature_fails(tmp_path):
    hot = dataclasses.replace(kit.corner(CORNER), temp=125.0)
    with pytest.raises(PathError, match="temperature is 125"):
        paths.library(made_up_liberty(tmp_path, corner=hot))


def test_liberty_with_other_thresholds_fails(tmp_path):
    header = kit.header(CORNER)
    moved = dataclasses.replace(header, thresholds=header.thresholds | {"input_threshold_pct_rise": 40.0})
    with pytest.raises(PathError, match="input_threshold_pct_rise is 40"):
        paths.library(made_up_liberty(tmp_path, header=moved))


def test_liberty_without_a_chain_cell_fails(tmp_path):
    chosen = paths.library(made_up_liberty(tmp_path, names=("inv_1", "nand2_1", "o21ai_2")))
    with pytest.raises(PathError, match="sky130_fd_sc_hd__buf_8"):
        paths.sta_delays(chosen, CHAIN["buf_o21ai_nand_inv"], tmp_path / "sta")


# ------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("chain", paths.CHAINS, ids=lambda chain: chain.name)
def test_sta_sums_the_made_up_tables_along_each_chain(tmp_path, chain):
    chosen = paths.library(made_up_liberty(tmp_path))
    found = paths.sta_delays(chosen, chain, tmp_path / "sta")
    assert sorted(found) == sorted((slew, edge) for slew in chain.slews_ns for edge in paths.EDGES)
    for (_, edge), delay in found.items():
        assert delay == pytest.approx(MADE_UP_PATHS[chain.name, edge], abs=1e-5)


@pytest.mark.parametrize("name, count", [("fanout16_inv_nand_o21ai", 16), ("loaded16_inv_nand_o21ai", 16),
                                         ("stacked42_inv_nand_o21ai", 42)])
def test_sta_loads_each_net_of_the_fanout_chain_with_its_receivers(tmp_path, name, count):
    # Delays rise by 10 ns a pF. Each internal net carries its receivers and
    # the next stage's pin, and the output net the chain's 20 fF. The load on
    # a receiver's own output is off the path.
    chain = CHAIN[name]
    chosen = paths.library(made_up_liberty(tmp_path, slope=10.0))
    found = paths.sta_delays(chosen, chain, tmp_path / "sta")
    added = 10.0 * (7 * (count + 1) * CAPACITANCE + chain.load_ff * 1e-3)
    for (_, edge), delay in found.items():
        assert delay == pytest.approx(MADE_UP_PATHS[chain.name, edge] + added, abs=1e-5)


def test_sta_loads_the_outputs_of_loaded_receivers(tmp_path, monkeypatch):
    # A wrapper runs the check's own script, then reports one receiver's
    # output net, which must carry the receiver load of 40 fF
    script = paths.SCRIPT
    wrapper = tmp_path / "wrapper.tcl"
    wrapper.write_text(f"source {script}\nreport_net -digits 4 loaded3_1\n")
    monkeypatch.setattr(paths, "SCRIPT", wrapper)
    chain = CHAIN["loaded16_inv_nand_o21ai"]
    chosen = paths.library(made_up_liberty(tmp_path))
    source = paths.write_verilog(chain, tmp_path / "sta")
    output = paths.run_sta(chosen.path, source, chain.name, 0.05, 0.02, tmp_path / "sta" / "loaded.log", 0.04)
    assert re.search(r"^Net loaded3_1$", output, re.MULTILINE)
    assert re.search(r"^ Total capacitance: 0\.0400$", output, re.MULTILINE)
    assert "set_load $::env(ROBUSTMARGIN_RECEIVER_LOAD) $loaded" in script.read_text()


def test_sta_writes_one_log_for_each_slew(tmp_path):
    chosen = paths.library(made_up_liberty(tmp_path))
    paths.sta_delays(chosen, CHAIN["loaded16_inv_nand_o21ai"], tmp_path / "sta")
    assert sorted(path.name for path in (tmp_path / "sta").glob("*.sta.log")) == [
        "loaded16_inv_nand_o21ai.slew0.05.sta.log", "loaded16_inv_nand_o21ai.slew1.sta.log"]


@pytest.mark.parametrize("order", [1, -1], ids=["groups in order", "groups reversed"])
def test_sta_takes_the_timing_group_of_the_tied_side_state(tmp_path, order):
    # The chain ties A1=1 A2=0 on o21ai_2 B1, whose other two groups are 0.2 ns
    # and 0.4 ns slower, so the worst group would add 0.4 ns to the path
    chain = CHAIN["buf_o21ai_nand_inv"]
    assert next(stage for stage in chain.stages if stage.cell == "o21ai_2").levels == {"A1": 1, "A2": 0}
    slower = {("o21ai_2", "B1", "!A1&A2"): 0.2, ("o21ai_2", "B1", "A1&A2"): 0.4}
    names = tuple(cells.PREFIX + short for short in ("buf_8", "o21ai_2", "nand2_1", "inv_1"))
    library = made_up_liberty(tmp_path, names=names, slower=slower, order=order)
    assert library.read_text().count("when : ") == 3
    found = paths.sta_delays(paths.library(library), chain, tmp_path / "sta")
    for edge in paths.EDGES:
        assert found[paths.SLEW_NS, edge] == pytest.approx(MADE_UP_PATHS[chain.name, edge], abs=1e-5)


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    library = made_up_liberty(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(PathError, match="sta is not on PATH"):
        paths.check([library], quiet_runner(tmp_path / "build"))


def test_sta_error_fails(tmp_path):
    library = made_up_liberty(tmp_path)
    source = tmp_path / "unknown.v"
    source.write_text("module unknown (in, out);\n  input in;\n  output out;\n"
                      "  nokit_cell stage1 (.A(in), .Y(out));\nendmodule\n")
    with pytest.raises(PathError, match="warning or error"):
        paths.run_sta(library, source, "unknown", 0.05, 0.005, tmp_path / "unknown.log")


# ------------------------------------------------------------------------------
# ngspice side
# ------------------------------------------------------------------------------

class WaveEngine:
    """Writes made-up waveforms instead of running ngspice."""

    def __init__(self, folder, bench, delays):
        self.build, self.bench, self.delays, self.stops = pathlib.Path(folder), bench, delays, []

    def run(self, batches, stage):
        files = []
        for at, batch in enumerate(batches):
            stop = batch.stops[0][0]
            assert batch.stops[0] == (stop, stop)
            self.stops.append(stop)
            path = self.build / f"wave-{len(self.stops)}-{at}.npy"
            np.save(path, np.stack([self.waves(stop, rises) for rises in (True, False)]))
            files.append((path,))
        return files

    def waves(self, stop, rises):
        """Input and output of an inverting chain for one input edge, the output edge at the given delay."""
        vdd, start = self.bench.vdd, paths.START_NS * 1e-9
        ramp = self.bench.ramps()[0 if rises else 1]
        low, high = (0, vdd) if rises else (vdd, 0)
        time = np.linspace(0.0, stop, 100001)
        vin = np.interp(time, [0, start, start + ramp, stop], [low, low, high, high])
        at = start + ramp / 2 + self.delays["rise" if rises else "fall"]
        edge = 20e-12
        vout = np.interp(time, [0, at - edge, at + edge, stop], [high, high, low, low])
        if self.delays.get("stuck"):
            vout = np.full_like(time, high)
        return np.vstack((time, vin, vout))


def wave_plots(path):
    plots = []
    for time, vin, vout in np.load(path):
        plots.append(rawfile.Plot("made up", "", "Transient Analysis", "real", ["time", "v(in)", "v(out)"], [],
                                  {"time": time, "v(in)": vin, "v(out)": vout}, time.size, str(path)))
    return plots


def test_delays_are_measured_from_the_waveforms(tmp_path, monkeypatch):
    monkeypatch.setattr(rawfile, "read", wave_plots)
    chosen = paths.library(made_up_liberty(tmp_path))
    engine = WaveEngine(tmp_path, paths.Bench(chosen, tmp_path), {"rise": 0.1e-9, "fall": 0.23e-9})
    chain = CHAIN["buf_o21ai_nand_inv"]
    found = paths.ngspice_delays(chosen, (chain,), engine)
    assert found[chain.name, paths.SLEW_NS, "rise"] == pytest.approx(0.1, abs=1e-4)
    assert found[chain.name, paths.SLEW_NS, "fall"] == pytest.approx(0.23, abs=1e-4)


def test_output_that_does_not_settle_raises_after_longer_windows(tmp_path, monkeypatch):
    monkeypatch.setattr(rawfile, "read", wave_plots)
    chosen = paths.library(made_up_liberty(tmp_path))
    engine = WaveEngine(tmp_path, paths.Bench(chosen, tmp_path), {"rise": 0.1e-9, "fall": 0.1e-9, "stuck": True})
    with pytest.raises(PathError, match="did not settle"):
        paths.ngspice_delays(chosen, (CHAIN["buf_o21ai_nand_inv"],), engine)
    windows = [stop - paths.START_NS * 1e-9 for stop in engine.stops]
    assert windows == pytest.approx([4e-9, 8e-9, 16e-9])


def test_made_up_library_misses_against_ngspice(tmp_path, monkeypatch):
    # The short chains are simulated at transistor level against made-up
    # tables near four times too slow, so every path delay must miss. The
    # fanout chain has a test of its own, as the plain made-up sums lie
    # within 6 % of its transistor-level delays by chance.
    short = tuple(chain for chain in paths.CHAINS if not chain.receivers)
    monkeypatch.setattr(paths, "CHAINS", short)
    results = paths.check([made_up_liberty(tmp_path)], quiet_runner(tmp_path / "build"))
    assert [(result.chain, result.edge) for result in results] == [key for key in MADE_UP_PATHS
                                                                   if key[0] in {chain.name for chain in short}]
    for result in results:
        assert result.corner == CORNER
        assert result.sta_ns == pytest.approx(MADE_UP_PATHS[result.chain, result.edge], abs=1e-5)
        assert 0.05 < result.ngspice_ns < 0.5
        assert result.error_percent > 50.0
        assert result.passed is False


def test_made_up_library_misses_the_fanout_chain_against_ngspice(tmp_path, monkeypatch):
    # inv_1 made 0.2 ns slower in each of its five stages puts the made-up
    # sums far above the transistor-level delays of the chain
    chain = CHAIN["fanout16_inv_nand_o21ai"]
    monkeypatch.setattr(paths, "CHAINS", (chain,))
    slower = {("inv_1", "A", ""): 0.2}
    results = paths.check([made_up_liberty(tmp_path, slower=slower)], quiet_runner(tmp_path / "build"))
    assert [(result.chain, result.slew_ns, result.edge) for result in results] == [
        (chain.name, paths.SLEW_NS, edge) for edge in paths.EDGES]
    for result in results:
        assert result.sta_ns == pytest.approx(MADE_UP_PATHS[chain.name, result.edge] + 5 * 0.2, abs=1e-5)
        assert 1.0 < result.ngspice_ns < 5.0
        assert result.error_percent > 10.0
        assert result.passed is False


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def made_up_result(passed):
    return paths.Result(CORNER, "buf_o21ai_nand_inv", 0.05, "rise", 0.2, 0.19, 5.26, passed)


@pytest.mark.parametrize("found, status", [([made_up_result(True)], 0), ([made_up_result(True), made_up_result(False)], 1)])
def test_main_exits_non_zero_on_a_miss(monkeypatch, tmp_path, capsys, found, status):
    monkeypatch.setattr(paths, "check", lambda liberty_paths, engine: found)
    assert paths.main([str(tmp_path / "a.lib")]) == status
    printed = capsys.readouterr().out
    assert printed.splitlines()[0].split()[:4] == ["corner", "chain", "slew", "(ns)"]
    assert ("miss:" in printed) is (status == 1)


def test_main_exits_non_zero_when_a_check_cannot_run(monkeypatch, tmp_path, capsys):
    def failing(liberty_paths, engine):
        raise PathError("sta is not on PATH")
    monkeypatch.setattr(paths, "check", failing)
    assert paths.main([str(tmp_path / "a.lib")]) == 1
    assert "failed: sta is not on PATH" in capsys.readouterr().out

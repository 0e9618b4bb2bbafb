# ==============================================================================
# test_three_state_arcs.py
# Arcs, runs and deck loads of the three-state ebufn_2
# ==============================================================================

import dataclasses
import json
import tomllib

import pytest

from robustmargin import arcs, cells, cli, kit
from robustmargin.arcs import FunctionError
from robustmargin.methods import refine, timing

EBUFN = cells.cell("ebufn_2")


def described(cell):
    return [(group.arc.related, group.arc.kind, group.arc.sense, group.side.text, group.when)
            for group in arcs.groups(cell)]


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def test_ebufn_2_has_one_data_arc_and_both_three_state_arcs():
    assert described(EBUFN) == [
        ("A",    arcs.COMBINATIONAL, "positive_unate", "TE_B=0",                  ""),
        ("TE_B", arcs.ENABLE,        "negative_unate", "A=1 for rise, A=0 for fall", ""),
        ("TE_B", arcs.DISABLE,       "positive_unate", "A=0 for rise, A=1 for fall", ""),
    ]


def test_the_data_arc_runs_with_the_output_enabled_only():
    assert arcs.state_of(EBUFN, "A", "").levels == (("TE_B", 0),)
    with pytest.raises(FunctionError, match="names none of its side states"):
        arcs.state_of(EBUFN, "A", "TE_B")
    assert arcs.enabled(EBUFN, {"A": 1, "TE_B": 0})
    assert not arcs.enabled(EBUFN, {"A": 1, "TE_B": 1})


def test_an_active_high_enable_turns_every_state_and_sense_over():
    # The same cell with its enable read the other way round must give other
    # states, so the enumeration above follows the enable and not the pin name
    turned = dataclasses.replace(EBUFN, enable="TE_B")
    assert described(turned) == [
        ("A",    arcs.COMBINATIONAL, "positive_unate", "TE_B=1",                  ""),
        ("TE_B", arcs.ENABLE,        "positive_unate", "A=1 for rise, A=0 for fall", ""),
        ("TE_B", arcs.DISABLE,       "negative_unate", "A=0 for rise, A=1 for fall", ""),
    ]
    assert turned.three_state == "!(TE_B)"
    assert EBUFN.three_state == "TE_B"


def test_cells_without_an_enable_have_no_three_state_arcs():
    for name in cells.BUILT:
        assert arcs.three_state_arcs(cells.cell(name)) == []
        assert all(group.arc.kind == arcs.COMBINATIONAL for group in arcs.groups(cells.cell(name)))


@pytest.mark.parametrize("enable, function, message", [
    ("!OE",            "A",      "not inputs"),
    ("!(TE_B&A)",      "A",      "one enable pin"),
    ("!TE_B",          "A&TE_B", "one enable pin"),
    ("TE_B|!TE_B",     "A",      "does not follow"),
    ("!TE_B&",         "A",      "operand"),
])
def test_a_garbled_enable_raises(enable, function, message):
    with pytest.raises(FunctionError, match=message):
        arcs.three_state_arcs(dataclasses.replace(EBUFN, enable=enable, function=function))


def test_a_three_state_arc_has_no_output_edge_of_its_input():
    enable = arcs.three_state_arcs(EBUFN)[0]
    with pytest.raises(FunctionError, match="follows the data inputs"):
        enable.output_rises(False)
    assert enable.key == "TE_B-Z~three_state_enable"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_enable_runs_lower_te_b_with_a_at_each_edges_level():
    enable, disable = arcs.three_state_arcs(EBUFN)
    assert timing.runs_of(enable) == (timing.Run("rise", False, (("A", 1),)), timing.Run("fall", False, (("A", 0),)))
    assert timing.runs_of(disable) == (timing.Run("rise", True, (("A", 0),)), timing.Run("fall", True, (("A", 1),)))
    assert timing.tables_for(disable) == ("cell_rise", "cell_fall")
    assert timing.tables_for(enable) == timing.TABLES


def test_data_arc_runs_are_those_of_a_buffer():
    data = arcs.arcs(EBUFN)[0]
    assert timing.runs_of(data) == (timing.Run("rise", True, ()), timing.Run("fall", False, ()))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

OFFSET = 0.003
POINT  = timing.Point(0.1, 0.0032537, (2e-9, 1.5e-9), (2e-11, 1.5e-11))


def bench(corner_name="ss_125C_1v60"):
    corner = kit.corner(corner_name)
    found = timing.Bench(corner, kit.header(kit.nearest_shipped(corner).name))
    found.offsets[EBUFN.name] = OFFSET
    return found


def test_a_side_state_that_disables_the_output_is_refused():
    data = arcs.arcs(EBUFN)[0]
    with pytest.raises(timing.TimingError, match="disables Z"):
        bench().deck(timing.Set(data, arcs.SideState((("TE_B", 1),))), [POINT], "robustmargin test deck")


def test_deck_capacitor_is_the_index_less_the_output_capacitance():
    # 3.2537 fF less 3 fF; a sign the wrong way round would give 6.2537 fF
    for chosen in timing.sets_of(EBUFN):
        text = bench().deck(chosen, [POINT], "robustmargin test deck").deck
        assert "alter cload = 2.537e-16\n" in text
    assert bench().capacitor(EBUFN, 0.0032537) == pytest.approx(0.2537e-15, rel=1e-9)


def test_cells_without_an_enable_take_the_index_as_it_is():
    inverter = cells.cell("inv_1")
    assert bench().capacitor(inverter, 0.0032537) == pytest.approx(3.2537e-15, rel=1e-12)


def test_a_load_below_the_output_capacitance_or_none_measured_raises():
    with pytest.raises(timing.TimingError, match="lies below"):
        bench().capacitor(EBUFN, 0.0029)
    unmeasured = bench()
    unmeasured.offsets.clear()
    with pytest.raises(timing.TimingError, match="not measured"):
        unmeasured.capacitor(EBUFN, 0.0032537)
    with pytest.raises(timing.TimingError, match="does not lie above"):
        timing.check_loads({EBUFN.name: ((0.01, 0.1), (0.003, 0.01))}, bench())


def test_enable_deck_holds_the_output_at_the_rail_it_leaves():
    enable = arcs.three_state_arcs(EBUFN)[0]
    batch = bench().deck(timing.Set(enable, enable.side_states[0]), [POINT], "robustmargin enable test deck")
    control = batch.deck.split(".control")[1]
    assert control.count("alter @vrail[pwl] = [ 0 0 1 0 ]") == 1
    assert control.index("alter @vhold_a[pwl] = [ 0 1.6 1 1.6 ]") < control.index("alter @vrail[pwl] = [ 0 0 1 0 ]")
    assert control.index("alter @vhold_a[pwl] = [ 0 0 1 0 ]") < control.index("alter @vrail[pwl] = [ 0 1.6 1 1.6 ]")
    assert "sstart   out rail release 0 start" in batch.deck
    assert "vrelease release 0 pwl(0 1 5e-12 1 1e-11 0)" in batch.deck
    assert control.count("alter @vin[pwl] = [ 0 1.6 2e-11 1.6 ") == 2


def test_disable_deck_reads_the_driver_current_into_mid_supply():
    disable = arcs.three_state_arcs(EBUFN)[1]
    batch = bench().deck(timing.Set(disable, disable.side_states[0]), [POINT], "robustmargin disable test deck")
    assert "vsense  out middle 0" in batch.deck and "vmiddle middle   0      0.8" in batch.deck
    assert batch.vectors == ("v(in)", "i(vsense)")
    assert batch.deck.split(".control")[1].count("alter @vin[pwl] = [ 0 0 2e-11 0 ") == 2


def test_output_pin_deck_drives_z_with_te_b_high():
    batch, states = bench().pin_deck(EBUFN, 0.05, "robustmargin output pin test deck")
    assert "vhold_te_b te_b 0 1.6" in batch.deck
    assert "xcell a te_b vgnd vgnd vpwr vpwr in sky130_fd_sc_hd__ebufn_2" in batch.deck
    assert "cload" not in batch.deck
    assert [state.text for state in states] == ["A=0", "A=1"]
    assert batch.rawfiles == ("state-A0.raw", "state-A1.raw")


# ------------------------------------------------------------------------------
# Written output capacitance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["A=0 first", "A=1 first"])
def test_written_capacitance_takes_each_edges_larger_state(order):
    states = dict(list({"A=0": {"rise": 0.002, "fall": 0.003}, "A=1": {"rise": 0.004, "fall": 0.001}}.items())[::order])
    found = timing.written_capacitance(states)
    assert (found["rise"], found["fall"], found["capacitance"]) == (0.004, 0.003, 0.0035)


@pytest.mark.parametrize("states", [{}, {"A=0": {"rise": 0.002}}, {"A=0": {"rise": 0.002, "fall": 0.003, "x": 1}}])
def test_written_capacitance_of_a_missing_edge_raises(states):
    with pytest.raises(timing.TimingError, match="needs a rise and a fall"):
        timing.written_capacitance(states)


# ------------------------------------------------------------------------------
# Starting load lists
# ------------------------------------------------------------------------------

def test_first_load_keeps_the_kits_external_load_on_the_measured_output():
    # The kit's ss_100C_1v60 first index is 0.5 fF outside plus its own Z
    # capacitance; the moved index adds the same external load to ours
    slews, loads = refine.shipped_lists(EBUFN, kit.corner("ss_125C_1v60"), 0.0032)
    shipped_slews, shipped_loads = kit.index_values(EBUFN.name, "ss_100C_1v60")
    own = kit.shipped_outputs(EBUFN.name, "ss_100C_1v60")["Z"].own_capacitance
    assert slews == list(shipped_slews)
    assert loads[1:] == list(shipped_loads[1:])
    assert loads[0] == pytest.approx(shipped_loads[0] - own + 0.0032, abs=1e-9)
    assert loads[0] - 0.0032 == pytest.approx(0.0005, abs=1e-6)


def test_a_measured_output_past_the_second_index_raises():
    with pytest.raises(timing.TimingError, match="passes the second"):
        refine.shipped_lists(EBUFN, kit.corner("ss_125C_1v60"), 0.004)
    with pytest.raises(timing.TimingError, match="not measured"):
        refine.shipped_lists(EBUFN, kit.corner("ss_125C_1v60"))


def test_other_cells_keep_the_shipped_lists():
    assert refine.shipped_lists(cells.cell("inv_1"), kit.corner("tt_025C_1v80")) == [
        list(axis) for axis in kit.index_values("sky130_fd_sc_hd__inv_1", "tt_025C_1v80")]


# ------------------------------------------------------------------------------
# Library membership
# ------------------------------------------------------------------------------

def listed_cells(name):
    return set(tomllib.loads((cells.ROOT / "signoff" / name).read_text())["library"]["cells"])


def test_ebufn_2_is_built_into_separate_libraries_only():
    assert EBUFN.name not in cells.BUILT
    assert cells.built(False) == cells.BUILT
    assert cells.built(True) == (*cells.BUILT, EBUFN.name)

    # The CI configuration judges the main library, the release one the full
    assert listed_cells("robustmargin.toml") == set(cells.BUILT)
    assert listed_cells("release.toml") == set(cells.RELEASE)


def test_the_main_library_refuses_ebufn_2_before_any_run(capsys):
    assert cli.main(["characterise", "--cell", "ebufn_2", "--corner", "tt_025C_1v80", "--unseen", "none"]) == 1
    assert "built into separate libraries only" in capsys.readouterr().err


def test_tables_of_ebufn_2_enter_a_separate_library_but_not_the_main_one(tmp_path, monkeypatch):
    written = {}
    for folder in (tmp_path, tmp_path / "release"):
        for name in (EBUFN.name, cells.PREFIX + "inv_1"):
            path = cli.tables_path("tt_025C_1v80", name, folder)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"cell": name}))

    def write(path, corner, header, results, run, noises, leave_out):
        written[path.parent.parent.name] = sorted(result["cell"] for result in results)
        return path
    monkeypatch.setattr(cli.writer, "write", write)
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / "none.json")
    monkeypatch.setattr(cli.cells, "BUILD", tmp_path)
    monkeypatch.setattr(cli, "PENDING", tmp_path / "pending")
    (tmp_path / "pending").write_text("")
    for folder in (tmp_path, tmp_path / "release"):
        cli.write_library(kit.corner("tt_025C_1v80"), "test run", {}, quiet=True, folder=folder)
    assert written == {tmp_path.name: [cells.PREFIX + "inv_1"], "release": sorted([EBUFN.name, cells.PREFIX + "inv_1"])}

    # A cell listed as absent from the release library at the corner stays out
    (tmp_path / "pending").write_text(f"release:liberty:{EBUFN.name}/tt_025C_1v80/present  tool: a reason\n"
                                      f"release:liberty:{cells.PREFIX}inv_1/ss_125C_1v60/present  tool: another corner\n")
    cli.write_library(kit.corner("tt_025C_1v80"), "test run", {}, quiet=True, folder=tmp_path / "release")
    assert written["release"] == [cells.PREFIX + "inv_1"]

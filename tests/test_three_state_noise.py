# ==============================================================================
# test_three_state_noise.py
# Noise of ebufn_2: states, keeper, load offset, groups, second deck
# ==============================================================================

import copy
import hashlib
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from robustmargin import arcs, cells, cli, kit
from robustmargin.checks import playback
from robustmargin.kit import netlist, syntax
from robustmargin.liberty import reader, writer
from robustmargin.liberty.reader import ReaderError
from robustmargin.liberty.writer import LibertyError
from robustmargin.methods import noise, timing
from robustmargin.methods.timing import TimingError
from robustmargin.spice import rawfile, runner

import test_three_state_liberty as three_state
from test_play_and_refine import Fake, install

EBUFN   = cells.cell("ebufn_2")
CORNER  = "ss_125C_1v60"
VDD     = 1.6
LEVEL   = VDD / 2
WIDTHS  = [0.02, 0.2, 1.0]
LOADS   = [0.0037, 0.02, 0.2]
HEIGHTS = [0.16, 0.5, 0.9]
DECK    = pathlib.Path(__file__).resolve().parent / "cases" / "noise" / "ebufn_keeper.sp"

# A made-up capacitance of Z in pF for the deck text, that of the made-up
# timing result of test_three_state_liberty
OFFSET = 0.0032

# Each set by pin, data or enable level and region, with the output's
# resting level and whether the keeper holds it, from the function Z = A
# with the driver on while TE_B is low
RESTS = {
    ("TE_B", "A=0", "low"):        (0, False),
    ("TE_B", "A=1", "low"):        (1, False),
    ("TE_B", "A=0", "below_low"):  (0, False),
    ("TE_B", "A=1", "below_low"):  (1, False),
    ("TE_B", "A=0", "high"):       (1, True),
    ("TE_B", "A=1", "high"):       (0, True),
    ("TE_B", "A=0", "above_high"): (1, True),
    ("TE_B", "A=1", "above_high"): (0, True),
    ("A", "TE_B=0", "low"):        (0, False),
    ("A", "TE_B=0", "high"):       (1, False),
    ("A", "TE_B=0", "below_low"):  (0, False),
    ("A", "TE_B=0", "above_high"): (1, False),
}

# SHA-256 of the noise decks of every set of o21ai_2, buf_8 and xnor2_1 at
# two glitches, rendered at commit 606ac49, before the noise of ebufn_2 was
# built
UNCHANGED = {
    ("ss_125C_1v60", "o21ai_2"): "7f80faa53366ae290d32751eadacbba4ab1c0049b48e7710035c912687ccab5b",
    ("ss_125C_1v60", "buf_8"):   "454365348d1f097240e66aeee36295370e6cef5b9e1e53e54cf125d77167c801",
    ("ss_125C_1v60", "xnor2_1"): "2f170dcd8a055d441e4c93335602904441def5552518f5903ac0e738a5a69338",
    ("ss_150C_1v60", "o21ai_2"): "2677893d4682f41b8e90beb429a0c7b60a129ca0f1143fa0e1a48e10db308ba3",
    ("ss_150C_1v60", "buf_8"):   "b39df1feeb2716ce11105b7f80b1fd06a0e52e84060bbfe2eaf2fcb3a5b5c8be",
    ("ss_150C_1v60", "xnor2_1"): "321576a676e9f7801a6dfb5fd00b0a25964ef08272c1ab6e51147d42c8176e8e",
}
GLITCHES = [noise.Glitch(0.02, 0.4, 0.0005, 0.3), noise.Glitch(1.0, 1.2, 0.286875, 1.5, 40)]
POINT    = [noise.Glitch(0.2, 0.5, 0.0037, 1.0)]


def sets(pin=None):
    return [chosen for name in ((pin,) if pin else EBUFN.inputs) for chosen in noise.sets_of(EBUFN, name)]


def one(pin, side, region):
    return next(chosen for chosen in sets(pin) if chosen.side.text == side and chosen.region.name == region)


def bench(tmp_path, corner=CORNER, offset=OFFSET):
    corner = kit.corner(corner)
    found = noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), tmp_path / "build")
    if offset is not None:
        found.offsets[EBUFN.name] = offset
    return found


# ------------------------------------------------------------------------------
# Sets
# ------------------------------------------------------------------------------

def test_each_set_rests_where_the_function_and_the_keeper_put_it():
    found = {(chosen.pin, chosen.side.text, chosen.region.name): (chosen.output_rest, chosen.keeper)
             for chosen in sets()}
    assert found == RESTS


def test_enable_pin_tables_are_named_by_data_state_and_placed_by_rise_table():
    low, high = noise.side_states(EBUFN, "TE_B")
    assert [noise.condition_of(EBUFN, "TE_B", side) for side in (low, high)] == ["!A", "A"]
    assert [noise.when_of(EBUFN, "TE_B", side) for side in (low, high)] == ["", ""]
    assert [noise.timing_type_of(EBUFN, "TE_B", side) for side in (low, high)] == [arcs.DISABLE, arcs.ENABLE]
    assert noise.state_of(EBUFN, "TE_B", "A") == high and noise.state_of(EBUFN, "TE_B", "!A") == low
    assert noise.state_of(EBUFN, "TE_B", "", arcs.ENABLE) == high
    assert noise.state_of(EBUFN, "TE_B", "", arcs.DISABLE) == low
    data, = noise.side_states(EBUFN, "A")
    assert (noise.condition_of(EBUFN, "A", data), noise.timing_type_of(EBUFN, "A", data)) == ("", arcs.COMBINATIONAL)


@pytest.mark.parametrize("condition, timing_type", [("B", arcs.COMBINATIONAL), ("", arcs.COMBINATIONAL),
                                                    ("A&TE_B", arcs.COMBINATIONAL)])
def test_a_condition_that_names_no_data_state_is_refused(condition, timing_type):
    with pytest.raises(noise.NoiseError, match="names none of its data states"):
        noise.state_of(EBUFN, "TE_B", condition, timing_type)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def resistors(deck):
    """Every resistor line of a deck."""
    return [line for line in deck.splitlines() if re.match(r"(?i)r\w*\s", line)]


def check_keeper(chosen, deck):
    """The keeper of a deck: 100 kOhm from the output to the rail opposite A where TE_B rests high, else none."""
    found = resistors(deck)
    if chosen.pin == "TE_B" and chosen.region.rest == 1:
        level = 1 - dict(chosen.side.levels)["A"]
        assert found == [f"rkeeper out {'vpwr' if level else 'vgnd'} 100000"], found
    else:
        assert found == [], found


def test_keeper_stands_in_exactly_the_decks_with_te_b_resting_high(tmp_path):
    found = bench(tmp_path)
    kept = 0
    for chosen in sets():
        deck = found.deck(chosen, POINT, f"deck {chosen.label}").deck
        check_keeper(chosen, deck)
        kept += bool(resistors(deck))
    assert kept == 4


@pytest.mark.parametrize("side, region, old, new", [
    ("A=1", "high",       "rkeeper out vgnd 100000\n", ""),
    ("A=0", "above_high", "rkeeper out vpwr 100000\n", ""),
    ("A=1", "high",       "rkeeper out vgnd 100000", "rkeeper out vpwr 100000"),
    ("A=0", "high",       "rkeeper out vpwr 100000", "rkeeper out vpwr 10000"),
    ("A=1", "low",        "cload out 0 1f\n",         "cload out 0 1f\nrkeeper out vpwr 100000\n"),
], ids=["left out", "left out above high", "wrong rail", "10 kOhm", "in an enabled run"])
def test_a_deck_with_its_keeper_wrong_fails_the_check(tmp_path, side, region, old, new):
    chosen = one("TE_B", side, region)
    deck = bench(tmp_path).deck(chosen, POINT, "deck").deck
    check_keeper(chosen, deck)
    assert deck.count(old) == 1
    with pytest.raises(AssertionError):
        check_keeper(chosen, deck.replace(old, new))


def test_keeper_window_is_at_least_its_time_constant(tmp_path):
    # 100 kOhm times 0.266592 pF is 26.6592 ns, beyond the 0.633 ns of a
    # unit drive's window for ebufn_2 at that load
    chosen, driven = one("TE_B", "A=1", "high"), one("TE_B", "A=1", "low")
    assert noise.keeper_tail(0.266592) == pytest.approx(26.6592, rel=1e-12)
    assert noise.tail_of(chosen, 0.2, 0.266592) == pytest.approx(26.6592, rel=1e-12)
    assert noise.tail_of(driven, 0.2, 0.266592) == pytest.approx(0.1 + 2.0 * 0.266592, rel=1e-12)
    assert noise.tail_of(chosen, 1.0, 0.0037) == pytest.approx(2.0, rel=1e-12)

    # The deck's stop time is the glitch's start, its base and that window
    glitch = noise.Glitch(0.2, 0.5, 0.266592, noise.tail_of(chosen, 0.2, 0.266592))
    deck = bench(tmp_path).deck(chosen, [glitch], "deck").deck
    stop, = re.findall(r"(?m)^tran \S+ (\S+) ", deck)
    assert float(stop) == pytest.approx((0.02 + 0.4 + 26.6592) * 1e-9, rel=1e-8, abs=0)


def loads_in(deck):
    """The load capacitor of each point of a deck, in F."""
    return [float(value) for value in re.findall(r"(?m)^alter cload = (\S+)$", deck)]


def check_loads(deck, loads, offset):
    """Each point's capacitor is its index less the output's capacitance, by hand in pF."""
    assert loads_in(deck) == pytest.approx([(load - offset) * 1e-12 for load in loads], rel=1e-6, abs=0)


def test_load_capacitor_is_the_index_less_the_output_capacitance(tmp_path):
    # 0.0037 - 0.0032 = 0.0005 pF and 0.2 - 0.0032 = 0.1968 pF
    glitches = [noise.Glitch(0.2, 0.5, load, 1.0) for load in (0.0037, 0.2)]
    for chosen in (one("A", "TE_B=0", "low"), one("TE_B", "A=1", "high")):
        deck = bench(tmp_path).deck(chosen, glitches, "deck").deck
        assert loads_in(deck) == pytest.approx([5e-16, 1.968e-13], rel=1e-9, abs=0)
        check_loads(deck, (0.0037, 0.2), OFFSET)

    # The noise bench takes the timing bench's own offset
    assert noise.Bench.capacitor is timing.Bench.capacitor


def test_a_load_offset_of_the_wrong_sign_fails_the_check(tmp_path, monkeypatch):
    def added(self, cell, load):
        return (load + self.offsets[cell.name]) * self.header.capacitance_unit

    monkeypatch.setattr(timing.Bench, "capacitor", added)
    deck = bench(tmp_path).deck(one("TE_B", "A=1", "high"), [noise.Glitch(0.2, 0.5, 0.0037, 1.0)], "deck").deck
    with pytest.raises(AssertionError):
        check_loads(deck, (0.0037,), OFFSET)


def test_an_output_that_always_drives_takes_the_index_itself(tmp_path):
    chosen = noise.sets_of(cells.cell("o21ai_2"), "B1")[0]
    deck = bench(tmp_path).deck(chosen, [noise.Glitch(0.2, 0.5, 0.0037, 1.0)], "deck").deck
    assert loads_in(deck) == pytest.approx([3.7e-15], rel=1e-9, abs=0)


def test_a_load_below_the_output_capacitance_or_an_unmeasured_one_is_refused(tmp_path):
    chosen = one("A", "TE_B=0", "high")
    with pytest.raises(TimingError, match="lies below the capacitance"):
        bench(tmp_path).deck(chosen, [noise.Glitch(0.2, 0.5, 0.0031, 1.0)], "deck")
    with pytest.raises(TimingError, match="is not measured"):
        bench(tmp_path, offset=None).deck(chosen, [noise.Glitch(0.2, 0.5, 0.0037, 1.0)], "deck")


@pytest.mark.parametrize("corner, name", sorted(UNCHANGED))
def test_decks_of_the_other_noise_cells_are_unchanged(tmp_path, corner, name):
    found = bench(tmp_path, corner, offset=None)
    digest = hashlib.sha256()
    cell = cells.cell(name)
    for pin in cell.inputs:
        for chosen in noise.sets_of(cell, pin):
            digest.update(found.deck(chosen, GLITCHES, f"deck {chosen.label}").deck.encode())
    assert digest.hexdigest() == UNCHANGED[corner, name]


# ------------------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------------------

def immunity(offset, bound=False):
    values = [[0.5 + offset + 0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(WIDTHS))]
    bounds = [[False] * len(LOADS) for _ in WIDTHS]
    if bound:
        values[-1][-1], bounds[-1][-1] = VDD, True
    return {"values": values, "bound": bounds}


def propagated(offset):
    height = [[[offset + 0.1 * i + 0.01 * j + 0.001 * k for k in range(len(LOADS))] for j in range(len(HEIGHTS))]
              for i in range(len(WIDTHS))]
    width = [[[0.05 + offset + 0.2 * i + 0.02 * j + 0.002 * k for k in range(len(LOADS))]
              for j in range(len(HEIGHTS))] for i in range(len(WIDTHS))]
    return {"heights": HEIGHTS, "height": height, "width": width, "unresolved": []}


def state(pin, side, offset):
    """The tables of one side state, every region offset from the others, as characterise_pins names them."""
    found = {"side_state": side.text, "when": noise.when_of(EBUFN, pin, side)}
    if pin == "TE_B":
        found |= {"condition": noise.condition_of(EBUFN, pin, side),
                  "timing_type": noise.timing_type_of(EBUFN, pin, side)}
    return found | {"immunity": {region.name: immunity(offset + 0.05 * at, bound=region.beyond)
                                 for at, region in enumerate(noise.REGIONS)},
                    "propagated": {region.name: propagated(offset + 0.03 * at) for at, region in enumerate(noise.REGIONS)},
                    "gap": {region.name: 0.5 for region in noise.REGIONS}}


def noise_result(offset=OFFSET):
    """Noise of A and of TE_B under each level of A, the states 0.2 V apart."""
    pins = {}
    for pin, first in (("A", 0.0), ("TE_B", 0.2)):
        states = [state(pin, side, first + 0.2 * at) for at, side in enumerate(noise.side_states(EBUFN, pin))]
        pins[pin] = {"widths": WIDTHS, "loads": LOADS, "states": states, "run": "test run", "offset": offset,
                     "grid": {"widths": len(WIDTHS), "loads": len(LOADS), "subset": "committed"}}
    return {"cell": EBUFN.name, "corner": CORNER, "vdd": VDD, "limit": VDD, "resolution": 0.001,
            "floor": noise.FLOOR, "pins": pins}


def write(folder, noises=None, results=None, leave_out=None):
    corner = kit.corner(CORNER)
    header = kit.header(kit.nearest_shipped(corner).name)
    return writer.write(folder / f"{cells.PREFIX}{CORNER}.lib", corner, header, results or [three_state.result()],
                        "test run", [noise_result()] if noises is None else noises, leave_out)


def test_round_trip_of_the_noise_groups_of_both_pins(tmp_path):
    _, tables = reader.read(write(tmp_path))
    assert len(tables) == 3 * 12
    source = noise_result()["pins"]
    by_key = {}
    for table in tables:
        by_key.setdefault(table.key, []).append(table)
    assert sorted(by_key) == ["A", "TE_B[!A]", "TE_B[A]"]
    placed = {"A": (arcs.COMBINATIONAL, "TE_B=0"), "TE_B[A]": (arcs.ENABLE, "A=1"), "TE_B[!A]": (arcs.DISABLE, "A=0")}
    for key, found in by_key.items():
        kind, side = placed[key]
        pin = key.split("[")[0]
        written, = [entry for entry in source[pin]["states"] if entry["side_state"] == side]
        assert {table.group for table in found} == {*reader.IMMUNITY_GROUPS, *reader.PROPAGATED_GROUPS}
        for table in found:
            assert (table.pin, table.when, table.timing_type, table.side.text) == (pin, "", kind, side)
            region = table.region.name
            if table.quantity == "immunity":
                assert table.axes == (tuple(WIDTHS), tuple(LOADS))
                assert np.allclose(table.values, written["immunity"][region]["values"], rtol=1e-6)
            else:
                assert table.axes == (tuple(WIDTHS), tuple(HEIGHTS), tuple(LOADS))
                assert np.allclose(table.values, written["propagated"][region][table.quantity], rtol=1e-6)


def noise_groups(text):
    """{(related_pin, timing_type): [noise group names]} of each timing group of Z."""
    library = syntax._parse(text, "out.lib")
    found = {}
    for timing_group in library.groups("cell")[0].groups("pin")[-1].groups("timing"):
        related, = timing_group.attributes("related_pin")
        kind, = timing_group.attributes("timing_type")
        assert not timing_group.attributes("when")
        found[related.values[0], kind.values[0]] = [group.name for group in timing_group.children
                                                    if isinstance(group, syntax.Group) and reader.noisy(group.name)]
    return found


def test_each_pin_state_stands_in_its_own_timing_group(tmp_path):
    groups = noise_groups(write(tmp_path).read_text())
    assert sorted(groups) == [("A", arcs.COMBINATIONAL), ("TE_B", arcs.DISABLE), ("TE_B", arcs.ENABLE)]
    assert all(len(names) == 12 for names in groups.values())

    # The enable group holds A=1's tables, 0.2 V above A=0's in the disable group
    _, tables = reader.read(write(tmp_path))
    high = {table.timing_type: float(table.values[0][0]) for table in tables if table.group == "noise_immunity_high"}
    assert high == pytest.approx({arcs.COMBINATIONAL: 0.55, arcs.DISABLE: 0.75, arcs.ENABLE: 0.95}, rel=1e-9)


def test_comment_states_the_keeper_the_offset_the_groups_and_the_limits(tmp_path):
    text = write(tmp_path).read_text()
    comment = " ".join(line.strip(" *") for line in text[:text.index("*/")].splitlines())
    assert "through a keeper of 100 kOhm to that rail" in comment
    assert "the index less the 0.0032 pF of Z with its driver off" in comment
    assert "The noise of TE_B under A=1 (TE_B[A]) stands in its three_state_enable group." in comment
    assert "The noise of TE_B under A=0 (TE_B[!A]) stands in its three_state_disable group." in comment
    for key in ("A", "TE_B[A]", "TE_B[!A]"):
        assert f"{key} noise_immunity_above_high: 1 of 9 entries are the search limit" in comment


def test_opensta_and_yosys_read_the_noise_groups_cleanly(tmp_path):
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {EBUFN.name}\n")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*(warning|error)", done.stdout + done.stderr), done.stdout + done.stderr
    assert re.search(r"tristate enable\s+v -> Z1\s+v -> Z0", done.stdout)
    assert re.search(r"tristate disable\s+\^ -> 0Z\s+\^ -> 1Z", done.stdout)
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert done.returncode == 0 and not done.stdout.strip() and not done.stderr.strip(), done.stdout + done.stderr


def test_the_disable_group_left_out_takes_the_noise_of_a_equal_0_with_it(tmp_path):
    results = three_state.result()
    results["arcs"][2] |= {"kept": False, "failure": "1 points failed"}
    text = write(tmp_path, results=[results]).read_text()
    assert "Left out: the noise of sky130_fd_sc_hd__ebufn_2 pin TE_B[!A], whose timing group is left out." in text
    _, tables = reader.read(tmp_path / f"{cells.PREFIX}{CORNER}.lib")
    assert sorted({table.key for table in tables}) == ["A", "TE_B[A]"]


@pytest.mark.parametrize("change, message", [
    (lambda result: result["pins"]["TE_B"].update(offset=0.0031), "reduced by 0.0031 pF"),
    (lambda result: result["pins"]["A"].pop("offset"), "reduced by None pF"),
    (lambda result: result["pins"]["TE_B"]["states"][0].pop("timing_type"), "noise of TE_B under A=0, which has no arc"),
], ids=["another offset", "no offset", "no group"])
def test_noise_that_does_not_fit_the_timing_is_refused(tmp_path, change, message):
    found = noise_result()
    change(found)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, [found])


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : \"three_state_enable\";", "timing_type : \"three_state_enable\";\n when : \"A\";",
     "only an enable pin's three-state groups with no when hold"),
    ("timing_type : \"three_state_disable\";", "timing_type : \"three_state_off\";",
     "needs one timing_type of"),
    ("related_pin : \"A\";", "related_pin : \"A\";\n timing_type : \"three_state_enable\";",
     "a timing group with noise needs one timing_type"),
    ("timing_type : \"three_state_disable\";", "timing_type : \"three_state_enable\";",
     "a noise group is given twice"),
], ids=["with a when", "unknown type", "two types", "two enable groups"])
def test_a_garbled_three_state_noise_group_fails_to_read(tmp_path, old, new, message):
    path = write(tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(ReaderError, match=message):
        reader.read(path)


@pytest.mark.parametrize("key, good", [
    ("TE_B[A]/noise_immunity_high", True),
    ("TE_B[!A]/propagated_noise_width_low", True),
    ("A/noise_immunity_low", True),
    ("TE_B/noise_immunity_high", False),
    ("TE_B[B]/noise_immunity_high", False),
    ("A[!TE_B]/noise_immunity_low", False),
])
def test_pending_rows_name_the_enable_pin_by_its_data_state(tmp_path, key, good):
    row = f"noise:{EBUFN.name}/{CORNER}/{key}  Left out. A reason."
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    if good:
        assert cli.listed_noise(path) == [(EBUFN.name, CORNER, *key.split("/"))]
        return
    with pytest.raises(cli.PendingError):
        cli.listed_noise(path)


# ------------------------------------------------------------------------------
# Playback
# ------------------------------------------------------------------------------

def test_playback_holds_each_table_against_its_own_state_and_keeper(tmp_path, monkeypatch):
    # The truth of each set is the interpolated table of its own group, so
    # every table passes, and a set of another state or keeper would miss
    path = write(tmp_path)
    _, tables = reader.read(path)
    by_set = {}
    for table in tables:
        by_set.setdefault((table.pin, table.side.text, table.region.name), {})[table.quantity] = table

    def truth(side, quantity, point):
        return playback.interpolate(by_set[side.pin, side.side.text, side.region.name][quantity].axes,
                                    by_set[side.pin, side.side.text, side.region.name][quantity].values, point)

    def immunity_of(side, width, load):
        return truth(side, "immunity", (width, load))

    def bump_of(side, width, height, load):
        return noise.Bump(False, truth(side, "height", (width, height, load)),
                          truth(side, "width", (width, height, load)), 20, True)

    log = install(monkeypatch, immunity_of, bump_of)
    measured = []
    monkeypatch.setattr(timing, "measure_outputs",
                        lambda chosen, bench, engine: measured.append(bench.offsets.setdefault(EBUFN.name, OFFSET)))
    _, verdicts = playback.play(path, True, Fake(tmp_path))
    assert measured == [OFFSET] and len(verdicts) == 36
    assert all(verdict.passed for verdict in verdicts), [playback.line_of(kit.corner(CORNER), verdict)
                                                         for verdict in verdicts if not verdict.passed]
    searched = {side for stage, keys in log if stage == "playback immunity" for side, _, _ in keys}
    assert {(side.pin, side.side.text, side.region.name): (side.output_rest, side.keeper) for side in searched} == RESTS


def test_playback_refuses_a_file_whose_z_capacitance_is_not_the_fresh_one(tmp_path):
    # The file's 0.0032 pF is made up; ngspice measures about 0.00319 pF
    path = write(tmp_path)
    _, tables = reader.read(path)
    engine = runner.Runner(build=tmp_path / "build", jobs=2, echo=lambda text: None)
    with pytest.raises(playback.PlaybackError, match="0.0032 pF in .* measured afresh"):
        playback.offsets(path, tables, bench(tmp_path, offset=None), engine)


# ------------------------------------------------------------------------------
# Simulation against a second deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    root = tmp_path_factory.mktemp("keeper")
    build = root / "build"
    corner = kit.corner(CORNER)
    found = noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), build)
    engine = runner.Runner(build=build, jobs=2, echo=lambda text: None)
    timing.measure_outputs([EBUFN], found, engine)

    # The second deck states the corner literally
    assert (corner.process, corner.temp, corner.vdd) == ("ss", 125, VDD)
    assert f".option {noise.OPTIONS}\n" in DECK.read_text()
    assert tuple(netlist.read(EBUFN.name).ports) == ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
    return {"root": root, "bench": found, "engine": engine,
            "models": kit.model_file(corner.process, build),
            "netlist": netlist.write(EBUFN.name, build / "netlists")}


def second(setup, folder, a, width, height, external):
    """v(te_b) and v(z) of the hand-written deck, run by ngspice alone."""
    start, width = 50e-12, width * 1e-9
    text = DECK.read_text().format(
        title="second keeper deck", models=setup["models"], netlist=setup["netlist"], a=f"{VDD * a:g}",
        start=f"{start:.9g}", peak_time=f"{start + width:.9g}", end=f"{start + 2 * width:.9g}",
        bottom=f"{VDD - height:.9g}", load=f"{external * 1e-12:.9g}", rail="0" if a else "vpwr",
        step=f"{width / 50:.9g}", stop=f"{start + 2 * width + 3e-9:.9g}")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not runner.ERROR.search(log), log[-2000:]
    plot = rawfile.read_one(folder / "dip.raw")
    return plot["v(te_b)"].real, plot["v(z)"].real


WIDTH    = 0.2
EXTERNAL = 0.005


def test_te_b_dip_flips_z_at_the_searched_height_in_a_second_deck(setup):
    # At 0.2 ns and 5 fF on Z besides its own capacitance, for each level of A
    load = timing.rounded(EXTERNAL + setup["bench"].offsets[EBUFN.name])
    chosen = [one("TE_B", side, "high") for side in ("A=0", "A=1")]
    found = noise.search([(side, WIDTH, load) for side in chosen], setup["bench"], setup["engine"])
    for side in chosen:
        entry = found[side, WIDTH, load]
        a = dict(side.side.levels)["A"]
        print(f"{side.label} at {WIDTH} ns and {load} pF: immunity {entry.height:.4f} V")
        assert not entry.bound and 0.1 < entry.height < VDD

        # The dip fails at the searched height and holds 2 mV below it
        below, failing = (second(setup, setup["root"] / f"{side.label}-{at}".replace(" ", "-"), a, WIDTH, height,
                                 EXTERNAL)
                          for at, height in enumerate((entry.height - 0.002, entry.height)))
        rest = 0.0 if a else VDD
        for te_b, z in (below, failing):
            assert te_b[0] == pytest.approx(VDD, abs=1e-9) and z[0] == pytest.approx(rest, abs=1e-3)
        assert np.min(below[0]) == pytest.approx(VDD - entry.height + 0.002, abs=1e-6)
        crossed = (lambda z: np.max(z) >= LEVEL) if a else (lambda z: np.min(z) <= LEVEL)
        assert crossed(failing[1]) and not crossed(below[1])


def test_without_its_keeper_the_disabled_z_starts_near_a_and_fails_at_once(setup):
    chosen = one("TE_B", "A=1", "high")
    glitch = noise.Glitch(WIDTH, 0.001, 0.0037, 1.0)
    batch = setup["bench"].deck(chosen, [glitch], "keeper kept")
    stripped = runner.Batch(batch.deck.replace("rkeeper out vgnd 100000\n", "").replace("keeper kept", "keeper gone"),
                            batch.rawfiles, batch.stops, batch.vectors, "keeper gone")
    assert stripped.deck != batch.deck and not resistors(stripped.deck)
    kept, gone = (noise.measure_point(files[0], chosen, setup["bench"])
                  for files in setup["engine"].run([batch, stripped], "keeper"))
    assert not kept.failed
    assert gone.failed

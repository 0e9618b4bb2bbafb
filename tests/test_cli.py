# ==============================================================================
# test_cli.py
# Tests of the command and its pending-list comparison
# ==============================================================================

import re

import pytest

from robustmargin import cells, cli
from robustmargin.cli import PendingError

BUILT = {("sky130_fd_sc_hd__nand2_1", "ss_125C_1v60")}
ARC   = "sky130_fd_sc_hd__nand2_1/ss_125C_1v60/B-Y~negative_unate"


def test_left_out_and_listed_agree():
    assert cli.pending_mismatch([ARC], [ARC], BUILT) == ([], [])


def test_left_out_but_unlisted_is_caught():
    assert cli.pending_mismatch([ARC], [], BUILT) == ([ARC], [])


def test_listed_but_kept_is_caught():
    assert cli.pending_mismatch([], [ARC], BUILT) == ([], [ARC])


def test_rows_of_cells_not_built_are_left_alone():
    other = "sky130_fd_sc_hd__inv_1/ss_150C_1v60/A-Y~negative_unate"
    assert cli.pending_mismatch([], [other], BUILT) == ([], [])


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# comment\nplan:cell:x  not built yet at all\narc:{ARC}  Left out. The table misses.\n")
    assert cli.listed_arcs(path) == [ARC]


@pytest.mark.parametrize("text", [f"arc:{ARC}\n", "arc:nand2_1/B-Y  Left out. The table misses.\n"])
def test_garbled_arc_rows_raise(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError):
        cli.listed_arcs(path)


def test_missing_pending_list_raises(tmp_path):
    with pytest.raises(PendingError):
        cli.listed_arcs(tmp_path / "absent")


ABSENT = "sky130_fd_sc_hd__ebufn_2"


def test_absent_cells_are_read_at_their_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"plan:cell:x  not built\nrelease:liberty:{ABSENT}/ss_125C_1v60/present  tool: a reason\n"
                    f"release:liberty:{ABSENT}/ss_150C_1v60/present  tool: another\n")
    assert cli.listed_absent("release", "ss_125C_1v60", path) == {ABSENT: "tool: a reason"}
    assert cli.listed_absent("release", "tt_025C_1v80", path) == {}
    assert cli.listed_absent("robustmargin", "ss_125C_1v60", path) == {}


def test_rows_on_other_liberty_items_leave_no_cell_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"release:liberty:{ABSENT}/ss_125C_1v60/pins  tool: another item\n"
                    f"release:liberty:{ABSENT}/ss_125C_1v60  tool: no item\n"
                    f"release:liberty:{ABSENT}/*/present  tool: a pattern\n")
    assert cli.listed_absent("release", "ss_125C_1v60", path) == {}


@pytest.mark.parametrize("text", [f"release:liberty:{ABSENT}/ss_125C_1v60/present\n",
                                  "release:liberty:nokit_cell/ss_125C_1v60/present  tool: unknown cell\n",
                                  f"release:liberty:{ABSENT}/nokit_corner/present  tool: unknown corner\n"])
def test_garbled_absent_rows_raise(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises((PendingError, ValueError)):
        cli.listed_absent("release", "ss_125C_1v60", path)


def test_missing_pending_list_raises_for_absent_cells(tmp_path):
    with pytest.raises(PendingError):
        cli.listed_absent("release", "ss_125C_1v60", tmp_path / "absent")


def test_corners_lists_eighteen(capsys):
    assert cli.main(["corners"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + 18
    assert any(line.startswith("ss_150C_1v60") and line.endswith("model extrapolation") for line in lines)


def test_unknown_corner_fails(capsys):
    assert cli.main(["characterise", "--corner", "ss_999C_1v60", "--cell", "inv_1"]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("argv, reason", [
    (["characterise", "--cell", "foo_1"],                             "foo_1 is not a cell of the plan"),
    (["characterise", "--cell", "inv_1", "--corner", "nokit_corner"], "nokit_corner is not a corner"),
    (["refine", "--cell", "foo_1"],                                   "foo_1 is not a cell of the plan"),
    (["refine", "--cell", "inv_1", "--corner", "nokit_corner"],       "nokit_corner is not a corner"),
    (["report", "--corner", "nokit_corner", "--command-line", "x"],   "nokit_corner is not a corner"),
    (["characterise", "--cell", "inv_1", "--corner", "tt_025C_1v80", "--corner", "nokit_corner"],
     "nokit_corner is not a corner"),
])
def test_unknown_name_is_one_error_line(capsys, argv, reason):
    assert cli.main(argv) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and err.startswith("error: ") and reason in err
    assert "Traceback" not in err


def test_unknown_cell_is_a_value_error():
    with pytest.raises(ValueError, match="foo_1 is not a cell of the plan"):
        cells.cell("foo_1")


# ------------------------------------------------------------------------------
# Noise rows of the pending list
# ------------------------------------------------------------------------------

# B1 of o21ai_2 has three side states, so each of its tables is keyed by its condition
NOISE_KEY = ("sky130_fd_sc_hd__o21ai_2", "ss_125C_1v60", "B1[A1&!A2]", "propagated_noise_width_low")


def verdict(group, error, when="A1&!A2"):
    """A played-back table with one worst point, 15 mV or 2 ps allowed."""
    from robustmargin.checks import playback
    from robustmargin.liberty import reader
    table = reader.Table(NOISE_KEY[0], "B1", when, group, ((0.02, 0.04), (0.0005, 0.001)), None, 1)
    return playback.Verdict(table, 3, error, 0.002, 0.1, 0.1 + error, (0.03, 0.0007))


def played(*verdicts):
    from robustmargin import kit
    return [("build/lib/x.lib", kit.corner("ss_125C_1v60"), list(verdicts))]


def test_noise_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"noise:{'/'.join(NOISE_KEY)}  Left out. The table misses.\narc:{ARC}  Left out. x\n")
    assert cli.listed_noise(path) == [NOISE_KEY]


@pytest.mark.parametrize("text", [f"noise:{'/'.join(NOISE_KEY)}\n", "noise:o21ai_2/B1/low  Left out. x y\n"])
def test_garbled_noise_rows_raise(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError):
        cli.listed_noise(path)


def test_listed_miss_is_accepted():
    assert cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0021)), {NOISE_KEY}) == ([], [])


def test_unlisted_miss_is_caught():
    errors, notes = cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0021)), set())
    assert len(errors) == 1 and "misses and is not listed" in errors[0] and notes == []


def test_listed_table_that_passed_is_caught_in_a_full_playback():
    errors, notes = cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0019)), {NOISE_KEY})
    assert len(errors) == 1 and "which passed" in errors[0] and notes == []


def test_listed_table_that_passed_the_ci_subset_is_a_note():
    errors, notes = cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0019)), {NOISE_KEY}, full=False)
    assert errors == [] and len(notes) == 1 and "which passed" in notes[0]


def test_pending_rows_leave_their_tables_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"noise:{'/'.join(NOISE_KEY)}  Left out. The table misses by 3 ps.\n"
                    f"noise:{NOISE_KEY[0]}/ss_150C_1v60/B1[A1&A2]/noise_immunity_low  Left out. x y\n")
    assert cli.pending_leave_out("ss_125C_1v60", path) == {(NOISE_KEY[0], "B1[A1&!A2]", NOISE_KEY[3]):
                                                           "Left out. The table misses by 3 ps."}


def table_of(group, values, when="A1&!A2"):
    from robustmargin.liberty import reader
    import numpy as np
    return reader.Table(NOISE_KEY[0], "B1", when, group, ((0.02, 0.04), (0.0005, 0.001)), np.array(values), 1)


def test_library_must_hold_the_fresh_tables_less_the_listed():
    full = [table_of("noise_immunity_low", [[1, 2], [3, 4]]), table_of(NOISE_KEY[3], [[5, 6], [7, 8]])]
    assert cli.library_mismatch(full, full[:1], {NOISE_KEY}, "ss_125C_1v60") == []
    assert "missing from the library" in cli.library_mismatch(full, full[:1], set(), "ss_125C_1v60")[0]
    assert "listed in signoff/pending but stands" in cli.library_mismatch(full, full, {NOISE_KEY}, "ss_125C_1v60")[0]
    changed = [table_of("noise_immunity_low", [[1, 2], [3, 5]])]
    assert "differs from a fresh write" in cli.library_mismatch(full, changed, {NOISE_KEY}, "ss_125C_1v60")[0]
    extra = [*full, table_of("noise_immunity_high", [[1, 2], [3, 4]])]
    assert "not in a fresh write" in cli.library_mismatch(full, extra, set(), "ss_125C_1v60")[0]


@pytest.mark.parametrize("order", [1, -1], ids=["listed first", "listed second"])
def test_tables_of_two_side_states_are_keyed_apart(order):
    # Both side states of B1 miss in the same group, and only A1&!A2 is listed
    found = played(*[verdict(NOISE_KEY[3], 0.0021, when) for when in ("A1&!A2", "A1&A2")][::order])
    errors, notes = cli.noise_mismatch(found, {NOISE_KEY})
    assert errors == [f"{NOISE_KEY[0]}/ss_125C_1v60/B1[A1&A2]/{NOISE_KEY[3]} misses and is not listed in signoff/pending"]
    assert notes == []


def test_a_row_of_the_bare_pin_does_not_cover_a_table_of_a_side_state():
    bare = (*NOISE_KEY[:2], "B1", NOISE_KEY[3])
    errors, _ = cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0021)), {bare})
    assert len(errors) == 2 and errors[0].startswith(f"{NOISE_KEY[0]}/ss_125C_1v60/B1[A1&!A2]/")
    assert "/".join(bare) in errors[1]


def test_listed_row_that_names_no_played_table_is_caught_in_a_full_playback():
    # A row keyed by the bare pin of a pin with several side states names no
    # table that the playback can judge, so it can never be cleared
    bare = (*NOISE_KEY[:2], "B1", NOISE_KEY[3])
    errors, _ = cli.noise_mismatch(played(verdict(NOISE_KEY[3], 0.0019)), {bare})
    assert len(errors) == 1 and "/".join(bare) in errors[0]


def test_library_keys_the_tables_of_each_side_state_apart():
    group = NOISE_KEY[3]
    full = [table_of(group, [[5, 6], [7, 8]], "A1&!A2"), table_of(group, [[1, 2], [3, 4]], "A1&A2")]
    assert cli.library_mismatch(full, full, set(), "ss_125C_1v60") == []
    assert cli.library_mismatch(full, full[1:], {NOISE_KEY}, "ss_125C_1v60") == []
    missing = cli.library_mismatch(full, full[:1], set(), "ss_125C_1v60")
    assert missing == [f"{NOISE_KEY[0]}/ss_125C_1v60/B1[A1&A2]/{group} is missing from the library and not listed "
                       f"in signoff/pending"]

    # One state's values under the other's condition differ from the fresh write
    swapped = [table_of(group, [[1, 2], [3, 4]], "A1&!A2"), table_of(group, [[5, 6], [7, 8]], "A1&A2")]
    assert len(cli.library_mismatch(full, swapped, set(), "ss_125C_1v60")) == 2


def test_playback_names_the_thirds_of_each_cell_as_its_points(tmp_path, monkeypatch, capsys):
    from robustmargin import kit
    corner = kit.corner("ss_125C_1v60")
    (tmp_path / "noise.json").write_text('{"cell": "sky130_fd_sc_hd__o21ai_2", "pins": {}}')
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / "noise.json")
    monkeypatch.setattr(cli, "write_library", lambda *arguments, **options: tmp_path / "full.lib")
    monkeypatch.setattr(cli, "listed_noise", lambda: [])
    monkeypatch.setattr(cli.writer, "require_written", lambda path: None)
    monkeypatch.setattr(cli.reader, "read", lambda path: (corner, []))
    monkeypatch.setattr(cli.playback, "play", lambda path, subset, engine, on_subset: (corner, []))
    assert cli.main(["playback", "--corner", corner.name, "--ci", "--jobs", "1"]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert "at a third and two thirds of its diagonal" in first and "centre" not in first


def test_playback_of_a_corner_without_noise_fails(capsys):
    assert cli.main(["playback", "--corner", "tt_025C_1v80"]) == 1
    assert "error" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Noise command
# ------------------------------------------------------------------------------

def noise_arguments(*argv):
    import argparse
    parsed = argparse.Namespace(cell=[], pin=[], corner=[], jobs=1)
    for name, value in zip(argv[::2], argv[1::2]):
        getattr(parsed, name).append(value)
    return parsed


def test_default_noise_pins_are_the_committed_grids():
    from robustmargin import kit
    from robustmargin.methods import noise
    corner = kit.corner("ss_125C_1v60")
    chosen = cli.noise_pins(noise_arguments(), corner)
    committed = {(cell, pin) for cell, at, pin in noise.grids() if at == corner.name}
    assert {(cell, pin) for cell, pins in chosen for pin in pins} == committed
    assert ("sky130_fd_sc_hd__o21ai_2", "B1") in committed


def test_named_noise_pins_are_taken_as_named():
    assert cli.noise_pins(noise_arguments("cell", "o21ai_2", "pin", "A2")) == [("sky130_fd_sc_hd__o21ai_2", ["A2"])]
    with pytest.raises(cells.CellError, match="has no input Q"):
        cli.noise_pins(noise_arguments("cell", "o21ai_2", "pin", "Q"))


def test_a_pin_whose_search_fails_is_left_out_and_the_others_go_on(tmp_path, monkeypatch, capsys):
    from robustmargin.methods import noise
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / corner / f"{cell}.json")
    monkeypatch.setattr(cli, "write_library", lambda corner, run, **options: None)

    calls = []

    def characterise(corner, cell, pins, run, engine, subset=False):
        calls.append(list(pins))
        if "A1" in pins:
            raise noise.NoiseError("a deck failed")
        return {pin: {"run": run, "pin": pin} for pin in pins}
    monkeypatch.setattr(noise, "characterise", characterise)
    argv = ["noise", "--cell", "o21ai_2", "--pin", "A1", "--pin", "B1", "--corner", "ss_125C_1v60", "--jobs", "1"]
    assert cli.main(argv) == 1
    assert calls == [["A1", "B1"], ["A1"], ["B1"]]
    assert "noise of o21ai_2 A1 at ss_125C_1v60 left out: a deck failed" in capsys.readouterr().err
    import json
    written = json.loads((tmp_path / "ss_125C_1v60" / "sky130_fd_sc_hd__o21ai_2.json").read_text())
    assert list(written["pins"]) == ["B1"]


def test_rows_of_pins_without_noise_results_leave_nothing_out(tmp_path, monkeypatch):
    import json
    from robustmargin import kit
    written = {}
    (tmp_path / "tables.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__o21ai_2"}))
    monkeypatch.setattr(cli, "tables_path", lambda corner, cell, folder=None: tmp_path / (
        "tables.json" if cell == "sky130_fd_sc_hd__o21ai_2" else "none.json"))
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / f"{cell}.json")

    def write(path, corner, header, results, run, noises, leave_out):
        written["leave_out"] = leave_out
        return path
    monkeypatch.setattr(cli.writer, "write", write)
    pins = {"A2": {"states": [{"when": ""}]}, "B1": {"states": [{"when": "A1&!A2"}]}}
    (tmp_path / "sky130_fd_sc_hd__o21ai_2.json").write_text(json.dumps({"pins": pins, "cell": "sky130_fd_sc_hd__o21ai_2"}))

    # B1 has results under A1&!A2 alone, and no group is keyed by the bare pin
    rows = {("sky130_fd_sc_hd__o21ai_2", "A2", "propagated_noise_width_low"): "Left out. a",
            ("sky130_fd_sc_hd__o21ai_2", "B1", "propagated_noise_width_low"): "Left out. b",
            ("sky130_fd_sc_hd__o21ai_2", "B1[A1&!A2]", "propagated_noise_width_low"): "Left out. c",
            ("sky130_fd_sc_hd__o21ai_2", "B1[A1&A2]", "propagated_noise_width_low"): "Left out. d"}
    cli.write_library(kit.corner("ss_125C_1v60"), "test run", rows, tmp_path / "out.lib", quiet=True)
    assert list(written["leave_out"]) == [("sky130_fd_sc_hd__o21ai_2", "A2", "propagated_noise_width_low"),
                                          ("sky130_fd_sc_hd__o21ai_2", "B1[A1&!A2]", "propagated_noise_width_low")]


# ------------------------------------------------------------------------------
# Separate libraries
# ------------------------------------------------------------------------------

def test_a_separate_library_lives_under_its_own_build_folder():
    folder = cli.library_folder("a2111oi")
    assert folder == cells.BUILD / "a2111oi"
    assert cli.tables_path("tt_025C_1v80", "x", folder) == cells.BUILD / "a2111oi" / "tables" / "tt_025C_1v80" / "x.json"
    assert cli.library_path("tt_025C_1v80", folder).parent == cells.BUILD / "a2111oi" / "lib"
    assert cli.library_folder(None) == cells.BUILD


@pytest.mark.parametrize("name", ["", "A2111oi", "lib", "cache", "../up", "a b"])
def test_a_library_name_that_is_no_plain_word_or_a_build_folder_is_refused(name):
    with pytest.raises(cells.CellError, match="library name"):
        cli.library_folder(name)


def test_a_separate_library_holds_only_its_own_tables(tmp_path, monkeypatch):
    import json
    from robustmargin import kit
    written = {}
    main, separate = tmp_path, tmp_path / "a2111oi"
    for folder, cell in ((main, "sky130_fd_sc_hd__inv_1"), (separate, "sky130_fd_sc_hd__a2111oi_1")):
        path = cli.tables_path("tt_025C_1v80", cell, folder)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"cell": cell}))

    def write(path, corner, header, results, run, noises, leave_out):
        written[path] = [result["cell"] for result in results]
        return path
    monkeypatch.setattr(cli.writer, "write", write)
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / "none.json")
    monkeypatch.setattr(cli.cells, "BUILT", (*cli.cells.BUILT, "sky130_fd_sc_hd__a2111oi_1")
                        if "sky130_fd_sc_hd__a2111oi_1" not in cli.cells.BUILT else cli.cells.BUILT)
    cli.write_library(kit.corner("tt_025C_1v80"), "test run", {}, quiet=True, folder=separate)
    assert written == {cli.library_path("tt_025C_1v80", separate): ["sky130_fd_sc_hd__a2111oi_1"]}


def test_written_cells_can_be_chosen(tmp_path, monkeypatch):
    import json
    from robustmargin import kit
    written = {}
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__o21ai_2"):
        path = cli.tables_path("ss_125C_1v60", cell, tmp_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell}))
        noise_file = tmp_path / "noise" / f"{cell}.json"
        noise_file.parent.mkdir(parents=True, exist_ok=True)
        noise_file.write_text(json.dumps({"cell": cell, "pins": {}}))

    def write(path, corner, header, results, run, noises, leave_out):
        written["cells"] = [result["cell"] for result in results]
        written["noise"] = [result["cell"] for result in noises]
        return path
    monkeypatch.setattr(cli.writer, "write", write)
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / "noise" / f"{cell}.json")
    cli.write_library(kit.corner("ss_125C_1v60"), "test run", {}, tmp_path / "out.lib", quiet=True, folder=tmp_path,
                      names=["sky130_fd_sc_hd__o21ai_2"])
    assert written == {"cells": ["sky130_fd_sc_hd__o21ai_2"], "noise": ["sky130_fd_sc_hd__o21ai_2"]}


def test_writing_a_cell_without_tables_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "tables_path", lambda corner, cell, folder=None: tmp_path / "none.json")
    assert cli.main(["write", "--cell", "xnor2_1", "--corner", "ss_125C_1v60", "--into", "build/sample"]) == 1
    assert "sky130_fd_sc_hd__xnor2_1 has no tables at ss_125C_1v60" in capsys.readouterr().err


def test_chosen_cells_need_a_folder_of_their_own(capsys):
    assert cli.main(["write", "--cell", "nand2_1", "--corner", "ss_125C_1v60"]) == 1
    assert "needs --into" in capsys.readouterr().err


@pytest.mark.parametrize("folder", ["build/lib", "build/noise", "./build/lib/", "build/a2111oi/lib"])
def test_written_cells_do_not_go_into_a_built_folder(folder, capsys):
    assert cli.main(["write", "--cell", "nand2_1", "--corner", "ss_125C_1v60", "--into", folder]) == 1
    assert "a folder that robustmargin builds itself" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Noise rows of the pending list
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, problem", [
    ("sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/B1/noise_immunity_low", "has 3 side states"),
    ("sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/B1[A1&A2&A2]/noise_immunity_low", "names none of its side states"),
    ("sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/A2[A1&B1]/noise_immunity_low", "names none of its side states"),
    ("sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/B9/noise_immunity_low", "no input B9"),
    ("sky130_fd_sc_hd__inv_1/ss_125C_1v60/A/noise_immunity_low", "names no noise table of a noise cell"),
    ("sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/A2/noise_immunity_middle", "names no noise table of a noise cell"),
    ("sky130_fd_sc_hd__o21ai_2/tt_25C/A2/noise_immunity_low", "names no noise table of a noise cell"),
])
def test_noise_row_that_names_no_side_states_table_is_refused(tmp_path, key, problem):
    path = tmp_path / "pending"
    path.write_text(f"noise:{key}  Left out. A reason of several words.\n")
    with pytest.raises(cli.PendingError, match=re.escape(problem)):
        cli.listed_noise(path)


@pytest.mark.parametrize("key", ["sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/B1[A1&!A2]/propagated_noise_width_low",
                                 "sky130_fd_sc_hd__o21ai_2/ss_125C_1v60/A2/noise_immunity_high",
                                 "sky130_fd_sc_hd__xnor2_1/ss_150C_1v60/A[!B]/propagated_noise_height_above_high"])
def test_noise_row_of_a_side_states_table_reads(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"noise:{key}  Left out. A reason of several words.\n")
    assert cli.listed_noise(path) == [tuple(key.split("/"))]


def test_every_row_of_the_committed_pending_list_reads():
    cli.listed_noise()
    cli.listed_arcs()


# ------------------------------------------------------------------------------
# Errors of every stage end in one line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", ["search", "floor"])
def test_search_and_floor_errors_end_the_command_in_one_line(monkeypatch, capsys, error):
    from robustmargin.methods import floor, search

    def failing(arguments):
        raise (search.SearchError if error == "search" else floor.FloorError)("the bracket never closed")

    monkeypatch.setattr(cli, "corners_command", failing)
    assert cli.main(["corners"]) == 1
    assert capsys.readouterr().err == "error: the bracket never closed\n"


def test_a_pin_whose_bisection_fails_is_left_out_and_the_others_go_on(tmp_path, monkeypatch, capsys):
    from robustmargin.methods import noise, search
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: tmp_path / corner / f"{cell}.json")
    monkeypatch.setattr(cli, "write_library", lambda corner, run, **options: None)
    monkeypatch.setattr(cli, "run_name", lambda: "test run")

    def characterise(corner, cell, pins, run, engine, subset=False):
        if "A1" in pins:
            raise search.SearchError("search limit 0 is not a positive number")
        return {pin: {"run": run} for pin in pins}

    monkeypatch.setattr(noise, "characterise", characterise)
    assert cli.main(["noise", "--cell", "o21ai_2", "--corner", "ss_125C_1v60", "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert "noise of o21ai_2 A1 at ss_125C_1v60 left out: search limit 0" in err

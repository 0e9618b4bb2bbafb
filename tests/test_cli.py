# ==============================================================================
# test_cli.py
# Tests of the command and its pending-list comparison
# ==============================================================================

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

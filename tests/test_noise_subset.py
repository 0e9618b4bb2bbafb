# ==============================================================================
# test_noise_subset.py
# The fixed CI subset of the committed noise lists
# ==============================================================================

import numpy as np
import pytest

from robustmargin.checks import playback
from robustmargin.liberty import reader
from robustmargin.methods import noise, refine

O21AI = "sky130_fd_sc_hd__o21ai_2"
KEY   = (O21AI, "ss_125C_1v60", "B1")

# A committed grid of twelve widths, ten loads and eleven shares a region
WIDTHS = (0.02, 0.025, 0.03, 0.04, 0.055, 0.07, 0.12, 0.2, 0.35, 0.6, 0.8, 1.0)
LOADS  = (0.0005, 0.001, 0.0015, 0.003, 0.004, 0.006, 0.008, 0.012, 0.1, 0.287)
SHARES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
GRID   = noise.Grid(WIDTHS, LOADS, {region.name: SHARES for region in noise.REGIONS})


def grid_file(path, grid, key=KEY):
    """A noise grid file of one pin."""
    cell, corner, pin = key
    lines = [f"[\"{cell.removeprefix('sky130_fd_sc_hd__')}@{corner}/{pin}\"]",
             "widths = [" + ", ".join(f"{value:g}" for value in grid.widths) + "]",
             "loads = [" + ", ".join(f"{value:g}" for value in grid.loads) + "]"]
    lines += [f"heights_{name} = [" + ", ".join(f"{value:g}" for value in shares) + "]"
              for name, shares in grid.heights.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# The cut
# ------------------------------------------------------------------------------

def test_subset_keeps_the_first_five_and_last_four_values_of_every_axis():
    subset = noise.ci_subset(GRID)
    assert subset.widths == (0.02, 0.025, 0.03, 0.04, 0.055, 0.35, 0.6, 0.8, 1.0)
    assert subset.loads == (0.0005, 0.001, 0.0015, 0.003, 0.004, 0.008, 0.012, 0.1, 0.287)
    assert all(shares == (0.0, 0.1, 0.2, 0.3, 0.4, 0.7, 0.8, 0.9, 1.0) for shares in subset.heights.values())


def test_an_axis_of_nine_or_fewer_values_is_kept_whole():
    short = noise.Grid(WIDTHS[:9], LOADS[:2], {region.name: SHARES[:3] for region in noise.REGIONS})
    assert noise.ci_subset(short) == short


# ------------------------------------------------------------------------------
# The committed subset file
# ------------------------------------------------------------------------------

def test_written_subset_reads_back_against_its_committed_grid(tmp_path, monkeypatch):
    committed = grid_file(tmp_path / "grids.toml", GRID)
    monkeypatch.setattr(noise, "GRIDS", committed)
    path = refine.write_ci_subset([KEY], "test run", tmp_path / "ci.toml")
    assert path.read_text().startswith("# ====")
    assert noise.ci_grids(path, committed) == {KEY: noise.ci_subset(GRID)}


@pytest.mark.parametrize("axis, values", [
    ("widths", (0.02, 0.025, 0.033, 0.8, 1.0)),
    ("widths", (0.02, 0.025, 0.03, 1.0)),
    ("loads", (0.001, 0.0015, 0.1, 0.287)),
    ("heights_low", (0.0, 0.1, 0.5, 1.0)),
])
def test_subset_off_its_committed_lists_or_without_their_ends_is_refused(tmp_path, axis, values):
    committed = grid_file(tmp_path / "grids.toml", GRID)
    subset = noise.ci_subset(GRID)
    if axis == "widths":
        subset = noise.Grid(values, subset.loads, subset.heights)
    elif axis == "loads":
        subset = noise.Grid(subset.widths, values, subset.heights)
    else:
        subset = noise.Grid(subset.widths, subset.loads, dict(subset.heights, low=values))
    with pytest.raises(noise.NoiseError, match="must be a subset of the committed list"):
        noise.ci_grids(grid_file(tmp_path / "ci.toml", subset), committed)


def test_subset_of_a_pin_without_a_committed_grid_is_refused(tmp_path):
    committed = grid_file(tmp_path / "grids.toml", GRID)
    other = grid_file(tmp_path / "ci.toml", noise.ci_subset(GRID), (O21AI, "ss_125C_1v60", "A2"))
    with pytest.raises(noise.NoiseError, match="has no committed grid"):
        noise.ci_grids(other, committed)


def test_the_committed_ci_subset_reads_against_the_committed_grids():
    found = noise.ci_grids()
    assert KEY in found and (O21AI, "ss_125C_1v60", "A2") in found
    assert all(subset == noise.ci_subset(noise.grids()[key]) for key, subset in found.items())


# ------------------------------------------------------------------------------
# Cells the CI playback judges
# ------------------------------------------------------------------------------

def table_on(subset, group):
    """A table read from a library whose axes are the CI subset, heights at some span of the low region."""
    heights = tuple(0.16 + 0.5 * share for share in subset.heights["low"])
    axes = (subset.widths, heights, subset.loads) if group.startswith("propagated") else (subset.widths, subset.loads)
    return reader.Table(O21AI, "B1", "A1&!A2", group, axes, np.zeros([len(axis) for axis in axes]), 1)


@pytest.mark.parametrize("group", ["noise_immunity_low", "propagated_noise_width_low"])
def test_ci_playback_judges_every_cell_of_the_committed_grid_alone(group):
    subset = noise.ci_subset(GRID)
    cells_found = playback.subset_cells(table_on(subset, group), subset, GRID)

    # The interval from the fifth value to the sixth crosses the gap, and the
    # four before it and three after it are cells of the committed grid
    kept = [0, 1, 2, 3, 5, 6, 7]
    for dimension in range(len(table_on(subset, group).axes)):
        assert sorted({cell[dimension] for cell in cells_found}) == kept
    assert len(cells_found) == len(kept) ** len(table_on(subset, group).axes)


def test_axis_value_off_the_committed_axis_is_refused():
    with pytest.raises(playback.PlaybackError, match="not on the committed axis"):
        playback.adjacent((0.02, 0.031), WIDTHS)


def test_table_whose_axes_are_not_its_subset_is_refused():
    subset = noise.ci_subset(GRID)
    shorter = noise.Grid(subset.widths[1:], subset.loads, subset.heights)
    with pytest.raises(playback.PlaybackError, match="do not have the lengths"):
        playback.subset_cells(table_on(shorter, "noise_immunity_low"), subset, GRID)


def test_adjacent_intervals_in_both_orders_of_the_gap():
    assert playback.adjacent((0.02, 0.025, 0.35, 0.6), WIDTHS) == [0, 2]
    assert playback.adjacent((0.02, 0.2, 0.35, 1.0), WIDTHS) == [1]


# ------------------------------------------------------------------------------
# Results on the subset and the modes that refuse them
# ------------------------------------------------------------------------------

def results_on(tmp_path, monkeypatch, subset):
    import json
    from robustmargin import cli
    path = tmp_path / "o21ai_2.json"
    pin = {"widths": [], "loads": [], "states": [], "run": "r", "grid": {"subset": subset}}
    path.write_text(json.dumps({"cell": O21AI, "pins": {"B1": pin}}))
    monkeypatch.setattr(cli, "noise_path", lambda corner, cell: path if cell == O21AI else tmp_path / "none.json")
    return cli


def test_full_playback_refuses_results_on_the_subset(tmp_path, monkeypatch):
    from robustmargin import kit
    cli = results_on(tmp_path, monkeypatch, "ci")
    with pytest.raises(noise.NoiseError, match="a full playback needs the committed lists"):
        cli.subset_pins(kit.corner("ss_125C_1v60"), False)
    assert cli.subset_pins(kit.corner("ss_125C_1v60"), True) == {(O21AI, "B1")}


def test_results_on_the_committed_lists_are_not_on_the_subset(tmp_path, monkeypatch):
    from robustmargin import kit
    cli = results_on(tmp_path, monkeypatch, "committed")
    assert cli.subset_pins(kit.corner("ss_125C_1v60"), False) == set()


def test_a_separate_library_refuses_noise_on_the_subset(tmp_path, monkeypatch):
    import json
    from robustmargin import cells, kit
    cli = results_on(tmp_path, monkeypatch, "ci")
    (tmp_path / "tables.json").write_text(json.dumps({"cell": O21AI}))
    monkeypatch.setattr(cli, "tables_path", lambda corner, cell, folder=None: tmp_path / (
        "tables.json" if cell == O21AI else "none.json"))
    with pytest.raises(noise.NoiseError, match="cannot enter the library in build/release"):
        cli.write_library(kit.corner("ss_125C_1v60"), "r", {}, tmp_path / "out.lib", quiet=True,
                          folder=cells.BUILD / "release")

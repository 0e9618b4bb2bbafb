# ==============================================================================
# test_noise_grid_file.py
# Tests of the committed noise index lists
# ==============================================================================

import pytest

from robustmargin import cells, kit
from robustmargin.methods import noise
from robustmargin.methods.timing import rounded

COMMITTED = sorted(noise.grids())


def test_the_ci_pin_has_a_committed_grid():
    assert ("sky130_fd_sc_hd__o21ai_2", "ss_125C_1v60", "B1") in COMMITTED


@pytest.mark.parametrize("key", COMMITTED, ids=["/".join(key) for key in COMMITTED])
def test_load_axis_runs_to_the_last_shipped_load(key):
    cell, corner, pin = key
    grid = noise.grids()[key]
    shipped = [rounded(value) for value in kit.index_values(cell, kit.nearest_shipped(kit.corner(corner)).name)[1]]

    # A three-state output's first index is moved to the same external load
    # on the capacitance of its output measured here, as in its timing lists
    if cells.cell(cell).enable:
        shipped[0] = cells.grids()[cell, corner][1][0]
    assert set(shipped) <= set(grid.loads)
    assert grid.loads[0] == shipped[0] and grid.loads[-1] == shipped[-1]


@pytest.mark.parametrize("key", COMMITTED, ids=["/".join(key) for key in COMMITTED])
def test_width_axis_holds_the_starting_widths(key):
    grid = noise.grids()[key]
    assert set(noise.WIDTHS) <= set(grid.widths)
    assert grid.widths[0] == noise.WIDTHS[0] and grid.widths[-1] == noise.WIDTHS[-1]


@pytest.mark.parametrize("key", COMMITTED, ids=["/".join(key) for key in COMMITTED])
def test_grid_is_of_a_noise_cell_at_a_new_corner(key):
    cell, corner, pin = key
    assert cell in noise.CELLS and not kit.corner(corner).shipped
    assert pin in cells.cell(cell).inputs

# ==============================================================================
# test_timing_tables.py
# Tests of table interpolation, side-state tables and point plans
# ==============================================================================

import math

import pytest

from robustmargin.checks import unseen
from robustmargin.methods import timing
from robustmargin.methods.timing import TimingError

SLEWS  = [0.01, 0.1, 1.0]
LOADS  = [0.001, 0.01, 0.1, 0.3]
# Every corner of every cell differs
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [3.0, 5.0, 11.0, 19.0],
          [13.0, 17.0, 29.0, 43.0]]


def bilinear(i, j, u, v):
    return ((1 - u) * (1 - v) * VALUES[i][j] + u * (1 - v) * VALUES[i + 1][j]
            + (1 - u) * v * VALUES[i][j + 1] + u * v * VALUES[i + 1][j + 1])


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_grid_points_return_the_entries():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    slew, load = 0.055, 0.004
    u, v = (slew - 0.01) / 0.09, (load - 0.001) / 0.009
    assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(bilinear(0, 0, u, v))


def test_last_interval_of_both_axes():
    slew, load = 0.7, 0.25
    u, v = (slew - 0.1) / 0.9, (load - 0.1) / 0.2
    assert timing.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(bilinear(1, 2, u, v))
    # Hand value of the same point: 0.4 of the way down the last load step
    assert bilinear(1, 2, u, v) == pytest.approx((1 - u) * (0.25 * 11 + 0.75 * 19) + u * (0.25 * 29 + 0.75 * 43))


def test_one_axis_off_grid():
    assert timing.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.2) == pytest.approx((11.0 + 19.0) / 2)
    assert timing.interpolate(SLEWS, LOADS, VALUES, 0.55, 0.01) == pytest.approx((5.0 + 17.0) / 2)


@pytest.mark.parametrize("slews, loads, values", [
    (SLEWS, LOADS, VALUES[:2]),
    ([0.01, 0.01, 1.0], LOADS, VALUES),
    (SLEWS, LOADS, [row[:] for row in VALUES[:2]] + [[1.0, math.nan, 1.0, 1.0]]),
    ([0.01], [0.001], [[1.0]]),
])
def test_garbled_tables_raise(slews, loads, values):
    with pytest.raises(TimingError):
        timing.interpolate(slews, loads, values, 0.05, 0.005)


# ------------------------------------------------------------------------------
# Point plans
# ------------------------------------------------------------------------------

def test_ci_subset_holds_the_last_interval_of_each_axis():
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
    loads = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
    chosen = timing.centres(slews, loads, subset=True)
    assert len(chosen) == 8
    assert any(i == len(slews) - 2 for _, _, i, _ in chosen)
    assert any(j == len(loads) - 2 for _, _, _, j in chosen)
    assert (0.75, 0.15, 5, 6) in chosen


def test_full_check_takes_every_centre():
    chosen = timing.centres([0.1, 0.2, 0.4], [0.01, 0.02, 0.04, 0.08], subset=False)
    assert len(chosen) == 2 * 3
    assert chosen[0][:2] == pytest.approx((0.15, 0.015))


def test_chunks_cover_every_point_once():
    items = list(range(131))
    parts = timing.chunks(items, 48)
    assert [item for part in parts for item in part] == items
    assert max(map(len, parts)) <= 48 and len(parts) == 3


@pytest.mark.parametrize("count, sizes", [(256, [256]), (257, [129, 128]), (288, [144, 144]), (1, [1]), (0, [])])
def test_chunks_are_even_and_at_most_256(count, sizes):
    assert [len(part) for part in timing.chunks(list(range(count)))] == sizes


def test_window_grows_with_load_and_ramp():
    edges = timing.Edges({"rise": 20e-12, "fall": 15e-12}, {"rise": 30e-12, "fall": 20e-12}, True)
    heavy = timing.Edges({"rise": 2e-9, "fall": 1.5e-9}, {"rise": 3e-9, "fall": 2e-9}, True)
    estimate = timing.Estimate((1e-15, 1e-12), (edges, heavy))
    light_window, light_step = estimate.window(10e-12, 1e-15, "rise")
    heavy_window, heavy_step = estimate.window(10e-12, 1e-12, "rise")
    assert light_window == pytest.approx(10e-12 + 2 * 20e-12 + 4 * 30e-12 + 50e-12)
    assert heavy_window > 20 * light_window
    assert light_step == pytest.approx(30e-12 / 50)
    slow_window, slow_step = estimate.window(8e-9, 1e-15, "fall")
    assert slow_window > 8e-9 and slow_step == pytest.approx(8e-9 / 50)


def test_point_takes_the_window_of_each_output_edge():
    from robustmargin import arcs
    edges = timing.Edges({"rise": 20e-12, "fall": 15e-12}, {"rise": 30e-12, "fall": 20e-12}, True)
    estimate = timing.Estimate((1e-15, 1e-12), (edges, edges))
    inverter = arcs.by_name("inv_1")[0]
    point = estimate.point(inverter, 0.01, 0.001, 10e-12, 1e-12)
    assert (point.slew, point.load) == (0.01, 0.001)
    # The input rise makes the output fall, and the input fall makes it rise
    assert point.windows == (pytest.approx(10e-12 + 30e-12 + 80e-12 + 50e-12), pytest.approx(10e-12 + 40e-12 + 120e-12 + 50e-12))
    assert point.steps == (pytest.approx(20e-12 / 50), pytest.approx(30e-12 / 50))


def test_unseen_points_hold_each_centre_and_two_points_off_it():
    found = timing.unseen_points([0.1, 0.4], [0.01, 0.04], subset=False)
    assert [(slew, load) for slew, load, _, _ in found] == [(0.25, 0.025), (0.2, 0.02), (0.3, 0.03)]


# ------------------------------------------------------------------------------
# Tables of a timing group
# ------------------------------------------------------------------------------

def edges(delay_ns, slew_ns):
    return timing.Edges({"rise": delay_ns * 1e-9, "fall": delay_ns * 0.5e-9},
                        {"rise": slew_ns * 1e-9, "fall": slew_ns * 0.5e-9}, True)


# Delays and slews in ns of o21ai_2 B1's three side states at the four points
# of a 2 by 2 grid. The slowest state changes from entry to entry, and state
# 0 has the largest slew at the first entry alone
GROUP_SLEWS, GROUP_LOADS = [0.01, 0.1], [0.001, 0.01]
DELAYS      = {0: [1.0, 2.0, 3.0, 4.0], 1: [1.5, 1.0, 3.5, 2.0], 2: [0.5, 2.5, 1.0, 4.5]}
SLEW_VALUES = {0: [9.0, 1.0, 1.0, 1.0], 1: [1.0, 1.0, 1.0, 1.0], 2: [1.0, 1.0, 1.0, 1.0]}


def three_state_points(order):
    """The groups of o21ai_2 B1 in the given order, and every point of every side state."""
    from robustmargin import arcs, cells
    groups = [group for group in arcs.groups(cells.cell("o21ai_2")) if group.arc.related == "B1"]
    assert len(groups) == 3 and all(group.conditional for group in groups)
    found = {}
    for at, group in enumerate(groups):
        chosen = timing.Set(group.arc, group.side)
        for k, (slew, load) in enumerate((a, b) for a in GROUP_SLEWS for b in GROUP_LOADS):
            found[chosen, (slew, load)] = edges(DELAYS[at][k], SLEW_VALUES[at][k])
    return [(at, group) for at, group in enumerate(groups)][::order], found


@pytest.mark.parametrize("order", [1, -1], ids=["states in order", "states reversed"])
def test_each_group_holds_its_own_side_states_tables(order):
    ordered, found = three_state_points(order)
    for at, group in ordered:
        tables = timing.tables_of(timing.Set(group.arc, group.side), GROUP_SLEWS, GROUP_LOADS, found, 1e-9)
        assert set(tables) == set(timing.TABLES)
        assert tables["cell_rise"] == [DELAYS[at][:2], DELAYS[at][2:]]
        assert tables["cell_fall"] == [[0.5 * value for value in DELAYS[at][:2]], [0.5 * value for value in DELAYS[at][2:]]]
        assert tables["rise_transition"] == [SLEW_VALUES[at][:2], SLEW_VALUES[at][2:]]


@pytest.mark.parametrize("order", [1, -1], ids=["states in order", "states reversed"])
def test_each_group_is_judged_against_its_own_side_state(order):
    # Every state is simulated afresh at a quarter along each axis, 0.0325 ns
    # and 0.00325 pF, on its own bilinear surface, so each group passes with
    # no error
    ordered, found = three_state_points(order)
    point = (0.0325, 0.00325)
    for at, group in ordered:
        chosen = timing.Set(group.arc, group.side)
        tables = timing.tables_of(chosen, GROUP_SLEWS, GROUP_LOADS, found, 1e-9)
        fresh = {(chosen, point): edges(timing.interpolate(GROUP_SLEWS, GROUP_LOADS, tables["cell_rise"], *point),
                                        timing.interpolate(GROUP_SLEWS, GROUP_LOADS, tables["rise_transition"], *point))}
        values = timing.unseen_values(chosen, fresh, [(*point, 0, 0)], 1e-9)
        verdicts = unseen.judge_group(GROUP_SLEWS, GROUP_LOADS, tables, values)
        assert set(verdicts) == set(timing.TABLES)
        assert all(miss.passed and miss.error == pytest.approx(0.0, abs=1e-12) for miss in verdicts.values())
        assert verdicts["cell_rise"].simulated == pytest.approx(
            0.5625 * DELAYS[at][0] + 0.1875 * (DELAYS[at][1] + DELAYS[at][2]) + 0.0625 * DELAYS[at][3])


def test_group_judged_against_another_side_state_misses():
    # The first state's cell_rise at a quarter along each axis is
    # 0.5625 * 1 + 0.1875 * (2 + 3) + 0.0625 * 4 = 1.75 ns, the third state's
    # 0.5625 * 0.5 + 0.1875 * (2.5 + 1) + 0.0625 * 4.5 = 1.21875 ns
    ordered, found = three_state_points(1)
    (_, first), (_, third) = ordered[0], ordered[2]
    point = (0.0325, 0.00325)
    chosen = timing.Set(first.arc, first.side)
    tables = timing.tables_of(chosen, GROUP_SLEWS, GROUP_LOADS, found, 1e-9)
    other = timing.tables_of(timing.Set(third.arc, third.side), GROUP_SLEWS, GROUP_LOADS, found, 1e-9)
    fresh = {(chosen, point): edges(timing.interpolate(GROUP_SLEWS, GROUP_LOADS, other["cell_rise"], *point),
                                    timing.interpolate(GROUP_SLEWS, GROUP_LOADS, other["rise_transition"], *point))}
    values = timing.unseen_values(chosen, fresh, [(*point, 0, 0)], 1e-9)
    verdict = unseen.judge_group(GROUP_SLEWS, GROUP_LOADS, tables, values)["cell_rise"]
    assert (verdict.table, verdict.simulated) == (pytest.approx(1.75), pytest.approx(1.21875))
    assert verdict.error == pytest.approx(0.53125) and not verdict.passed


def test_table_with_a_missing_point_raises():
    from robustmargin import arcs
    arc = arcs.by_name("inv_1")[0]
    with pytest.raises(KeyError):
        timing.tables_of(timing.Set(arc, arc.side_states[0]), [0.01, 0.1], [0.001, 0.01], {}, 1e-9)


# ------------------------------------------------------------------------------
# Failed runs and grids
# ------------------------------------------------------------------------------

class FailingEngine:
    """Stands in for the runner: every deck fails, and the decks are kept."""

    def __init__(self):
        self.batches = []

    def run(self, batches, stage, keep_going=False):
        self.batches += batches
        errors = [timing.runner.RunError(f"{batch.label}: deck failed\nlog tail") for batch in batches]
        if not keep_going:
            raise errors[0]
        return errors


def test_points_keep_library_units_and_load_the_deck_in_farads():
    from robustmargin import arcs, kit
    bench = timing.Bench(kit.corner("ss_125C_1v60"), kit.header("ss_100C_1v60"))
    arc = arcs.by_name("inv_1")[0]
    chosen = timing.Set(arc, arc.side_states[0])
    edges = timing.Edges({"rise": 20e-12, "fall": 15e-12}, {"rise": 30e-12, "fall": 20e-12}, True)
    engine, failed = FailingEngine(), {}
    timing.simulate([(chosen, [(0.01, 0.002)], timing.Estimate((1e-15, 1e-12), (edges, edges)))], bench, engine, "test", failed)
    assert list(failed) == [(chosen, (0.01, 0.002))]
    assert "alter cload = 2e-15" in engine.batches[0].deck


def test_decks_of_a_table_do_not_depend_on_the_workers():
    from robustmargin import arcs, cells, kit
    from robustmargin.spice import runner
    corner = kit.corner("ss_125C_1v60")
    bench = timing.Bench(corner, kit.header("ss_100C_1v60"))
    arc = arcs.by_name("inv_1")[0]
    chosen = timing.Set(arc, arc.side_states[0])
    slews, loads = timing.committed_grid(cells.cell("inv_1"), corner)
    edges = timing.Edges({"rise": 20e-12, "fall": 15e-12}, {"rise": 30e-12, "fall": 20e-12}, True)
    work = [(chosen, [(slew, load) for slew in slews for load in loads], timing.Estimate((1e-15, 1e-12), (edges, edges)))]

    keys = {}
    for jobs in (1, 8):
        engine = FailingEngine()
        engine.jobs = jobs
        timing.simulate(work, bench, engine, "grid", {})
        keys[jobs] = [runner.cache_key(batch.deck) for batch in engine.batches]
    assert keys[1] == keys[8]
    assert len(keys[1]) == math.ceil(len(slews) * len(loads) / 256)


def test_failed_deck_leaves_its_points_out_with_the_reason():
    from robustmargin import arcs, kit
    corner = kit.corner("ss_125C_1v60")
    bench = timing.Bench(corner, kit.header("ss_100C_1v60"))
    arc = arcs.by_name("inv_1")[0]
    chosen = timing.Set(arc, arc.side_states[0])
    failed = {}
    found = timing.simulate([(chosen, [(0.01, 0.001), (0.1, 0.01)], None)], bench, FailingEngine(), "test", failed)
    assert found == {}
    assert set(failed) == {(chosen, (0.01, 0.001)), (chosen, (0.1, 0.01))}
    assert failed[chosen, (0.01, 0.001)].startswith("its ngspice run failed: ")


def test_characterisation_writes_its_models_and_netlists_in_the_runner_build(tmp_path):
    from robustmargin import cells, kit
    engine = FailingEngine()
    engine.build = tmp_path / "other"
    # The pin capacitance of a cell without a group that ran spans its index
    # list, and its failure stops the corner
    with pytest.raises(TimingError, match="pin capacitance at ss_125C_1v60: .*deck failed"):
        timing.characterise(kit.corner("ss_125C_1v60"), [cells.cell("inv_1").name], "test", "none", engine)
    assert engine.batches
    assert (engine.build / "models" / "sky130.ss.lib.spice").is_file()
    assert (engine.build / "netlists" / "sky130_fd_sc_hd__inv_1.spice").is_file()
    assert all('.lib "../../../models/sky130.ss.lib.spice" ss' in batch.deck for batch in engine.batches)


def test_cell_without_committed_lists_is_refused(monkeypatch):
    from robustmargin import cells, kit
    committed = {("sky130_fd_sc_hd__nand2_1", "ss_125C_1v60"): ((0.01, 0.1), (0.001, 0.01))}
    monkeypatch.setattr(cells, "grids", lambda: committed)
    with pytest.raises(TimingError, match="refine"):
        timing.committed_grid(cells.cell("inv_1"), kit.corner("ss_125C_1v60"))
    assert timing.committed_grid(cells.cell("nand2_1"), kit.corner("ss_125C_1v60")) == ((0.01, 0.1), (0.001, 0.01))


@pytest.mark.parametrize("text", [
    '["inv1@ss_125C_1v60"]\nslews = [0.01, 0.1]\nloads = [0.001, 0.01]\n',
    '["inv_1@ss_125C"]\nslews = [0.01, 0.1]\nloads = [0.001, 0.01]\n',
    '["inv_1@ss_125C_1v60"]\nslews = [0.1, 0.01]\nloads = [0.001, 0.01]\n',
    '["inv_1@ss_125C_1v60"]\nslews = [0.01, 0.1]\n',
    '["inv_1@ss_125C_1v60"\nslews = [0.01, 0.1]\n',
])
def test_misspelt_or_garbled_grid_file_raises(tmp_path, text):
    from robustmargin import cells
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        cells.grids(path)


def test_missing_grid_file_raises(tmp_path):
    from robustmargin import cells
    with pytest.raises(ValueError, match="missing"):
        cells.grids(tmp_path / "absent.toml")

# ==============================================================================
# test_play_and_refine.py
# Noise playback and refinement end to end, without ngspice
# ==============================================================================

import functools
import itertools
import math

import numpy as np
import pytest

from robustmargin import cells, kit, liberty, noise, playback, refine
from robustmargin.noise import NoiseError
from robustmargin.timing import rounded

from test_liberty import result
from test_liberty_noise import LOADS, WIDTHS, noise_result, written
from test_noise import Engine

CORNER = "ss_125C_1v60"
NAND2  = cells.PREFIX + "nand2_1"
XNOR2  = cells.PREFIX + "xnor2_1"
O21AI  = cells.PREFIX + "o21ai_2"
SHARES = [0.0, 0.25, 0.5, 0.75, 1.0]

# Each region's own offset, so that a table of one region played against
# another's truth would miss
REGION_AT = {region: at for at, region in enumerate(noise.REGIONS)}


class Fake(Engine):
    """The fake runner of test_noise, which records what is echoed and refuses to run a deck."""

    def __init__(self, build):
        super().__init__(build)
        self.echoed = []

    def echo(self, text):
        self.echoed.append(text)

    def run(self, batches, stage, keep_going=False):
        raise AssertionError(f"{stage}: a deck reached the runner")


def install(monkeypatch, immunity, bump, log=None):
    """noise.search and noise.simulate replaced by immunity(side, width, load) in V and bump(side, width, height, load).

    An immunity at or above vdd is the search limit, as the bisection gives
    it. Each call is logged as (stage, keys).
    """
    log = [] if log is None else log

    def search(keys, bench, engine, stage="immunity"):
        log.append((stage, list(keys)))
        found = {}
        for side, width, load in keys:
            value = immunity(side, width, load)
            found[side, width, load] = noise.Immunity(bench.vdd, True) if value >= bench.vdd else noise.Immunity(value, False)
        return found

    def simulate(work, bench, engine, stage):
        log.append((stage, [(side, key) for side, keys in work for key in keys]))
        return {(side, key): bump(side, *key) for side, keys in work for key in keys}

    monkeypatch.setattr(noise, "search", search)
    monkeypatch.setattr(noise, "simulate", simulate)
    return log


def built_nothing(tmp_path, *kept):
    """Nothing but the given files in the build folder: no netlist and no deck was written."""
    return sorted(path.name for path in tmp_path.iterdir()) == sorted(kept)


# ------------------------------------------------------------------------------
# Multilinear truths
# ------------------------------------------------------------------------------

def immunity_truth(region, width, load):
    """Bilinear in width (ns) and load (pF), in V."""
    return 0.9 + 0.05 * REGION_AT[region] - 0.3 * width + 8.0 * load - 20.0 * width * load


def height_truth(region, width, height, load):
    """Trilinear in width, input height (V) and load, in V."""
    return (0.02 + 0.01 * REGION_AT[region] + 0.1 * width + 0.05 * height + 2.0 * load + 0.3 * width * height
            + 5.0 * width * height * load)


def width_truth(region, width, height, load):
    """Trilinear in width, input height and load, in ns."""
    return 0.05 + 0.02 * REGION_AT[region] + 0.4 * width + 0.1 * height - 3.0 * load + 0.5 * width * height * load


def multilinear_result(cell=NAND2):
    """The noise result of test_liberty_noise with every table taken from the truths above."""
    found = noise_result(cell=cell)
    pin = found["pins"]["A"]
    for region in noise.REGIONS:
        pin["immunity"][region.name]["values"] = [[immunity_truth(region, width, load) for load in LOADS]
                                                  for width in WIDTHS]
        pin["immunity"][region.name]["bound"] = [[False] * len(LOADS) for _ in WIDTHS]
        table = pin["propagated"][region.name]
        for quantity, truth in (("height", height_truth), ("width", width_truth)):
            table[quantity] = [[[truth(region, width, height, load) for load in LOADS] for height in table["heights"]]
                               for width in WIDTHS]
    return found


def bend(axes, cell, amplitude):
    """A pyramid over one grid cell: amplitude at its centre, zero on its edges and outside it."""
    def value(point):
        found = amplitude
        for axis, at, x in zip(axes, cell, point):
            share = (x - axis[at]) / (axis[at + 1] - axis[at])
            found *= max(0.0, 1.0 - abs(2.0 * share - 1.0))
        return found
    return value


def truths(bent=None):
    """(immunity, bump) of the multilinear truths, with one group's truth bent by {group: function}."""
    bent = bent or {}

    def extra(group, point):
        return bent[group](point) if group in bent else 0.0

    def immunity(side, width, load):
        return immunity_truth(side.region, width, load) + extra(side.region.immunity, (width, load))

    def bump(side, width, height, load):
        point, region = (width, height, load), side.region
        return noise.Bump(False, height_truth(region, *point) + extra(region.propagated("height"), point),
                          width_truth(region, *point) + extra(region.propagated("width"), point), 10, True)

    return immunity, bump


# ------------------------------------------------------------------------------
# Playback of tables that hold the truth
# ------------------------------------------------------------------------------

def test_multilinear_tables_pass_against_the_same_truth(tmp_path, monkeypatch):
    path = written(tmp_path, [multilinear_result()])
    log = install(monkeypatch, *truths())
    corner, verdicts = playback.play(path, False, Fake(tmp_path))
    assert corner.name == CORNER
    assert sorted(verdict.table.group for verdict in verdicts) == \
        sorted([*playback.IMMUNITY_GROUPS, *playback.PROPAGATED_GROUPS])
    for verdict in verdicts:
        assert (verdict.table.cell, verdict.table.pin) == (NAND2, "A")
        assert verdict.passed and not verdict.problem
        # Only the seven digits of the Liberty file stand between table and truth
        assert verdict.ratio < 1e-3

        # Three points in each of the 2 immunity and 2 by 2 propagated cells
        assert verdict.points == (6 if verdict.table.quantity == "immunity" else 12)
    assert [stage for stage, _ in log] == ["playback immunity", "playback propagated"]
    assert built_nothing(tmp_path, "out.lib")


# The bent group, its cell, the cell's centre by hand and the bend's height
BENT = [
    ("noise_immunity_high", (1, 0), (0.6, 0.00525), 0.2),
    ("propagated_noise_height_low", (1, 1, 0), (0.6, 0.475, 0.00525), 0.1),
    ("propagated_noise_width_above_high", (1, 1, 0), (0.6, 0.475, 0.00525), 0.1),
]


@pytest.mark.parametrize("group, cell, centre, amplitude", BENT, ids=[entry[0] for entry in BENT])
def test_truth_bent_in_one_cell_misses_that_table_alone_at_the_centre(tmp_path, monkeypatch, group, cell, centre,
                                                                      amplitude):
    path = written(tmp_path, [multilinear_result()])
    _, tables = playback.read(path)
    table = next(table for table in tables if table.group == group)

    # Every corner of the bent cell holds its own value
    corners = [table.values[tuple(at + step for at, step in zip(cell, steps))]
               for steps in itertools.product((0, 1), repeat=len(cell))]
    assert len(set(corners)) == 2 ** len(cell)

    install(monkeypatch, *truths({group: bend(table.axes, cell, amplitude)}))
    corner, verdicts = playback.play(path, False, Fake(tmp_path))
    found = {verdict.table.group: verdict for verdict in verdicts}
    assert len(found) == len(verdicts) == 12
    assert all(verdict.passed for name, verdict in found.items() if name != group)

    # The table lies under the truth by the whole bend at the centre, the
    # worst of its points; a third along the diagonal the bend is 4/9 of it
    missed = found[group]
    assert not missed.passed and not missed.problem and missed.ratio > 1.0
    assert missed.point == pytest.approx(centre, rel=1e-12)
    assert missed.error == pytest.approx(-amplitude, abs=1e-5)
    assert missed.interpolated == pytest.approx(missed.simulated - amplitude, abs=1e-5)
    line = playback.line_of(corner, missed)
    assert line.startswith(f"miss  {NAND2}/{CORNER} A {group}: ")
    assert line.endswith("at (" + ", ".join(f"{value:g}" for value in centre) + ")")
    assert built_nothing(tmp_path, "out.lib")


# ------------------------------------------------------------------------------
# An output that fails inside a propagated table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("failing", [(0.11, 0.28, 0.00525), (0.7333333, 0.5, 0.006833333)],
                         ids=["centre-of-the-first-cell", "two-thirds-of-the-last-cell"])
def test_output_that_fails_inside_a_propagated_table_is_a_problem(tmp_path, monkeypatch, failing):
    path = written(tmp_path, [multilinear_result()])
    immunity, bump = truths()

    def failing_bump(side, width, height, load):
        if side.region.name == "low" and (width, height, load) == failing:
            return noise.Bump(True, math.nan, math.nan, 0, True)
        return bump(side, width, height, load)

    install(monkeypatch, immunity, failing_bump)
    corner, verdicts = playback.play(path, False, Fake(tmp_path))
    found = {verdict.table.group: verdict for verdict in verdicts}
    assert len(found) == len(verdicts) == 12

    # The height and the width table of the region share their points
    for group in ("propagated_noise_height_low", "propagated_noise_width_low"):
        verdict = found[group]
        assert verdict.problem == f"the output fails at {failing}, inside the table"
        assert not verdict.passed and verdict.ratio == math.inf
        assert verdict.point == failing and verdict.points == 0
        assert playback.line_of(corner, verdict) == \
            f"miss  {NAND2}/{CORNER} A {group}: the output fails at {failing}, inside the table"
    assert all(verdict.passed for name, verdict in found.items() if not name.endswith("_noise_height_low")
               and not name.endswith("_noise_width_low"))


# ------------------------------------------------------------------------------
# Side states of the playback
# ------------------------------------------------------------------------------

def b_level(side):
    return dict(side.side.levels)["B"]


@pytest.mark.parametrize("larger", [0, 1], ids=["larger-bump-first", "larger-bump-second"])
@pytest.mark.parametrize("lower", [0, 1], ids=["lower-immunity-first", "lower-immunity-second"])
def test_play_takes_the_least_immunity_and_the_largest_bump_over_side_states(tmp_path, monkeypatch, lower, larger):
    # xnor2_1 pin A follows its input at B = 0 and at B = 1
    for region in noise.REGIONS:
        assert [b_level(side) for side in noise.sets_of(cells.cell(XNOR2), "A", (region,))] == [0, 1]

    # The least immunity lies 0.2 V under the other and the largest bump
    # 50 mV over the other, each on the side state B = lower or B = larger;
    # side state B = 1 has bumps 0.3 ns wider. Each difference is over three
    # times its bound, so the other side state would miss

    def immunity(side, width, load):
        return immunity_truth(side.region, width, load) + (0.0 if b_level(side) == lower else 0.2)

    def bump(side, width, height, load):
        point = (width, height, load)
        return noise.Bump(False, height_truth(side.region, *point) + (0.05 if b_level(side) == larger else 0.0),
                          width_truth(side.region, *point) + 0.3 * b_level(side), 10, True)

    # The tables hold the least immunity, the largest bump and that bump's width
    found = multilinear_result(XNOR2)
    pin = found["pins"]["A"]
    for region in noise.REGIONS:
        table = pin["propagated"][region.name]
        table["height"] = (np.array(table["height"]) + 0.05).tolist()
        table["width"] = (np.array(table["width"]) + 0.3 * larger).tolist()
    header = kit.header(kit.nearest_shipped(kit.corner(CORNER)).name)
    path = liberty.write(tmp_path / "out.lib", kit.corner(CORNER), header, [result(cell=XNOR2)], "test run", [found])

    # Every point judged, by table
    judged, judge = {}, playback.judge

    def recording(table, points):
        judged[table.group] = list(points)
        return judge(table, points)

    monkeypatch.setattr(playback, "judge", recording)
    install(monkeypatch, immunity, bump)
    _, verdicts = playback.play(path, False, Fake(tmp_path))
    assert len(verdicts) == 12
    assert all(verdict.passed and verdict.ratio < 1e-3 for verdict in verdicts)
    assert len(judged) == 12
    for region in noise.REGIONS:
        for point, simulated, _ in judged[region.immunity]:
            assert simulated == pytest.approx(immunity_truth(region, *point), abs=1e-12)
        for point, simulated, _ in judged[region.propagated("height")]:
            assert simulated == pytest.approx(height_truth(region, *point) + 0.05, abs=1e-12)
        for point, simulated, _ in judged[region.propagated("width")]:
            assert simulated == pytest.approx(width_truth(region, *point) + 0.3 * larger, abs=1e-12)


# ------------------------------------------------------------------------------
# Refinement of noise grids
# ------------------------------------------------------------------------------

@functools.cache
def side_rank(side):
    """0, 1 or 2: the place of a set's side state among those of o21ai_2 pin B1."""
    return noise.side_states(cells.cell(O21AI), "B1").index(side.side)


def linear_bump(side, width, height, load):
    """A bump linear in width, input height and load, a little larger on each later side state."""
    return noise.Bump(False, 0.01 + 0.01 * side_rank(side) + 0.05 * width + 0.1 * height + 0.2 * load,
                      0.05 + 0.3 * width + 0.2 * height + 0.5 * load, 10, True)


def shipped_loads():
    return [rounded(value) for value in kit.index_values(O21AI, kit.nearest_shipped(kit.corner(CORNER)).name)[1]]


def refined(tmp_path, monkeypatch, immunity, bump=linear_bump):
    log = install(monkeypatch, immunity, bump)
    engine = Fake(tmp_path)
    found = refine.refine_noise(kit.corner(CORNER), cells.cell(O21AI), "B1", engine)
    assert built_nothing(tmp_path)
    return found, engine, log


def searched_once(log):
    """Whether no immunity key and no bump was asked for twice over the iterations."""
    keys = [key for _, keys in log for key in keys]
    return len(keys) == len(set(keys))


def test_linear_truth_converges_first_time_on_the_starting_axes(tmp_path, monkeypatch):
    def immunity(side, width, load):
        return 0.8 + 0.05 * REGION_AT[side.region] + 0.02 * side_rank(side) - 0.4 * width + 0.5 * load

    found, engine, log = refined(tmp_path, monkeypatch, immunity)
    assert (found.cell, found.corner, found.pin) == (O21AI, CORNER, "B1")
    assert found.widths == list(noise.WIDTHS)
    assert found.loads == shipped_loads() and found.loads[0] == 0.0005 and len(found.loads) == 7
    assert found.heights == {region.name: SHARES for region in noise.REGIONS}
    assert (found.iterations, found.converged) == (1, True)
    assert found.worst < 1e-3 and found.widths_worst < 1e-3

    # One immunity search of every side state at the grid and its midpoints
    assert [stage.split()[:3] for stage, _ in log] == [["refine", "1", "immunity"], ["refine", "1", "propagated"]]
    width_axis = sorted({*noise.WIDTHS, *refine.middles(list(noise.WIDTHS))})
    load_axis = sorted({*found.loads, *refine.middles(found.loads)})
    assert sorted(log[0][1], key=repr) == sorted(itertools.product(noise.sets_of(cells.cell(O21AI), "B1"), width_axis,
                                                                   load_axis), key=repr)
    assert searched_once(log)
    assert "refine 1 o21ai_2 B1 immunity: worst 0.00 of the bound, splits widths [], loads []" in engine.echoed

    # Bumps at the heights of each region's axis, from a tenth of vdd to 95 %
    # of the lowest immunity over side states, widths and loads: 0.8 - 0.4 +
    # 0.5 * 0.0005 V and 0.05 V more a region
    for region in noise.REGIONS:
        end = 0.95 * (0.40025 + 0.05 * REGION_AT[region])
        heights = {key[1] for side, key in log[1][1] if side.region == region}
        assert heights == {rounded(0.16 + share * (end - 0.16)) for share in [*SHARES, *refine.share_middles(SHARES)]}


def test_immunity_with_a_knee_adds_widths_in_the_knee_interval_alone(tmp_path, monkeypatch):
    # The second side state is the least everywhere: flat beyond 0.3125 ns
    # and rising 2 V/ns below it, up to 1.3 V. The other two are flat at
    # 1.45 V or more, so that only the least side state shows the knee.
    # On [0.2, 0.35] the midpoint 0.275 lies 37.5 mV under the mean of its
    # ends, against 5 % of 0.6751 V at the first load of region low, 1.11 of
    # the bound; on [0.275, 0.35] the midpoint 0.3125 lies 37.5 mV under it
    # again, against 5 % of 0.6001 V, 1.25 of the bound. Every other
    # interval is straight
    def immunity(side, width, load):
        if side_rank(side) != 1:
            return 1.45 + 0.02 * REGION_AT[side.region] + 0.1 * load
        return 0.6 + 0.02 * REGION_AT[side.region] + 2.0 * max(0.0, 0.3125 - width) + 0.2 * load

    found, engine, log = refined(tmp_path, monkeypatch, immunity)
    assert (found.iterations, found.converged) == (3, True)
    added = sorted(set(found.widths) - set(noise.WIDTHS))
    assert added == [0.275, 0.3125]
    assert found.widths == sorted([*noise.WIDTHS, *added])

    # Each added width is the midpoint of an interval that missed, the first
    # of [0.2, 0.35] and the second of its upper half
    assert added[0] == (0.2 + 0.35) / 2 and added[1] == (0.275 + 0.35) / 2
    splits = [line.split(" immunity: ")[1] for line in engine.echoed if " immunity: " in line]
    assert splits == ["worst 1.11 of the bound, splits widths [4], loads []",
                      "worst 1.25 of the bound, splits widths [5], loads []",
                      "worst 0.00 of the bound, splits widths [], loads []"]

    # Loads and shares stay, and nothing was simulated twice
    assert found.loads == shipped_loads()
    assert found.heights == {region.name: SHARES for region in noise.REGIONS}
    assert found.worst < 1e-3
    assert searched_once(log)


@pytest.mark.parametrize("region_name", ["low", "above_high"])
def test_output_that_fails_below_the_immunity_raises_and_returns_nothing(tmp_path, monkeypatch, region_name):
    def immunity(side, width, load):
        return 0.8 - 0.4 * width + 0.5 * load

    def failing_bump(side, width, height, load):
        if side.region.name == region_name and side_rank(side) == 1 and width >= 0.6:
            return noise.Bump(True, math.nan, math.nan, 0, True)
        return linear_bump(side, width, height, load)

    found = "not set"
    with pytest.raises(NoiseError, match=f"o21ai_2 B1 {region_name} fails at .* below its immunity"):
        found, _, _ = refined(tmp_path, monkeypatch, immunity, failing_bump)
    assert found == "not set"

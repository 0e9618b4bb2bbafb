# ==============================================================================
# test_play_and_refine.py
# Noise playback and refinement end to end, without ngspice
# ==============================================================================

import functools
import itertools
import math

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.checks import playback
from robustmargin.liberty import reader, writer
from robustmargin.methods import noise, refine
from robustmargin.methods.noise import NoiseError
from robustmargin.methods.search import Immunity
from robustmargin.methods.timing import rounded

from test_liberty import conditional_result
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
            found[side, width, load] = Immunity(bench.vdd, True) if value >= bench.vdd else Immunity(value, False)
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
    """The noise result of test_liberty_noise with every side state's tables taken from the truths above."""
    found = noise_result(cell=cell)
    for state in found["pins"]["A"]["states"]:
        for region in noise.REGIONS:
            state["immunity"][region.name]["values"] = [[immunity_truth(region, width, load) for load in LOADS]
                                                        for width in WIDTHS]
            state["immunity"][region.name]["bound"] = [[False] * len(LOADS) for _ in WIDTHS]
            table = state["propagated"][region.name]
            for quantity, truth in (("height", height_truth), ("width", width_truth)):
                table[quantity] = [[[truth(region, width, height, load) for load in LOADS]
                                    for height in table["heights"]] for width in WIDTHS]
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
        sorted([*reader.IMMUNITY_GROUPS, *reader.PROPAGATED_GROUPS])
    for verdict in verdicts:
        assert (verdict.table.cell, verdict.table.pin, verdict.table.key) == (NAND2, "A", "A")
        assert verdict.passed and not verdict.problem
        # Only the seven digits of the Liberty file stand between table and truth
        assert verdict.ratio < 1e-3

        # The two thirds of each of the 2 immunity and 2 by 2 propagated cells
        assert verdict.points == (4 if verdict.table.quantity == "immunity" else 8)
    assert [stage for stage, _ in log] == ["playback immunity", "playback propagated"]
    assert built_nothing(tmp_path, "out.lib")


# The bent group, its cell, the cell's thirds by hand and the bend's height
BENT = [
    ("noise_immunity_high", (1, 0), [(0.4666667, 0.003666667), (0.7333333, 0.006833333)], 0.2),
    ("propagated_noise_height_low", (1, 1, 0), [(0.4666667, 0.45, 0.003666667), (0.7333333, 0.5, 0.006833333)], 0.2),
    ("propagated_noise_width_above_high", (1, 1, 0), [(0.4666667, 0.45, 0.003666667), (0.7333333, 0.5, 0.006833333)],
     0.3),
]


@pytest.mark.parametrize("group, cell, thirds, amplitude", BENT, ids=[entry[0] for entry in BENT])
def test_truth_bent_in_one_cell_misses_that_table_alone_at_a_third(tmp_path, monkeypatch, group, cell, thirds,
                                                                   amplitude):
    path = written(tmp_path, [multilinear_result()])
    _, tables = reader.read(path)
    table = next(table for table in tables if table.group == group)
    assert playback.points_of(table.axes, cell) == [pytest.approx(point, rel=1e-12) for point in thirds]

    # Every corner of the bent cell holds its own value
    corners = [table.values[tuple(at + step for at, step in zip(cell, steps))]
               for steps in itertools.product((0, 1), repeat=len(cell))]
    assert len(set(corners)) == 2 ** len(cell)

    install(monkeypatch, *truths({group: bend(table.axes, cell, amplitude)}))
    corner, verdicts = playback.play(path, False, Fake(tmp_path))
    found = {verdict.table.group: verdict for verdict in verdicts}
    assert len(found) == len(verdicts) == 12
    assert all(verdict.passed for name, verdict in found.items() if name != group)

    # A third along the diagonal the bend is 2/3 of its height on each axis,
    # 4/9 of it on two axes and 8/27 on three, and the table lies under the
    # truth by that much at both thirds
    missed = found[group]
    share = (2 / 3) ** len(cell)
    assert not missed.passed and not missed.problem and missed.ratio > 1.0
    assert any(missed.point == pytest.approx(point, rel=1e-12) for point in thirds)
    assert missed.error == pytest.approx(-share * amplitude, abs=1e-5)
    assert missed.interpolated == pytest.approx(missed.simulated - share * amplitude, abs=1e-5)
    line = playback.line_of(corner, missed)
    assert line.startswith(f"miss  {NAND2}/{CORNER} A {group}: ")
    assert line.split(" at (")[1].split(")")[0] == ", ".join(f"{value:g}" for value in missed.point)
    assert built_nothing(tmp_path, "out.lib")


def centre_bend(axes, cell, amplitude):
    """A pyramid over the middle quarter of one grid cell: amplitude at its centre, zero at its thirds and outside."""
    def value(point):
        found = amplitude
        for axis, at, x in zip(axes, cell, point):
            share = (x - axis[at]) / (axis[at + 1] - axis[at])
            found *= max(0.0, 1.0 - 4.0 * abs(2.0 * share - 1.0))
        return found
    return value


@pytest.mark.parametrize("group, cell", [(entry[0], entry[1]) for entry in BENT], ids=[entry[0] for entry in BENT])
def test_truth_bent_at_a_cell_centre_alone_passes(tmp_path, monkeypatch, group, cell):
    # The refinement simulates every centre, so a centre is no gating point
    path = written(tmp_path, [multilinear_result()])
    _, tables = reader.read(path)
    table = next(table for table in tables if table.group == group)
    bent = centre_bend(table.axes, cell, 1.0)
    centre = playback.along(table.axes, cell, 0.5)
    assert bent(centre) == pytest.approx(1.0, rel=1e-6)
    assert all(bent(point) == 0.0 for point in playback.points_of(table.axes, cell))
    install(monkeypatch, *truths({group: bent}))
    _, verdicts = playback.play(path, False, Fake(tmp_path))
    assert len(verdicts) == 12 and all(verdict.passed for verdict in verdicts)


# ------------------------------------------------------------------------------
# An output that fails inside a propagated table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("failing", [(0.08, 0.24, 0.003666667), (0.7333333, 0.5, 0.006833333)],
                         ids=["a-third-of-the-first-cell", "two-thirds-of-the-last-cell"])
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


def side_state_truths(higher, larger):
    """(immunity, bump) of xnor2_1 pin A, each side state on its own truth.

    The state B = higher is 0.2 V more immune and the state B = larger has
    bumps 50 mV higher than the other; the state B = 1 has bumps 0.3 ns
    wider. Each difference is over three times its bound.
    """
    def immunity(side, width, load):
        return immunity_truth(side.region, width, load) + (0.2 if b_level(side) == higher else 0.0)

    def bump(side, width, height, load):
        point = (width, height, load)
        return noise.Bump(False, height_truth(side.region, *point) + (0.05 if b_level(side) == larger else 0.0),
                          width_truth(side.region, *point) + 0.3 * b_level(side), 10, True)

    return immunity, bump


def side_state_library(tmp_path, higher, larger, swapped=False):
    """xnor2_1 with pin A's tables of each side state from its own truth, or from the other's when swapped."""
    found = multilinear_result(XNOR2)
    states = found["pins"]["A"]["states"]
    assert [(state["side_state"], state["when"]) for state in states] == [("B=0", "!B"), ("B=1", "B")]
    for level, state in enumerate(states):
        for region in noise.REGIONS:
            immunity = state["immunity"][region.name]
            immunity["values"] = (np.array(immunity["values"]) + (0.2 if level == higher else 0.0)).tolist()
            table = state["propagated"][region.name]
            table["height"] = (np.array(table["height"]) + (0.05 if level == larger else 0.0)).tolist()
            table["width"] = (np.array(table["width"]) + 0.3 * level).tolist()
    if swapped:
        first, second = states
        for key in ("immunity", "propagated"):
            first[key], second[key] = second[key], first[key]
    header = kit.header(kit.nearest_shipped(kit.corner(CORNER)).name)
    return writer.write(tmp_path / "out.lib", kit.corner(CORNER), header, [conditional_result()], "test run", [found])


@pytest.mark.parametrize("larger", [0, 1], ids=["larger-bump-at-B0", "larger-bump-at-B1"])
@pytest.mark.parametrize("higher", [0, 1], ids=["higher-immunity-at-B0", "higher-immunity-at-B1"])
def test_play_holds_each_side_state_against_its_own_run(tmp_path, monkeypatch, higher, larger):
    # xnor2_1 pin A follows its input at B = 0 and at B = 1
    for region in noise.REGIONS:
        assert [b_level(side) for side in noise.sets_of(cells.cell(XNOR2), "A", (region,))] == [0, 1]
    path = side_state_library(tmp_path, higher, larger)

    # Every point judged, by table
    judged, judge = {}, playback.judge

    def recording(table, points):
        judged[table.key, table.group] = list(points)
        return judge(table, points)

    monkeypatch.setattr(playback, "judge", recording)
    install(monkeypatch, *side_state_truths(higher, larger))
    _, verdicts = playback.play(path, False, Fake(tmp_path))
    assert len(verdicts) == 24 and len(judged) == 24
    assert all(verdict.passed and verdict.ratio < 1e-3 for verdict in verdicts)
    for level, key in enumerate(("A[!B]", "A[B]")):
        for region in noise.REGIONS:
            for point, simulated, _ in judged[key, region.immunity]:
                assert simulated == pytest.approx(immunity_truth(region, *point) + 0.2 * (level == higher), abs=1e-12)
            # A propagated point carries its own state's simulated and tabulated
            # peak, and the least peak at the corners of its cell
            for quantity in ("height", "width"):
                for point, simulated, _, peaks in judged[key, region.propagated(quantity)]:
                    peak = height_truth(region, *point) + 0.05 * (level == larger)
                    truth = peak if quantity == "height" else width_truth(region, *point) + 0.3 * level
                    assert simulated == pytest.approx(truth, abs=1e-12)
                    assert peaks[0] == pytest.approx(peak, abs=1e-12) and peaks[1] == pytest.approx(peak, abs=1e-5)
                    assert peaks[2] < peaks[1]


@pytest.mark.parametrize("higher, larger", [(0, 1), (1, 0)])
def test_tables_of_the_other_side_state_miss(tmp_path, monkeypatch, higher, larger):
    # Each group holds the other state's tables, and every one misses
    path = side_state_library(tmp_path, higher, larger, swapped=True)
    install(monkeypatch, *side_state_truths(higher, larger))
    _, verdicts = playback.play(path, False, Fake(tmp_path))
    assert len(verdicts) == 24
    assert not any(verdict.passed for verdict in verdicts)
    for verdict in verdicts:
        level = 1 if verdict.table.when == "B" else 0
        offset = {"immunity": 0.2 * (1 - 2 * (level == higher)), "height": 0.05 * (1 - 2 * (level == larger)),
                  "width": 0.3 * (1 - 2 * level)}[verdict.table.quantity]
        assert verdict.error == pytest.approx(offset, abs=1e-5)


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


def linear_immunity(side, width, load):
    """Immunity linear in width and load, 0.05 V higher a region and 0.02 V higher each later side state."""
    return 0.8 + 0.05 * REGION_AT[side.region] + 0.02 * side_rank(side) - 0.4 * width + 0.5 * load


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
    found, engine, log = refined(tmp_path, monkeypatch, linear_immunity)
    assert (found.cell, found.corner, found.pin) == (O21AI, CORNER, "B1")
    assert found.widths == list(noise.WIDTHS)
    assert found.loads == shipped_loads() and found.loads[0] == 0.0005 and len(found.loads) == 7
    assert found.heights == {region.name: SHARES for region in noise.REGIONS}
    assert (found.iterations, found.converged) == (1, True)
    assert found.worst < 1e-3 and found.held == ""

    # One immunity search of every side state at the grid and its midpoints
    assert [stage.split()[:3] for stage, _ in log] == [["refine", "1", "immunity"], ["refine", "1", "propagated"]]
    width_axis = sorted({*noise.WIDTHS, *refine.middles(list(noise.WIDTHS))})
    load_axis = sorted({*found.loads, *refine.middles(found.loads)})
    assert sorted(log[0][1], key=repr) == sorted(itertools.product(noise.sets_of(cells.cell(O21AI), "B1"), width_axis,
                                                                   load_axis), key=repr)
    assert searched_once(log)
    assert [line.split(", splits")[1] for line in engine.echoed if line.startswith("refine 1 o21ai_2 B1: ")] == [" "]

    # Bumps at the heights of each side state's and region's own axis, from
    # a tenth of vdd to 95 % of its lowest immunity over widths and loads:
    # 0.8 - 0.4 + 0.5 * 0.0005 V, 0.05 V more a region and 0.02 V more a state
    for side in noise.sets_of(cells.cell(O21AI), "B1"):
        lowest = linear_immunity(side, 1.0, 0.0005)
        assert lowest == pytest.approx(0.40025 + 0.05 * REGION_AT[side.region] + 0.02 * side_rank(side), abs=1e-12)
        start, end = noise.AXIS_START * 1.6, noise.AXIS_END * lowest
        heights = {key[1] for chosen, key in log[1][1] if chosen == side}
        assert heights == {rounded(start + share * (end - start)) for share in [*SHARES, *refine.share_middles(SHARES)]}
    assert any(line.startswith("refine 1 o21ai_2 B1: worst 0.00 of the bound in ") for line in engine.echoed)


def test_immunity_with_a_knee_adds_widths_in_the_knee_interval_alone(tmp_path, monkeypatch):
    # The second side state alone has a knee: flat beyond 0.3125 ns and
    # rising 2 V/ns below it, up to 1.3 V. The other two are flat at 1.45 V
    # or more, so that only the second state's own tables show the knee.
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
    name = f"noise_immunity_low {noise.side_states(cells.cell(O21AI), 'B1')[1].text}"
    splits = [line.split(" B1: ")[1] for line in engine.echoed if line.startswith("refine ") and " B1: worst " in line]
    assert splits[:2] == [f"worst 1.11 of the bound in {name}, splits widths [4]",
                          f"worst 1.25 of the bound in {name}, splits widths [5]"]
    assert splits[2].startswith("worst 0.00 of the bound in ") and splits[2].endswith(", splits ")

    # Loads and shares stay, and nothing was simulated twice
    assert found.loads == shipped_loads()
    assert found.heights == {region.name: SHARES for region in noise.REGIONS}
    assert found.worst < 1e-3
    assert searched_once(log)


@pytest.mark.parametrize("kinked", [0, 2], ids=["first-state", "last-state"])
def test_width_table_of_one_side_state_grows_the_widths(tmp_path, monkeypatch, kinked):
    # One state's bumps in region low are 0.5 ns wide beyond 0.3125 ns and
    # 2 ns/ns wider below it. On [0.2, 0.35] the midpoint 0.275 lies 37.5 ps
    # under the mean of its ends, against 5 % of 575 ps, 1.30 of the bound;
    # on [0.275, 0.35] the midpoint 0.3125 lies 37.5 ps under it again,
    # against 5 % of 500 ps, 1.50 of the bound. Every other table is linear
    def bump(side, width, height, load):
        found = linear_bump(side, width, height, load)
        if side.region.name == "low" and side_rank(side) == kinked:
            return noise.Bump(False, found.height, 0.5 + 2.0 * max(0.0, 0.3125 - width), 10, True)
        return found

    found, engine, log = refined(tmp_path, monkeypatch, linear_immunity, bump)
    assert (found.iterations, found.converged, found.held) == (3, True, "")
    assert sorted(set(found.widths) - set(noise.WIDTHS)) == [0.275, 0.3125]
    assert found.loads == shipped_loads()
    assert found.heights == {region.name: SHARES for region in noise.REGIONS}
    assert searched_once(log)

    # The kinked state's own width table splits each interval
    name = f"propagated_noise_width_low {noise.side_states(cells.cell(O21AI), 'B1')[kinked].text}"
    splits = [line for line in engine.echoed if line.startswith("refine ") and " B1: worst " in line]
    assert splits[:2] == [f"refine 1 o21ai_2 B1: worst 1.30 of the bound in {name}, splits widths [4]",
                          f"refine 2 o21ai_2 B1: worst 1.50 of the bound in {name}, splits widths [5]"]
    assert splits[2].startswith("refine 3 o21ai_2 B1: worst 0.00 of the bound in ")


@pytest.mark.parametrize("peak, splits", [(0.99, False), (1.01, True)], ids=["at the onset", "past the onset"])
def test_width_kink_grows_an_axis_only_past_the_onset(tmp_path, monkeypatch, peak, splits):
    # The kinked width table of the last test, with every bump of its state
    # just below or just above the onset of twice the floor. Below it no grid
    # resolves the width, so the kink is not judged and no axis grows
    def bump(side, width, height, load):
        found = linear_bump(side, width, height, load)
        if side.region.name == "low" and side_rank(side) == 0:
            return noise.Bump(False, peak * noise.ONSET * noise.FLOOR, 0.5 + 2.0 * max(0.0, 0.3125 - width), 10, True)
        return found

    found, _, _ = refined(tmp_path, monkeypatch, linear_immunity, bump)
    assert (sorted(set(found.widths) - set(noise.WIDTHS)) == [0.275, 0.3125]) == splits
    assert found.converged


@pytest.mark.parametrize("quantity, kinked", [("immunity", 0), ("width", 2)])
def test_refinement_stopped_at_the_axis_limit_names_the_table_that_held_it(tmp_path, monkeypatch, quantity, kinked):
    # Kinks at 0.3125 ns and 0.8 ns in one table of one state ask for two
    # width splits at once, past an axis limit of 9 points. The split at 0.8
    # ns, 200 mV or ps from the line against 37.5 at 0.275 ns, is taken, and
    # the next iteration has no room for the other
    def kinks(width):
        return 2.0 * max(0.0, 0.3125 - width) + 2.0 * max(0.0, width - 0.8)

    def immunity(side, width, load):
        bent = quantity == "immunity" and side.region.name == "low" and side_rank(side) == kinked
        return linear_immunity(side, width, load) + (kinks(width) if bent else 0.0)

    def bump(side, width, height, load):
        found = linear_bump(side, width, height, load)
        if quantity == "width" and side.region.name == "low" and side_rank(side) == kinked:
            return noise.Bump(False, found.height, 0.5 + kinks(width), 10, True)
        return found

    monkeypatch.setattr(refine, "MOST_INDEX", 9)
    found, _, _ = refined(tmp_path, monkeypatch, immunity, bump)
    side = noise.side_states(cells.cell(O21AI), "B1")[kinked].text
    group = "noise_immunity_low" if quantity == "immunity" else "propagated_noise_width_low"
    assert (found.iterations, found.converged, found.held) == (2, False, f"{group} {side}")
    assert found.widths == sorted([*noise.WIDTHS, 0.8]) and found.worst > refine.HALF_BOUND


@pytest.mark.parametrize("steep, taken", [((1.0, 2.0), 0.8), ((20.0, 0.2), 0.275)], ids=["upper", "lower"])
def test_capped_axis_takes_the_worse_split_in_both_orders(tmp_path, monkeypatch, steep, taken):
    # The same two kinks with the steeper one at either end: only one of the
    # two width splits fits within an axis limit of 9 points, and it is the
    # one whose midpoint lies further from the line
    lower, upper = steep

    def immunity(side, width, load):
        bent = side.region.name == "low" and side_rank(side) == 0
        kinks = lower * max(0.0, 0.3125 - width) + upper * max(0.0, width - 0.8)
        return linear_immunity(side, width, load) + (kinks if bent else 0.0)

    monkeypatch.setattr(refine, "MOST_INDEX", 9)
    found, _, _ = refined(tmp_path, monkeypatch, immunity)
    assert found.widths == sorted([*noise.WIDTHS, taken])
    assert found.held.startswith("noise_immunity_low ") and not found.converged


def test_resume_starts_from_the_committed_lists(tmp_path, monkeypatch):
    committed = noise.Grid((0.02, 0.2, 1.0), (0.0005, 0.01, 0.1),
                           {region.name: (0.0, 0.5, 1.0) for region in noise.REGIONS})
    monkeypatch.setattr(noise, "grids", lambda path=None: {(O21AI, CORNER, "B1"): committed})
    log = install(monkeypatch, linear_immunity, linear_bump)
    found = refine.refine_noise(kit.corner(CORNER), cells.cell(O21AI), "B1", Fake(tmp_path), resume=True)
    assert (found.widths, found.loads) == ([0.02, 0.2, 1.0], [0.0005, 0.01, 0.1])
    assert found.heights == {region.name: [0.0, 0.5, 1.0] for region in noise.REGIONS}
    assert (found.iterations, found.converged) == (1, True)
    assert {width for _, width, _ in log[0][1]} == {0.02, 0.11, 0.2, 0.6, 1.0}

    # Without resume the committed lists are not read
    found = refine.refine_noise(kit.corner(CORNER), cells.cell(O21AI), "B1", Fake(tmp_path))
    assert found.widths == list(noise.WIDTHS)


@pytest.mark.parametrize("region_name", ["low", "above_high"])
def test_output_that_fails_below_the_immunity_raises_and_returns_nothing(tmp_path, monkeypatch, region_name):
    def immunity(side, width, load):
        return 0.8 - 0.4 * width + 0.5 * load

    def failing_bump(side, width, height, load):
        if side.region.name == region_name and side_rank(side) == 1 and width >= 0.6:
            return noise.Bump(True, math.nan, math.nan, 0, True)
        return linear_bump(side, width, height, load)

    found = "not set"
    with pytest.raises(NoiseError, match=f"o21ai_2 B1 A11_A20 {region_name} fails at .* below its immunity"):
        found, _, _ = refined(tmp_path, monkeypatch, immunity, failing_bump)
    assert found == "not set"

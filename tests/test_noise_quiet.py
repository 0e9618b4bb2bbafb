# ==============================================================================
# test_noise_quiet.py
# A sub-millivolt output tail that outlasts its window
# ==============================================================================

import pytest

from robustmargin import cells, kit
from robustmargin.methods import noise
from robustmargin.spice import rawfile, runner

CORNER = "ss_125C_1v60"
HEADER = "ss_100C_1v60"

# A point of o21ai_2 A1 under A2=0 B1=1 where the falling glitch couples the
# low output below ground and an inner node then leaks it back above ground
WIDTH  = 0.04
HEIGHT = 0.991563
LOAD   = 0.0670214


class Counting(runner.Runner):
    """The runner, counting its batches."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.calls = 0

    def run(self, batches, stage, keep_going=False):
        self.calls += 1
        return super().run(batches, stage, keep_going)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    build = tmp_path_factory.mktemp("quiet") / "build"
    corner = kit.corner(CORNER)
    bench = noise.Bench(corner, kit.header(HEADER), build)
    engine = Counting(build=build, jobs=1, echo=lambda text: None)
    chosen = next(side for side in noise.sets_of(cells.cell("o21ai_2"), "A1") if side.region.name == "high")
    return bench, engine, chosen


# ------------------------------------------------------------------------------
# The trace and the table entry
# ------------------------------------------------------------------------------

def test_tail_below_the_floor_not_over_at_the_end_of_the_first_window_is_no_bump(point):
    bench, engine, chosen = point
    assert chosen.side.text == "A2=0 B1=1" and chosen.output_rest == 0
    glitch = noise.Glitch(WIDTH, HEIGHT, LOAD, noise.first_tail(WIDTH, LOAD, 2))
    paths, = engine.run([bench.deck(chosen, [glitch], "robustmargin quiet tail")], "quiet tail")
    plot = rawfile.read_one(paths[0])
    time, vout = plot["time"].real, plot["v(out)"].real

    # Coupled below ground first, then a slow rise of microvolts that is
    # still above half its peak at the last sample
    assert vout.min() < -0.005
    assert 5e-6 < vout.max() < noise.FLOOR / 2
    assert vout[-1] >= vout.max() / 2

    # Decided on the peak alone: no bump, complete, at the first window
    assert noise.judge_output(time, vout, bench.vdd, 0, bench.vdd / 2) == noise.Bump(False, 0.0, 0.0, 0, True)

    # Under a floor below its peak the same trace is a bump that is not over,
    # its height the parabola's vertex at or just above the largest sample
    bump = noise.judge_output(time, vout, bench.vdd, 0, bench.vdd / 2, floor=vout.max() / 2)
    assert not bump.failed and not bump.complete
    assert vout.max() <= bump.height < 1.001 * vout.max()


def test_table_entry_of_the_tail_is_no_bump_without_a_retry(point):
    bench, engine, chosen = point
    before = engine.calls
    found = noise.simulate([(chosen, [(WIDTH, HEIGHT, LOAD)])], bench, engine, "quiet table")
    assert found[chosen, (WIDTH, HEIGHT, LOAD)] == noise.Bump(False, 0.0, 0.0, 0, True)
    assert engine.calls - before == 1

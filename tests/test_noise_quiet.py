# ==============================================================================
# test_noise_quiet.py
# A sub-millivolt output tail that never ends
# ==============================================================================

import pytest

from robustmargin import cells, kit, noise, rawfile, runner

CORNER = "ss_125C_1v60"
HEADER = "ss_100C_1v60"

# A point of o21ai_2 A1 under A2=0 B1=1 where the falling glitch couples the
# low output below ground and an inner node then leaks it back above ground
WIDTH  = 0.04
HEIGHT = 0.991563
LOAD   = 0.0670214


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    build = tmp_path_factory.mktemp("quiet") / "build"
    corner = kit.corner(CORNER)
    bench = noise.Bench(corner, kit.header(HEADER), build)
    engine = runner.Runner(build=build, jobs=1, echo=lambda text: None)
    chosen = next(side for side in noise.sets_of(cells.cell("o21ai_2"), "A1") if side.region.name == "high")
    return bench, engine, chosen


# ------------------------------------------------------------------------------
# The trace and the table entry
# ------------------------------------------------------------------------------

def test_tail_is_below_the_resolution_and_not_over_after_the_last_retry(point):
    bench, engine, chosen = point
    assert chosen.side.text == "A2=0 B1=1" and chosen.output_rest == 0
    tail = noise.first_tail(WIDTH, LOAD, 2) * 2 ** noise.RETRIES
    glitch = noise.Glitch(WIDTH, HEIGHT, LOAD, tail)
    paths, = engine.run([bench.deck(chosen, [glitch], "robustmargin quiet tail")], "quiet tail")
    plot = rawfile.read_one(paths[0])
    time, vout = plot["time"].real, plot["v(out)"].real

    # Coupled below ground first, then a slow rise of microvolts
    assert vout.min() < -0.005
    assert 5e-6 < vout.max() < noise.RESOLUTION
    bump = noise.judge_output(time, vout, bench.vdd, 0, bench.vdd / 2)
    assert not bump.failed and not bump.complete
    assert bump.height == pytest.approx(vout.max(), rel=1e-9)


def test_table_entry_of_the_tail_is_no_bump(point):
    bench, engine, chosen = point
    found = noise.simulate([(chosen, [(WIDTH, HEIGHT, LOAD)])], bench, engine, "quiet table")
    assert found[chosen, (WIDTH, HEIGHT, LOAD)] == noise.Bump(False, 0.0, 0.0, 0, True)

# ==============================================================================
# test_bench.py
# Tests of the speed bench and its one-point decks
# ==============================================================================

import os
import re

import numpy as np
import pytest

from robustmargin import cells, cli, kit
from robustmargin.checks import bench
from robustmargin.methods import timing
from robustmargin.spice import rawfile, runner
from robustmargin.checks.bench import BenchError, Figures, Side

CORNER = "ss_125C_1v60"
TITLE  = "robustmargin timing bench test 3 points"
BLOCK  = 9

RC_DECK = """rc step for the bench tests
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
save v(in) v(out)
tran 1p 5n 0 10p
write step.raw v(in) v(out)
quit
.endc
.end
"""


def bench_of(build=cells.BUILD):
    corner = kit.corner(CORNER)
    return timing.Bench(corner, kit.header(kit.nearest_shipped(corner).name), build)


def inverter():
    return timing.sets_of(cells.cell("inv_1"))[0]


def three_points():
    """Points with unequal slews, loads, windows and steps, so that a wrong block shows."""
    return [timing.Point(0.1, 0.001, (1.0e-9, 1.1e-9), (1.0e-12, 1.5e-12)),
            timing.Point(0.2, 0.002, (1.2e-9, 1.3e-9), (2.0e-12, 2.5e-12)),
            timing.Point(0.3, 0.003, (1.4e-9, 1.5e-9), (3.0e-12, 3.5e-12))]


def rc_batch(stop=5e-9):
    return runner.Batch(RC_DECK, ("step.raw",), (stop,), ("v(in)", "v(out)"), "bench test")


# ------------------------------------------------------------------------------
# Build folder of a bench
# ------------------------------------------------------------------------------

def test_default_build_gives_the_same_deck(tmp_path):
    points = three_points()
    default = bench_of().deck(inverter(), points, TITLE)
    named = bench_of(cells.BUILD).deck(inverter(), points, TITLE)
    elsewhere = bench_of(tmp_path).deck(inverter(), points, TITLE)
    assert default == named
    assert elsewhere == default
    assert runner.cache_key(default.deck) == runner.cache_key(named.deck, cells.BUILD)
    assert (tmp_path / "netlists" / "sky130_fd_sc_hd__inv_1.spice").is_file()
    assert (tmp_path / "models" / "sky130.ss.lib.spice").is_file()


# ------------------------------------------------------------------------------
# One-point decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at", [0, 1, 2])
def test_cut_holds_one_point_and_the_combined_library(tmp_path, at):
    batch = bench_of(tmp_path).deck(inverter(), three_points(), TITLE)
    combined = kit.combined_models()
    one = bench.cut(batch, at, combined)

    # The project deck, its model line changed and the other points' lines dropped
    lines = batch.deck.split("\n")
    first = next(number for number, line in enumerate(lines) if line.startswith("alter cload"))
    model = lines.index('.lib "../../../models/sky130.ss.lib.spice" ss')
    expected = list(lines)
    expected[model] = f'.lib "{combined}" ss'
    expected = expected[:first] + expected[first + BLOCK * at:first + BLOCK * (at + 1)] + expected[first + 3 * BLOCK:]
    assert one.deck.split("\n") == expected
    assert len(expected) == len(lines) - 2 * BLOCK

    # Its own point only
    name = f"point-{at:03d}.raw"
    assert [line.split()[1] for line in expected if line.startswith("write")] == [name, name]
    assert one.rawfiles == (name,)
    assert one.stops == (batch.stops[at],)
    assert one.vectors == batch.vectors
    assert sum(line.startswith(".lib") for line in expected) == 1
    assert f"alter cload = {0.001 * (at + 1) * 1e-12:.9g}" in one.deck


def garbled(batch, old, new, count=1):
    return runner.Batch(batch.deck.replace(old, new, count), batch.rawfiles, batch.stops, batch.vectors, batch.label)


@pytest.mark.parametrize("old, new, match", [
    ('.lib "../../../models/sky130.ss.lib.spice" ss\n', "", "0 .lib lines"),
    ('.lib "../../../models/sky130.ss.lib.spice" ss\n',
     '.lib "../../../models/sky130.ss.lib.spice" ss\n.lib "../../../models/sky130.tt.lib.spice" tt\n', "2 .lib lines"),
    ("alter cload", "alter cLoad", "point blocks"),
    ("\nquit\n", "\n", "quit lines"),
    ("write point-001.raw", "write point-002.raw", "writes point-002.raw"),
])
def test_cut_of_a_garbled_deck_fails(tmp_path, old, new, match):
    batch = garbled(bench_of(tmp_path).deck(inverter(), three_points(), TITLE), old, new)
    with pytest.raises(BenchError, match=match):
        bench.cut(batch, 0, kit.combined_models())


@pytest.mark.parametrize("at", [-1, 3])
def test_cut_of_a_point_not_in_the_deck_fails(tmp_path, at):
    batch = bench_of(tmp_path).deck(inverter(), three_points(), TITLE)
    with pytest.raises(BenchError, match="no point"):
        bench.cut(batch, at, kit.combined_models())


def test_cut_point_alone_gives_the_project_waveforms(tmp_path):
    build = tmp_path / "build"
    batch = bench_of(build).deck(inverter(), three_points()[:2], "robustmargin timing bench test 2 points")
    paths, = runner.Runner(build, jobs=1, echo=lambda text: None).run([batch], "test")
    folder = runner.worker_folder(build, 0, "naive")
    assert bench.alone(bench.cut(batch, 1, kit.combined_models()), folder) > 0
    project, alone = rawfile.read(paths[1]), rawfile.read(folder / "point-001.raw")
    assert len(project) == len(alone) == 2
    for ours, theirs in zip(project, alone):
        for name in ("time", *timing.VECTORS):
            assert np.array_equal(ours[name].real, theirs[name].real)


# ------------------------------------------------------------------------------
# Sample and figures
# ------------------------------------------------------------------------------

def test_sample_is_evenly_spread():
    assert bench.sample(288, 20) == [7, 21, 36, 50, 64, 79, 93, 108, 122, 136,
                                     151, 165, 180, 194, 208, 223, 237, 252, 266, 280]
    assert bench.sample(48, 2) == [12, 36]
    assert bench.sample(4, 1) == [2]
    assert bench.sample(5, 5) == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("count, size", [(3, 4), (3, 0), (0, 1)])
def test_sample_out_of_range_fails(count, size):
    with pytest.raises(BenchError):
        bench.sample(count, size)


def made_up(project_points=288, naive_points=20, naive_wall=100.0):
    project = Side(points=project_points, wall=4.0, children=3.5, own=0.3, decks=3)
    naive = Side(points=naive_points, wall=naive_wall, children=98.0, own=0.5, decks=naive_points)
    return Figures(project, naive, total=288, load_section=0.25, load_combined=4.5, section_spread=(0.2, 0.3),
                   combined_spread=(4.1, 5.2))


def test_figures_of_made_up_timings():
    figures = made_up()
    assert figures.project_rate == pytest.approx(72.0, rel=1e-12)
    assert figures.naive_rate == pytest.approx(0.2, rel=1e-12)
    assert figures.ratio == pytest.approx(360.0, rel=1e-12)
    assert figures.cpu_ratio == pytest.approx((288 / 3.8) / (20 / 98.5), rel=1e-12)
    assert figures.load_share == pytest.approx(0.1875, rel=1e-12)
    assert figures.naive_load_share == pytest.approx(0.9, rel=1e-12)


def test_naive_time_is_scaled_by_count():
    assert made_up().naive_scaled == pytest.approx(1440.0, rel=1e-12)
    assert made_up(project_points=48, naive_points=2, naive_wall=10.0).naive_scaled == pytest.approx(240.0, rel=1e-12)
    assert made_up(project_points=4, naive_points=1, naive_wall=5.0).naive_scaled == pytest.approx(20.0, rel=1e-12)

    # The rate is the sample's, whatever the project's count
    assert made_up(project_points=48, naive_points=2, naive_wall=10.0).naive_rate == pytest.approx(0.2, rel=1e-12)


def test_report_prints_every_figure():
    lines = bench.report(made_up(), 7, {6, 7})
    text = "\n".join(lines)
    assert re.search(r"(?m)^project decks run +3$", text)
    for expected in ("7 of 2 allowed (6,7)", "288 of 288 grid points",
                     "4.000 s", "3.500 s", "0.300 s", "72", "20 of 288", "100.000 s", "98.000 s", "0.2",
                     "1440.0 s", "360 by wall time", "373.3 by CPU time", "0.250 s", "4.500 s", "18.8 %", "90.0 %",
                     "median of 5, 0.200 to 0.300 s", "median of 5, 4.100 to 5.200 s"):
        assert expected in text
    assert "note" not in text


def test_share_past_the_whole_is_noted():
    noisy = made_up(naive_wall=80.0)
    assert noisy.naive_load_share == pytest.approx(4.5 * 20 / 80.0, rel=1e-12)
    assert bench.report(noisy, 7, {6, 7})[-1].startswith("note  ")


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def test_naive_run_that_stops_short_fails(tmp_path):
    # The deck runs to 5 ns, the batch expects 6 ns, as after an aborted tran
    with pytest.raises(BenchError, match="stops at"):
        bench.alone(rc_batch(stop=6e-9), tmp_path / "run")
    assert bench.alone(rc_batch(), tmp_path / "run") > 0


def test_naive_run_of_a_garbled_deck_fails(tmp_path):
    broken = garbled(rc_batch(), "r1 in out 1k", "r1 in out one kilo-ohm")
    with pytest.raises(BenchError, match="log tail"):
        bench.alone(broken, tmp_path / "run")


def test_failed_naive_run_fails_the_bench(monkeypatch, capsys):
    original = bench.cut
    monkeypatch.setattr(bench, "cut", lambda batch, at, combined: original(batch, at, "/nokit/sky130.lib.spice"))
    before = os.sched_getaffinity(0)
    assert cli.main(["bench", "--points", "2", "--naive", "1"]) == 1
    printed = capsys.readouterr()
    assert "nokit" in printed.err
    assert "points per core-second" not in printed.out
    assert os.sched_getaffinity(0) == before


def test_failed_project_deck_fails_the_bench(monkeypatch):
    def planted(self, batch, key, worker):
        raise runner.RunError(f"{batch.label}: planted failure")
    monkeypatch.setattr(bench.Counted, "simulate", planted)
    with pytest.raises(BenchError, match="planted failure"):
        bench.run(2, 1, echo=lambda text: None)


@pytest.mark.parametrize("count, naive", [(0, 1), (289, 1), (4, 0), (4, 5)])
def test_points_out_of_range_fail(count, naive):
    with pytest.raises(BenchError, match="must lie"):
        bench.run(count, naive, echo=lambda text: None)


def test_missing_kit_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["bench", "--points", "2", "--naive", "1"]) == 1
    assert "points per core-second" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# A small real bench
# ------------------------------------------------------------------------------

def test_small_bench_prints_every_figure(capsys):
    before = os.sched_getaffinity(0)
    assert cli.main(["bench", "--points", "4", "--naive", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert os.sched_getaffinity(0) == before

    figures = dict(re.split(r"  +", line, maxsplit=1) for line in lines if "  " in line)
    assert figures["pinned CPU"].startswith(f"{max(before)} of {len(before)} allowed")
    assert figures["project points"].startswith("4 of 288 grid points")
    assert figures["project decks run"] == "2"
    for label in ("project wall time", "project ngspice CPU time", "naive wall time", "naive ngspice CPU time",
                  "model load, one-section file, cell, op", "model load, combined library, cell, op"):
        assert float(figures[label].split()[0]) > 0
    for label in ("project points per core-second", "naive points per core-second"):
        assert float(figures[label]) > 0
    assert float(figures["ratio of points per core-second"].split()[0]) > 0
    assert float(figures["project wall time loading models"].split()[0]) > 0
    assert float(figures["naive wall time loading models"].split()[0]) > 0

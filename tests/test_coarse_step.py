# ==============================================================================
# test_coarse_step.py
# .measure on a coarse and a fine output step against the rawfile glitch measure
# ==============================================================================

import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.kit import netlist
from robustmargin.methods import noise, search
from robustmargin.spice import rawfile, runner

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "noise" / "glitch.sp"

CORNER = "ss_125C_1v60"
HEADER = "ss_100C_1v60"
PIN    = "B1"
SIDE   = (("A1", 1), ("A2", 0))
VDD    = 1.6
LEVEL  = VDD / 2

# A light load. At 0.02 ns the output never crosses 50 % of vdd there even at a
# glitch of vdd, so the narrow failing glitch is the narrowest width of the
# project's axis whose immunity lies below vdd.
LOAD      = 0.0005
NARROWEST = 0.02
WIDTH     = 0.07
ABOVE     = 0.005
BELOW     = 1.2

# The maximum step a user might pick for speed, and its window
COARSE_STEP = 50e-12
START       = 20e-12
TAIL        = 0.2e-9


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(models, cell_netlist, width, height, load, step, title, interpolated=False):
    """A hand-written deck; interpolated writes the output on the step's own grid."""
    start, width = START, width * 1e-9
    return DECK.read_text().format(
        title=title, models=models, netlist=cell_netlist,
        start=f"{start:.9g}", peak_time=f"{start + width:.9g}", end=f"{start + 2 * width:.9g}",
        height=f"{height:.9g}", a1=f"{VDD * dict(SIDE)['A1']:g}", a2=f"{VDD * dict(SIDE)['A2']:g}",
        load=f"{load * 1e-12:.9g}", step=f"{step:.9g}", stop=f"{start + 2 * width + TAIL:.9g}",
        maximum=f"{step:.9g}" if not interpolated else f"{(start + 2 * width + TAIL) / 50:.9g}",
        output_option=".option interp" if interpolated else "")


def run_deck(folder, text):
    """.measure results and the rawfile plot of one ngspice -b run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log), log[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}
    assert "vmin" in found, log[-2000:]
    return found, rawfile.read_one(folder / "glitch.raw")


# ------------------------------------------------------------------------------
# The project's side
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    build = tmp_path_factory.mktemp("coarse") / "build"
    corner = kit.corner(CORNER)
    assert (corner.process, corner.temp, corner.vdd) == ("ss", 125, VDD)
    bench = noise.Bench(corner, kit.header(HEADER), build)
    cell = cells.cell("o21ai_2")
    assert tuple(netlist.read(cell.name).ports) == ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y")
    chosen = next(side for side in noise.sets_of(cell, PIN)
                  if side.side.levels == SIDE and side.region.name == "low")
    engine = runner.Runner(build=build, jobs=2, echo=lambda text: None)
    models = kit.model_file(corner.process, build)
    cell_netlist = netlist.write(cell.name, build / "netlists")
    return {"build": build, "bench": bench, "chosen": chosen, "engine": engine,
            "models": models, "netlist": cell_netlist}


def project_point(project, width, height, load, stage):
    """The project's own deck of one point: the output trace and judge_output's bump."""
    bench, chosen = project["bench"], project["chosen"]
    glitch = noise.Glitch(width, height, load, noise.first_tail(width, load, cells.cell(chosen.cell).drive))
    paths, = project["engine"].run([bench.deck(chosen, [glitch], f"robustmargin coarse-step {stage}")], stage)
    plot = rawfile.read_one(paths[0])
    time, vout = plot["time"].real, plot["v(out)"].real
    return time, vout, noise.judge_output(time, vout, bench.vdd, chosen.output_rest, LEVEL)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_coarse_step_measure_still_sees_a_narrow_failure(project, tmp_path):
    """Finding: .measure on a 50 ps maximum step does not miss the narrow failure.

    ngspice sets a time point at each PWL corner and its truncation-error
    control (trtol=0.15 of decks.OPTIONS) keeps the steps in the glitch near
    a few ps, so the maximum step never binds and the coarse minimum is the
    fine one within a millivolt.
    """
    chosen = project["chosen"]
    found = noise.search([(chosen, NARROWEST, LOAD), (chosen, WIDTH, LOAD)], project["bench"], project["engine"])
    assert found[chosen, NARROWEST, LOAD] == search.Immunity(VDD, True)
    immunity = found[chosen, WIDTH, LOAD]
    assert not immunity.bound and 1.0 < immunity.height < VDD - ABOVE
    height = round(immunity.height + ABOVE, 4)

    # The project's own deck: a twentieth of the width, the rawfile measure
    time, vout, bump = project_point(project, WIDTH, height, LOAD, "fails")
    assert bump.failed
    assert np.min(vout) <= LEVEL

    # A deck at the coarse maximum step, no breakpoint added by hand
    measured, plot = run_deck(tmp_path / "coarse", deck_text(project["models"], project["netlist"], WIDTH, height, LOAD,
                                                            COARSE_STEP, "coarse-step glitch deck"))
    coarse = measured["vmin"]
    print(f"immunity {immunity.height:.6f} V, height {height} V, coarse minimum {coarse:.6f} V, "
          f"project minimum {np.min(vout):.6f} V")
    assert coarse <= LEVEL
    assert coarse == pytest.approx(np.min(vout), abs=0.002)

    # Why: the steps inside the glitch stay far below the maximum step
    steps = np.diff(plot["time"].real)
    inside = (plot["time"].real[1:] > START) & (plot["time"].real[1:] < START + 2 * WIDTH * 1e-9)
    assert np.max(steps[inside]) < COARSE_STEP / 5


def test_coarse_output_step_measure_misses_a_narrow_failure(project, tmp_path):
    # A user who asks for the output on a 50 ps grid with .option interp, to
    # keep the files small, gets .measure on the interpolated samples only
    chosen = project["chosen"]
    immunity = noise.search([(chosen, WIDTH, LOAD)], project["bench"], project["engine"])[chosen, WIDTH, LOAD]
    height = round(immunity.height + ABOVE, 4)
    time, vout, bump = project_point(project, WIDTH, height, LOAD, "fails")
    assert bump.failed

    measured, plot = run_deck(tmp_path / "interpolated", deck_text(project["models"], project["netlist"], WIDTH, height,
                                                                  LOAD, COARSE_STEP, "coarse output step glitch deck",
                                                                  interpolated=True))
    print(f"height {height} V: .measure minimum on a 50 ps output step {measured['vmin']:.6f} V, "
          f"project minimum {np.min(vout):.6f} V")
    assert np.allclose(np.diff(plot["time"].real), COARSE_STEP, rtol=1e-3)
    assert measured["vmin"] > LEVEL + 0.1


def test_fine_step_measure_agrees_with_rawfile_bump(project, tmp_path):
    step = WIDTH * 1e-9 / noise.STEPS_A_WIDTH
    measured, plot = run_deck(tmp_path / "fine", deck_text(project["models"], project["netlist"], WIDTH, BELOW, LOAD,
                                                          step, "fine-step glitch deck"))
    time, vout = plot["time"].real, plot["v(y)"].real
    same_run = noise.judge_output(time, vout, VDD, 1, LEVEL)
    _, _, own_deck = project_point(project, WIDTH, BELOW, LOAD, "passes")
    print(f"height {BELOW} V: .measure minimum {measured['vmin']:.6f} V, rawfile bump {same_run.height:.6f} V "
          f"(same run), {own_deck.height:.6f} V (project deck)")
    assert not same_run.failed and not own_deck.failed
    assert same_run.height > 0.1
    assert measured["vmin"] == pytest.approx(VDD - same_run.height, abs=0.001)
    assert measured["vmin"] == pytest.approx(VDD - own_deck.height, abs=0.001)

# ==============================================================================
# test_timing_point.py
# One timing point against an independent deck with .measure
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

from robustmargin import arcs, kit, measure
from robustmargin.methods import timing
from robustmargin.spice import rawfile, runner

CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "rawfile"
SLEW    = 0.1
LOAD    = 0.01
WINDOW  = 1.5e-9

# Written out by hand, sharing no code with the project's decks: the kit's
# netlist file itself, a PWL from the 20-80 % slew, and ngspice's .measure
INDEPENDENT = """independent inverter deck for the measurement cross-check
.lib "{models}" tt
.include "{kit}"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vdd vpwr 0 1.8
va a 0 pwl(0 {low} 20p {low} {ramp_end}p {high})
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cl y 0 10f
.measure tran delay trig v(a) val=0.9 {input}=1 targ v(y) val=0.9 {output}=1
.measure tran slew trig v(y) val={first} {output}=1 targ v(y) val={second} {output}=1
.control
tran 0.5p {stop}p 0 0.5p
quit
.endc
.end
"""


def independent(folder, rises):
    """.measure results of one input edge, from its own operating point."""
    stop = 20.0 + WINDOW * 1e12
    deck = INDEPENDENT.format(models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
                              kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                              low=0 if rises else 1.8, high=1.8 if rises else 0, ramp_end=20.0 + SLEW / 0.6 * 1000,
                              input="rise" if rises else "fall", output="fall" if rises else "rise",
                              first=1.44 if rises else 0.36, second=0.36 if rises else 1.44, stop=stop)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    corner = kit.corner("tt_025C_1v80")
    bench = timing.Bench(corner, kit.header(corner.name))
    arc = arcs.by_name("inv_1")[0]
    chosen = timing.Set(arc, arc.side_states[0])
    step = SLEW * 1e-9 / 0.6 / 50
    point = timing.Point(SLEW, LOAD, (WINDOW, WINDOW), (step, step))
    path, = runner.Runner(jobs=1, echo=lambda text: None).run([bench.deck(chosen, [point], "robustmargin cross-check point")], "test")[0]
    ours = timing.measure_point(path, chosen, point, bench)

    folder = tmp_path_factory.mktemp("independent")
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    rising, falling = independent(folder, True), independent(folder, False)
    theirs = {"fall_delay": rising["delay"], "fall_slew": rising["slew"],
              "rise_delay": falling["delay"], "rise_slew": falling["slew"]}
    return ours, theirs


def test_delays_agree_with_dot_measure(both):
    ours, theirs = both
    assert ours.delay["fall"] == pytest.approx(theirs["fall_delay"], rel=0.01, abs=0.2e-12)
    assert ours.delay["rise"] == pytest.approx(theirs["rise_delay"], rel=0.01, abs=0.2e-12)
    # A swapped edge would show, since the inverter's rise is slower
    assert theirs["rise_delay"] > 1.2 * theirs["fall_delay"]


def test_slews_agree_with_dot_measure(both):
    ours, theirs = both
    assert ours.transition["fall"] == pytest.approx(theirs["fall_slew"], rel=0.01, abs=0.2e-12)
    assert ours.transition["rise"] == pytest.approx(theirs["rise_slew"], rel=0.01, abs=0.2e-12)


def test_project_deck_rawfile_reads():
    rising, falling = rawfile.read(CASES / "timing_point.raw")
    for plot in (rising, falling):
        assert plot.names == ["time", "v(in)", "v(out)", "i(vin)"]
        assert plot.title.startswith("robustmargin timing deck")
        time = plot["time"].real
        assert time[0] == 0 and time[-1] == pytest.approx(0.02e-9 + WINDOW, rel=1e-6)
    assert rising["v(in)"].real[0] == 0 and falling["v(in)"].real[0] == pytest.approx(1.8)
    assert measure.crossing(rising["time"].real, rising["v(out)"].real, 0.9, False) > 0.02e-9


def test_cut_project_rawfile_fails(tmp_path):
    data = (CASES / "timing_point.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 64])
    with pytest.raises(rawfile.RawfileError):
        rawfile.read(tmp_path / "cut.raw")


# ------------------------------------------------------------------------------
# An edge that an inner node's history changes
# ------------------------------------------------------------------------------

# B1 of o21ai_2 under A1=1 A2=0 leaves charge on the pull-up stack's inner node
# after the output falls, so its rise depends on where the run starts
STACK = """independent o21ai_2 deck for the start-state cross-check
.lib "{models}" ss
.include "{kit}"
.temp 125
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vdd vpwr 0 1.6
va1 a1 0 1.6
va2 a2 0 0
vb1 b1 0 pwl(0 1.6 20p 1.6 {ramp_end}p 0)
x1 a1 a2 b1 0 0 vpwr vpwr y sky130_fd_sc_hd__o21ai_2
cl y 0 0.5f
.measure tran slew trig v(y) val=0.32 rise=1 targ v(y) val=1.28 rise=1
.control
tran 0.2p 2000p 0 0.2p
quit
.endc
.end
"""


def test_rise_after_a_fall_starts_from_the_operating_point(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    bench = timing.Bench(corner, kit.header("ss_100C_1v60"))
    arc = arcs.by_name("o21ai_2")[-1]
    side = next(side for side in arc.side_states if side.text == "A1=1 A2=0")
    slew = 0.223607
    step = slew * 1e-9 / 0.6 / 50
    point = timing.Point(slew, 0.0005, (2e-9, 2e-9), (step, step))
    path, = runner.Runner(jobs=1, echo=lambda text: None).run([bench.deck(timing.Set(arc, side), [point], "robustmargin start-state point")], "test")[0]
    ours = timing.measure_point(path, timing.Set(arc, side), point, bench)

    (tmp_path / ".spiceinit").write_text(runner.SPICEINIT)
    (tmp_path / "deck.sp").write_text(STACK.format(
        models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
        kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        ramp_end=20.0 + slew / 0.6 * 1000))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    theirs = float(re.search(r"(?m)^slew\s*=\s*([-+0-9.eE]+)", done.stdout)[1])
    assert ours.transition["rise"] == pytest.approx(theirs, rel=0.01)

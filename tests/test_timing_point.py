# ==============================================================================
# test_timing_point.py
# One timing point against an independent deck with .measure
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

from robustmargin import arcs, kit, measure, rawfile, runner, timing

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
va a 0 pwl(0 0 20p 0 {rise_end}p 1.8 {fall}p 1.8 {fall_end}p 0)
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cl y 0 10f
.measure tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.measure tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.measure tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.measure tran rise_charge integ i(va) from=20p to={fall}p
.measure tran fall_charge integ i(va) from={fall}p to={stop}p
.control
tran 0.5p {stop}p 0 0.5p
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    corner = kit.corner("tt_025C_1v80")
    bench = timing.Bench(corner, kit.header(corner.name))
    arc = arcs.by_name("inv_1")[0]
    chosen = timing.Set(arc, arc.side_states[0])
    point = timing.Point(SLEW, LOAD, WINDOW, SLEW * 1e-9 / 0.6 / 50)
    path, = runner.Runner(jobs=1, echo=lambda text: None).run([bench.deck(chosen, [point], "robustmargin cross-check point")], "test")[0]
    ours = timing.measure_point(path, chosen, point, bench)

    folder = tmp_path_factory.mktemp("independent")
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    start, ramp = 20.0, SLEW / 0.6 * 1000
    fall = start + WINDOW * 1e12
    deck = INDEPENDENT.format(models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
                              kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                              rise_end=start + ramp, fall=fall, fall_end=fall + ramp, stop=fall + WINDOW * 1e12)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    theirs = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}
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


def test_pin_capacitance_agrees_with_integrated_current(both):
    ours, theirs = both
    assert ours.capacitance["rise"] == pytest.approx(abs(theirs["rise_charge"]) / 1.8, rel=0.03)
    assert ours.capacitance["fall"] == pytest.approx(abs(theirs["fall_charge"]) / 1.8, rel=0.03)
    assert 0.5e-15 < ours.capacitance["rise"] < 5e-15


def test_project_deck_rawfile_reads():
    plot = rawfile.read_one(CASES / "timing_point.raw")
    assert plot.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert plot.title.startswith("robustmargin timing deck")
    time = plot["time"].real
    assert time[0] == 0 and time[-1] == pytest.approx(0.02e-9 + 2 * WINDOW, rel=1e-6)
    assert measure.crossing(time, plot["v(out)"].real, 0.9, False) > 0.02e-9


def test_cut_project_rawfile_fails(tmp_path):
    data = (CASES / "timing_point.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 64])
    with pytest.raises(rawfile.RawfileError):
        rawfile.read_one(tmp_path / "cut.raw")

# ==============================================================================
# test_three_state_measure.py
# Disable delay, enable start and output capacitance against hand readings
# ==============================================================================

import math
import os
import re
import subprocess

import numpy as np
import pytest

from robustmargin import arcs, cells, kit, measure
from robustmargin.kit import netlist
from robustmargin.measure import MeasureError, Thresholds
from robustmargin.methods import timing
from robustmargin.spice import runner

EBUFN    = cells.cell("ebufn_2")
STANDARD = Thresholds(input_rise=50.0, input_fall=50.0, output_rise=50.0, output_fall=50.0,
                      slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=20.0, slew_upper_fall=80.0,
                      derate=1.0)
PS       = 1e-12


# ------------------------------------------------------------------------------
# Disable delay on made-up waveforms
# ------------------------------------------------------------------------------

def waveform(current_points, stop=400):
    """Time in s, a 0 to 1.6 V input ramp from 20 to 120 ps, and a current through the given (ps, mA) corners."""
    time = np.linspace(0.0, stop * PS, 4001)
    vin = np.interp(time, [0, 20 * PS, 120 * PS], [0.0, 0.0, 1.6])
    times, values = zip(*current_points)
    current = np.interp(time, [t * PS for t in times], [v * 1e-3 for v in values])
    return time, vin, current


def fall(time, vin, current, end=None):
    return measure.current_fall(time, vin, current, 1.6, True, STANDARD, 0.1, 20 * PS, end)


def test_disable_delay_by_hand():
    # Input at half swing at 70 ps; 2 mA falls to 0 from 60 to 160 ps, so
    # passes 0.2 mA at 150 ps, 80 ps after the input
    time, vin, current = waveform([(0, 2.0), (60, 2.0), (160, 0.0)])
    assert fall(time, vin, current) == pytest.approx(80 * PS, abs=0.01 * PS)


def test_a_sinking_driver_gives_the_same_delay():
    time, vin, current = waveform([(0, -2.0), (60, -2.0), (160, 0.0)])
    assert fall(time, vin, current) == pytest.approx(80 * PS, abs=0.01 * PS)


def test_a_fall_before_the_input_threshold_is_a_negative_delay():
    # 10 % at 20 + 0.9 * 20 = 38 ps, 32 ps before the input's 70 ps
    time, vin, current = waveform([(0, 1.0), (20, 1.0), (40, 0.0)])
    assert fall(time, vin, current) == pytest.approx(-32 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("corners, expected", [
    ([(0, 1.0), (60, 1.0), (70, 0.0), (90, 0.0), (100, 0.5), (200, 0.0)], 100 + 0.8 * 100 - 70),
    ([(0, 1.0), (60, 1.0), (160, 0.0), (260, 0.0), (270, 0.5), (280, 0.0)], 270 + 0.8 * 10 - 70),
], ids=["dip then fall", "fall then bump"])
def test_the_last_fall_through_the_share_counts(corners, expected):
    # First: down to 0 at 70 ps, back to half at 100 ps, 10 % again at 180 ps.
    # Second: 10 % at 150 ps, then a bump to half at 270 ps that passes 10 %
    # again at 278 ps on its way down.
    time, vin, current = waveform(corners)
    assert fall(time, vin, current) == pytest.approx(expected * PS, abs=0.01 * PS)


@pytest.mark.parametrize("left, passes", [(0.0999, True), (0.1001, False)])
def test_a_current_just_above_its_share_at_the_end_fails(left, passes):
    time, vin, current = waveform([(0, 1.0), (60, 1.0), (160, left)])
    if passes:
        assert fall(time, vin, current) > 0
    else:
        with pytest.raises(MeasureError, match="still"):
            fall(time, vin, current)


def test_missing_or_garbled_currents_raise():
    time, vin, current = waveform([(0, 0.0), (400, 0.0)])
    with pytest.raises(MeasureError, match="is 0"):
        fall(time, vin, current)
    time, vin, current = waveform([(0, 1.0), (60, 1.0), (160, 0.0)])
    broken = current.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError):
        fall(time, vin, broken)
    with pytest.raises(MeasureError, match="share"):
        measure.current_fall(time, vin, current, 1.6, True, STANDARD, 1.0, 20 * PS)
    with pytest.raises(MeasureError, match="outside the trace"):
        measure.current_fall(time, vin, current, 1.6, True, STANDARD, 0.1, 500 * PS)
    with pytest.raises(MeasureError):
        fall(time, vin, current[:-1])


# ------------------------------------------------------------------------------
# An independent reading of a binary rawfile
# ------------------------------------------------------------------------------

def plots_of(path):
    """[{name: array}] of every plot of a real binary rawfile, read with no code of the project."""
    data, found, at = path.read_bytes(), [], 0
    while at < len(data):
        end = data.index(b"Binary:\n", at)
        header = data[at:end].decode()
        count = int(re.search(r"No. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No. Points:\s*(\d+)", header)[1])
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.MULTILINE)
        assert len(names) == count and "real" in header.split("Flags:")[1].splitlines()[0]
        start = end + len(b"Binary:\n")
        values = np.frombuffer(data[start:start + 8 * count * points], dtype="<f8").reshape(points, count)
        found.append({name: values[:, index] for index, name in enumerate(names)})
        at = start + 8 * count * points
    return found


def first_passing(time, values, level, downward):
    """The first time a trace passes level, by a straight line between the samples around it."""
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before > level >= after) if downward else (before < level <= after):
            return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    raise AssertionError(f"the trace never passes {level}")


# ------------------------------------------------------------------------------
# Real runs at tt_025C_1v80
# ------------------------------------------------------------------------------

SLEW   = 0.05
LOAD   = 0.0040094
WINDOW = 1.0e-9


@pytest.fixture(scope="module")
def engine(tmp_path_factory):
    build = tmp_path_factory.mktemp("three_state")
    corner = kit.corner("tt_025C_1v80")
    bench = timing.Bench(corner, kit.header(corner.name), build)
    work = runner.Runner(build=build, jobs=1, echo=lambda text: None)
    bench.offsets[EBUFN.name] = timing.output_capacitance(EBUFN, SLEW, bench, work)["capacitance"]
    return bench, work


def run_point(engine, kind, edit=None):
    bench, work = engine
    arc = next(arc for arc in arcs.three_state_arcs(EBUFN) if arc.kind == kind)
    chosen = timing.Set(arc, arc.side_states[0])
    step = bench.ramp(SLEW) / 50
    point = timing.Point(SLEW, LOAD, (WINDOW, WINDOW), (step, step))
    batch = bench.deck(chosen, [point], f"robustmargin {kind} test point")
    if edit:
        batch = runner.Batch(edit(batch.deck), batch.rawfiles, batch.stops, batch.vectors, batch.label + " edited")
    path, = work.run([batch], "test")[0]
    return path, chosen, point


def test_disable_delays_against_an_independent_reading(engine):
    bench, _ = engine
    path, chosen, point = run_point(engine, arcs.DISABLE)
    ours = timing.measure_point(path, chosen, point, bench)
    assert ours.settled and ours.transition == {"rise": 0.0, "fall": 0.0}

    # Rise leaves 0 with A low, so the enabled driver sinks current from the
    # mid-supply source; fall leaves 1 and sources it
    rise, fall_plot = plots_of(path)
    for edge, plot, sign in (("rise", rise, -1), ("fall", fall_plot, 1)):
        time, current = plot["time"], plot["i(vsense)"]
        enabled = np.interp(20 * PS, time, current)
        assert sign * enabled > 20e-6
        input_time = first_passing(time, plot["v(in)"], 0.9, False)
        share = np.abs(current / enabled)
        last_above = np.flatnonzero(share >= 0.1)[-1]
        crossing = first_passing(time[last_above:], share[last_above:], 0.1, True)
        assert ours.delay[edge] == pytest.approx(crossing - input_time, abs=0.05 * PS)
        assert 5 * PS < ours.delay[edge] < 200 * PS

    # The two edges differ, so a swap would show
    assert abs(ours.delay["rise"] - ours.delay["fall"]) > 2 * PS


def test_enable_output_starts_at_the_rail_opposite_its_level(engine):
    bench, _ = engine
    path, chosen, point = run_point(engine, arcs.ENABLE)
    ours = timing.measure_point(path, chosen, point, bench)
    assert ours.settled
    rise, fall_plot = plots_of(path)
    for edge, plot, start, end in (("rise", rise, 0.0, 1.8), ("fall", fall_plot, 1.8, 0.0)):
        time, vout = plot["time"], plot["v(out)"]
        for at in (0.0, timing.OPEN_NS * 1e-9, timing.START_NS * 1e-9):
            assert np.interp(at, time, vout) == pytest.approx(start, abs=0.01)
        assert vout[-1] == pytest.approx(end, abs=0.01)
        input_time = first_passing(time, plot["v(in)"], 0.9, True)
        output_time = first_passing(time, vout, 0.9, start > end)
        assert ours.delay[edge] == pytest.approx(output_time - input_time, abs=0.05 * PS)


def test_enable_output_starting_at_its_own_level_fails(engine):
    # The switch planted at the level A drives, as a resting disabled output
    # would be, leaves no edge to measure
    def own_level(deck):
        return (deck.replace("alter @vrail[pwl] = [ 0 0 1 0 ]", "alter @vrail[pwl] = [ 0 HIGH 1 HIGH ]")
                    .replace("alter @vrail[pwl] = [ 0 1.8 1 1.8 ]", "alter @vrail[pwl] = [ 0 0 1 0 ]")
                    .replace("HIGH", "1.8"))
    bench, _ = engine
    path, chosen, point = run_point(engine, arcs.ENABLE, own_level)
    with pytest.raises(timing.TimingError, match="not at the rail opposite"):
        timing.measure_point(path, chosen, point, bench)


# ------------------------------------------------------------------------------
# Output capacitance against a small-signal sweep at ss_125C_1v60
# ------------------------------------------------------------------------------

# A second simulation that shares no code with the transient: the small-signal
# capacitance of Z at 17 biases across the swing, averaged over the swing
SWEEP = """small-signal capacitance of a disabled ebufn_2 output
.lib "{models}" ss
.include "{netlist}"
.temp 125
.option klu method=gear reltol=1e-3
vpower vpwr 0 1.6
vground vgnd 0 0
vz z 0 dc 0 ac 1
va a 0 {a}
vte te_b 0 1.6
xcell a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
.control
let k = 0
while k < 17
let bias = k * 0.1
alter vz dc = $&bias
ac lin 1 1meg 1meg
let c = -imag(i(vz)) / (2 * 3.14159265 * 1e6)
print c
let k = k + 1
end
quit
.endc
.end
"""


def swept(folder, level):
    models = kit.model_file("ss", folder / "build")
    cell = netlist.write(EBUFN.name, folder)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "sweep.sp").write_text(SWEEP.format(models=models, netlist=cell, a=level))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:]
    values = [float(value) for value in re.findall(r"(?m)^c\s*=\s*([-+0-9.eE]+)", done.stdout)]
    assert len(values) == 17, done.stdout[-2000:]
    return float(np.trapezoid(values, np.linspace(0, 1.6, 17)) / 1.6)


def test_output_capacitance_against_the_small_signal_average(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    bench = timing.Bench(corner, kit.header("ss_100C_1v60"), tmp_path)
    work = runner.Runner(build=tmp_path, jobs=1, echo=lambda text: None)
    found = timing.output_capacitance(EBUFN, timing.PIN_SLEW_NS, bench, work)

    # Each state's mean of rise and fall against its own sweep. The states
    # differ by a fifth, so swapped states would miss.
    averages = {}
    for state, level in (("A=0", 0), ("A=1", 1.6)):
        folder = tmp_path / f"sweep{level}"
        folder.mkdir()
        averages[state] = swept(folder, level) / 1e-12
        mean = (found["states"][state]["rise"] + found["states"][state]["fall"]) / 2
        assert mean == pytest.approx(averages[state], rel=0.05)
    assert averages["A=1"] > 1.15 * averages["A=0"]

    # Written value: the mean of the larger rise and the larger fall
    rise = max(entry["rise"] for entry in found["states"].values())
    fall_value = max(entry["fall"] for entry in found["states"].values())
    assert found["capacitance"] == pytest.approx((rise + fall_value) / 2, rel=1e-6)
    assert found["pin"] == "Z" and found["three_state"] == "TE_B"

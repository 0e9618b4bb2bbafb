# ==============================================================================
# test_pins.py
# Tests of the input pin capacitance by transition matching
# ==============================================================================

import math
import os
import re
import subprocess

import numpy as np
import pytest

from robustmargin import arcs, cells, kit
from robustmargin.methods import pins, timing
from robustmargin.methods.pins import PinError
from robustmargin.spice import rawfile, runner

CORNER = "tt_025C_1v80"


def bench(folder):
    corner = kit.corner(CORNER)
    return timing.Bench(corner, kit.header(corner.name), folder)


def quiet_runner(folder):
    return runner.Runner(build=folder, jobs=2, echo=lambda text: None)


# ------------------------------------------------------------------------------
# Side states and reference loads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, expected", [
    ("inv_1",   "A",    [()]),
    ("nand2_1", "A",    [(("B", 1),)]),
    ("ebufn_2", "A",    [(("TE_B", 0),)]),
    ("ebufn_2", "TE_B", [(("A", 0),), (("A", 1),)]),
])
def test_states_come_from_the_arcs_of_the_pin(cell, pin, expected):
    found = pins.states_of(cells.cell(cell), pin)
    assert sorted(side.levels for side in found) == expected


def test_pin_without_an_arc_raises():
    with pytest.raises(PinError, match="no arc starts at B"):
        pins.states_of(cells.cell("inv_1"), "B")


def test_reference_loads_span_the_range_in_equal_ratios():
    loads = pins.reference_loads()
    low, high = pins.REFERENCE_FF
    assert loads[0] == pytest.approx(pins.COPIES * low * 1e-15)
    assert loads[-1] >= pins.COPIES * high * 1e-15 > loads[-2]
    assert np.allclose(np.diff(np.log(loads)), math.log(pins.REFERENCE_STEP), rtol=1e-6)


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

# A curve whose intervals all differ in slope
LOADS = [1e-15, 2e-15, 4e-15]
TIMES = [10e-12, 25e-12, 40e-12]


@pytest.mark.parametrize("transition, expected", [
    (10e-12,   1e-15),
    (17.5e-12, 1.5e-15),
    (32.5e-12, 3e-15),
    (40e-12,   4e-15),
])
def test_match_interpolates_between_and_at_the_reference_points(transition, expected):
    assert pins.matched(transition, LOADS, TIMES) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("transition", [9.999e-12, 40.001e-12, float("nan")])
def test_match_outside_the_reference_curve_raises(transition):
    with pytest.raises(PinError, match="outside the reference curve"):
        pins.matched(transition, LOADS, TIMES)


@pytest.mark.parametrize("loads, times, match", [
    (LOADS, [10e-12, 40e-12, 25e-12],         "does not rise"),
    ([1e-15, 4e-15, 2e-15], TIMES,            "does not rise"),
    (LOADS, [10e-12, 25e-12],                 "does not read"),
    (LOADS, [10e-12, float("nan"), 40e-12],   "does not read"),
    ([1e-15], [10e-12],                       "does not read"),
])
def test_garbled_reference_curve_raises(loads, times, match):
    with pytest.raises(PinError, match=match):
        pins.matched(20e-12, loads, times)


# ------------------------------------------------------------------------------
# Largest over the side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_each_edge_takes_its_largest_state(order):
    entries = [{"rise": 2.2e-3, "fall": 1.7e-3}, {"rise": 2.1e-3, "fall": 1.9e-3}][::order]
    assert pins.largest(entries) == {"rise": 2.2e-3, "fall": 1.9e-3}


@pytest.mark.parametrize("entries", [[], [{"rise": 2e-3}], [{"rise": 2e-3, "fall": 2e-3}, {"fall": 2e-3}]])
def test_missing_edge_or_state_raises(entries):
    with pytest.raises(PinError, match="rise and a fall"):
        pins.largest(entries)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_pin_deck_places_the_copies_on_the_driver(tmp_path):
    chosen = bench(tmp_path)
    cell = cells.cell("nand2_1")
    batch = pins.pin_deck(chosen, cell, "A", arcs.SideState((("B", 1),)), 0.5e-15, 12e-9)
    copies = re.findall(r"^xcopy(\d+) pin b vgnd vgnd vpwr vpwr out(\d+) sky130_fd_sc_hd__nand2_1$", batch.deck,
                        re.MULTILINE)
    assert len(copies) == pins.COPIES and all(copy == output for copy, output in copies)
    assert len(re.findall(r"^cout\d+ out\d+ 0 5e-16$", batch.deck, re.MULTILINE)) == pins.COPIES
    assert re.search(r"^xdriver in vgnd vgnd vpwr vpwr pin sky130_fd_sc_hd__inv_1$", batch.deck, re.MULTILINE)
    assert re.search(r"^vhold_b b 0 1\.8$", batch.deck, re.MULTILINE)

    # The driver's input rises first, so the pin falls first
    ramps = re.findall(r"^alter @vin\[pwl\] = \[ 0 (\S+) 2e-11 \S+ \S+ (\S+) \]$", batch.deck, re.MULTILINE)
    assert ramps == [("0", "1.8"), ("1.8", "0")]
    assert batch.rawfiles == ("pin.raw",)


@pytest.mark.parametrize("level, enable_rail, disable_rail", [(1, "0", "1.8"), (0, "1.8", "0")])
def test_enable_pin_deck_starts_each_output_at_the_rail_opposite_its_enabled_level(tmp_path, level, enable_rail,
                                                                                  disable_rail):
    chosen = bench(tmp_path)
    cell = cells.cell("ebufn_2")
    batch = pins.pin_deck(chosen, cell, "TE_B", arcs.SideState((("A", level),)), 0.5e-15, 12e-9)
    switches = re.findall(r"^sstart(\d+) out(\d+) rail release 0 start$", batch.deck, re.MULTILINE)
    assert len(switches) == pins.COPIES and all(copy == output for copy, output in switches)
    assert re.search(r"^vrelease release 0 pwl\(0 1 5e-12 1 1e-11 0\)$", batch.deck, re.MULTILINE)

    # TE_B falls first, which enables Z, and rises second, which disables it
    rails = re.findall(r"^alter @vrail\[pwl\] = \[ 0 (\S+) 1 (\S+) \]$", batch.deck, re.MULTILINE)
    assert rails == [(enable_rail, enable_rail), (disable_rail, disable_rail)]


def test_data_pin_deck_has_no_start_switch(tmp_path):
    chosen = bench(tmp_path)
    batch = pins.pin_deck(chosen, cells.cell("ebufn_2"), "A", arcs.SideState((("TE_B", 0),)), 0.5e-15, 12e-9)
    assert "sstart" not in batch.deck and "vrail" not in batch.deck


def test_reference_deck_steps_the_capacitor(tmp_path):
    chosen = bench(tmp_path)
    batch = pins.reference_deck(chosen, [1e-15, 2e-15, 3e-15], 12e-9)
    assert re.findall(r"^alter cref = (\S+)$", batch.deck, re.MULTILINE) == ["1e-15", "2e-15", "3e-15"]
    assert batch.rawfiles == ("reference-000.raw", "reference-001.raw", "reference-002.raw")
    assert "xcopy" not in batch.deck


# ------------------------------------------------------------------------------
# Transitions of a rawfile
# ------------------------------------------------------------------------------

def edge_plot(time, node):
    return rawfile.Plot("made up", "", "Transient Analysis", "real", ["time", "v(in)", "v(pin)"], [],
                        {"time": time, "v(in)": np.zeros_like(time), "v(pin)": node}, time.size, "made up")


def made_up_plots(vdd, fall_ps, rise_ps, stuck=False, short=0.0):
    """Straight pin edges; stuck holds the rise at half of vdd, short ends it that share of vdd below the rail."""
    time = np.linspace(0.0, 2e-9, 20001)
    start = pins.START_NS * 1e-9
    falling = np.interp(time, [0, start, start + fall_ps * 1e-12], [vdd, vdd, 0.0])
    rising = np.interp(time, [0, start, start + rise_ps * 1e-12], [0.0, 0.0, vdd * (1 - short)])
    if stuck:
        rising = np.minimum(rising, 0.5 * vdd)
    return [edge_plot(time, falling), edge_plot(time, rising)]


def test_transitions_of_straight_edges(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    monkeypatch.setattr(rawfile, "read", lambda path: made_up_plots(1.8, 100.0, 300.0))
    found = pins.transitions("made-up.raw", chosen)
    # 20 to 80 % of a straight edge is 0.6 of its length
    assert found["fall"] == pytest.approx(60e-12, rel=1e-6)
    assert found["rise"] == pytest.approx(180e-12, rel=1e-6)


def test_pin_that_does_not_settle_gives_none(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    monkeypatch.setattr(rawfile, "read", lambda path: made_up_plots(1.8, 100.0, 300.0, stuck=True))
    assert pins.transitions("made-up.raw", chosen) is None


@pytest.mark.parametrize("short, settles", [(0.0199, True), (0.0201, False)])
def test_pin_settles_within_two_percent_of_vdd(tmp_path, monkeypatch, short, settles):
    chosen = bench(tmp_path)
    monkeypatch.setattr(rawfile, "read", lambda path: made_up_plots(1.8, 100.0, 300.0, short=short))
    assert (pins.transitions("made-up.raw", chosen) is not None) is settles


def test_rawfile_without_the_pin_vector_raises(tmp_path, monkeypatch):
    chosen = bench(tmp_path)

    def without_pin(path):
        plots = made_up_plots(1.8, 100.0, 300.0)
        for plot in plots:
            plot.names.remove("v(pin)")
            del plot.vectors["v(pin)"]
        return plots
    monkeypatch.setattr(rawfile, "read", without_pin)
    with pytest.raises(PinError, match="no vector v\\(pin\\)"):
        pins.transitions("made-up.raw", chosen)


def test_rawfile_with_one_plot_raises(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    monkeypatch.setattr(rawfile, "read", lambda path: made_up_plots(1.8, 100.0, 300.0)[:1])
    with pytest.raises(PinError, match="1 plots"):
        pins.transitions("made-up.raw", chosen)


# ------------------------------------------------------------------------------
# Longer windows
# ------------------------------------------------------------------------------

class ListEngine:
    """Stands in for the runner: each batch gives one made-up rawfile name."""

    def __init__(self):
        self.labels = []

    def run(self, batches, stage):
        self.labels += [batch.label for batch in batches]
        return [(batch.label,) for batch in batches]


def windowed(label, window):
    return runner.Batch("deck", ("pin.raw",), ((window, window),), pins.VECTORS, f"{label} window {window * 1e9:g} ns")


@pytest.mark.parametrize("settles_at, found", [(12, True), (24, True), (48, True), (96, False)])
def test_unsettled_pins_run_again_with_doubled_windows_then_raise(tmp_path, monkeypatch, settles_at, found):
    chosen = bench(tmp_path)
    engine = ListEngine()
    settled = {"rise": 1e-10, "fall": 1e-10}
    monkeypatch.setattr(pins, "transitions",
                        lambda path, bench: settled if float(path.split()[-2]) >= settles_at else None)
    run = lambda: pins.run_settled([windowed("a", 12e-9)], chosen, engine, "test",
                                   lambda at, window: windowed("a", window))
    if found:
        assert run() == {0: [settled]}
        assert engine.labels == [f"a window {window:g} ns" for window in (12, 24, 48) if window <= settles_at]
    else:
        with pytest.raises(PinError, match="did not settle after 2 longer windows"):
            run()
        assert engine.labels == ["a window 12 ns", "a window 24 ns", "a window 48 ns"]


# ------------------------------------------------------------------------------
# Loads of the copies
# ------------------------------------------------------------------------------

def test_copies_carry_the_first_load_index_and_ebufn_2_less_its_output(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    chosen.offsets["sky130_fd_sc_hd__ebufn_2"] = 0.003
    grid = {"sky130_fd_sc_hd__inv_1": ((0.01, 0.1), (0.0005, 0.01)),
            "sky130_fd_sc_hd__ebufn_2": ((0.01, 0.1), (0.0035, 0.01))}
    requests = []

    def recorded(found, bench, engine):
        requests.extend(found)
        return {(request.cell.name, request.pin): {"rise": 0.002, "fall": 0.002} for request in found}
    monkeypatch.setattr(pins, "measure_pins", recorded)
    timing.measure_inputs([cells.cell("inv_1"), cells.cell("ebufn_2")], grid, chosen, None)
    loads = {(request.cell.short, request.pin): request.output_load for request in requests}
    assert loads[("inv_1", "A")] == pytest.approx(0.5e-15)
    assert loads[("ebufn_2", "A")] == pytest.approx(0.5e-15)
    assert loads[("ebufn_2", "TE_B")] == pytest.approx(0.5e-15)
    assert len(requests) == 1 + 1 + 2


# ------------------------------------------------------------------------------
# A linear capacitor in place of the pins
# ------------------------------------------------------------------------------

def test_linear_capacitor_is_matched_to_its_own_value(tmp_path):
    # A capacitor has no charge profile, so the match must return it
    chosen = bench(tmp_path)
    engine = quiet_runner(tmp_path)
    loads = pins.reference_loads()
    references = pins.run_settled([pins.reference_deck(chosen, loads, 12e-9)], chosen, engine, "reference",
                                  lambda at, window: pins.reference_deck(chosen, loads, window))
    times = {edge: [entry[edge] for entry in references[0]] for edge in pins.EDGES}
    each = 2.345e-15
    name = "pin.raw"
    lines, stop = pins.transients(chosen, name, 12e-9)
    deck = pins.render(chosen, "robustmargin pin capacitance test capacitor", [],
                       [f"cpins pin 0 {pins.COPIES * each:.9g}"], lines)
    batch = runner.Batch(deck, (name,), ((stop, stop),), pins.VECTORS, "capacitor")
    path, = engine.run([batch], "capacitor")[0]
    found = pins.transitions(path, chosen)
    for edge in pins.EDGES:
        assert pins.matched(found[edge], loads, times[edge]) / pins.COPIES == pytest.approx(each, rel=0.002)


# ------------------------------------------------------------------------------
# Second simulation with .measure
# ------------------------------------------------------------------------------

# Written out by hand, sharing no code with the project's decks: the kit's
# netlist file, two inv_1 drivers on one input, sixteen nand2_1 inputs B under
# A=1 on the first and a capacitor on the second, which a bisection in
# ngspice's control language sizes by .measure until both slews agree
SECOND = """independent deck of the pin capacitance cross-check
.lib "{models}" tt
.include "{kit}"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vdd vpwr 0 1.8
va a 0 1.8
vin in 0 pwl(0 {low} 20p {low} 103.333p {high})
xp in 0 0 vpwr vpwr p sky130_fd_sc_hd__inv_1
xq in 0 0 vpwr vpwr q sky130_fd_sc_hd__inv_1
{copies}
cq q 0 32f
.control
let low = 16e-15
let high = 64e-15
repeat 16
  let middle = (low + high) / 2
  alter cq = middle
  tran 8p 12n 0 8p
  meas tran pins trig v(p) val={first} {edge}=1 targ v(p) val={second} {edge}=1
  meas tran capacitor trig v(q) val={first} {edge}=1 targ v(q) val={second} {edge}=1
  if capacitor < pins
    let low = middle
  else
    let high = middle
  end
  destroy all
end
print middle
quit
.endc
.end
"""

SECOND_COPY = "x{copy} a p 0 0 vpwr vpwr y{copy} sky130_fd_sc_hd__nand2_1\ncy{copy} y{copy} 0 0.5f"


def second_capacitance(folder, pin_rises):
    """The capacitor per copy with the copies' slew, by bisection with .measure."""
    deck = SECOND.format(models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
                         kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                         low=1.8 if pin_rises else 0, high=0 if pin_rises else 1.8,
                         copies="\n".join(SECOND_COPY.format(copy=copy) for copy in range(16)),
                         first=0.36 if pin_rises else 1.44, second=1.44 if pin_rises else 0.36,
                         edge="rise" if pin_rises else "fall")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    middles = re.findall(r"(?m)^middle\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert len(middles) == 1, done.stdout[-2000:]
    return float(middles[0]) / 16


def test_capacitance_agrees_with_a_second_simulation(tmp_path):
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    theirs = {"rise": second_capacitance(folder, True), "fall": second_capacitance(folder, False)}

    chosen = bench(tmp_path)
    request = pins.Request(cells.cell("nand2_1"), "B", arcs.SideState((("A", 1),)), 0.5e-15)
    ours = pins.measure_pins([request], chosen, quiet_runner(tmp_path))[("sky130_fd_sc_hd__nand2_1", "B")]
    unit = chosen.header.capacitance_unit
    assert ours["rise"] * unit == pytest.approx(theirs["rise"], rel=0.01)
    assert ours["fall"] * unit == pytest.approx(theirs["fall"], rel=0.01)

    # A swapped edge would show, since the two differ by far more than the tolerance
    assert theirs["rise"] > 1.05 * theirs["fall"]

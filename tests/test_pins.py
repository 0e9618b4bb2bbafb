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


@pytest.mark.parametrize("capacitance, copies", [(2.5e-15, 40), (2.49e-15, 40), (2.47e-15, 40), (2.46e-15, 41),
                                                 (6.4e-15, 16), (150e-15, 1), (250e-15, 1)])
def test_copies_fill_a_net_of_about_a_hundred_femtofarads(capacitance, copies):
    assert pins.NET_FF == 100.0
    assert pins.net_copies(capacitance) == copies


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, math.nan, math.inf])
def test_garbled_pin_cannot_size_a_net(capacitance):
    with pytest.raises(PinError, match="cannot size a net"):
        pins.net_copies(capacitance)


def test_reference_loads_span_the_range_in_equal_ratios():
    loads = pins.reference_loads()
    low, high = pins.REFERENCE_FF
    assert loads[0] == pytest.approx(low * 1e-15, rel=1e-9, abs=0)
    assert loads[-1] >= high * 1e-15 > loads[-2]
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
    assert pins.matched(transition, LOADS, TIMES) == pytest.approx(expected, rel=1e-12, abs=0)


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
    batch = pins.pin_deck(chosen, cell, "A", arcs.SideState((("B", 1),)), 0.5e-15, 12e-9, 23)
    copies = re.findall(r"^xcopy(\d+) pin b vgnd vgnd vpwr vpwr out(\d+) sky130_fd_sc_hd__nand2_1$", batch.deck,
                        re.MULTILINE)
    assert len(copies) == 23 and all(copy == output for copy, output in copies)
    assert len(re.findall(r"^cout\d+ out\d+ 0 5e-16$", batch.deck, re.MULTILINE)) == 23
    assert "23 copies" in batch.deck.splitlines()[0]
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
    assert len(switches) == pins.SIZING_COPIES and all(copy == output for copy, output in switches)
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
    assert found["fall"] == pytest.approx(60e-12, rel=1e-6, abs=0)
    assert found["rise"] == pytest.approx(180e-12, rel=1e-6, abs=0)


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


def test_pin_windows_start_at_their_own_window_and_double(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    engine = ListEngine()
    monkeypatch.setattr(pins, "transitions", lambda path, bench: None)
    with pytest.raises(PinError, match="did not settle"):
        pins.run_settled([windowed("a", 6e-9)], chosen, engine, "test", lambda at, window: windowed("a", window),
                         6e-9)
    assert engine.labels == ["a window 6 ns", "a window 12 ns", "a window 24 ns"]


# ------------------------------------------------------------------------------
# Loads of the copies
# ------------------------------------------------------------------------------

def test_copies_sweep_the_load_range_and_ebufn_2_less_its_output(tmp_path, monkeypatch):
    chosen = bench(tmp_path)
    chosen.offsets["sky130_fd_sc_hd__ebufn_2"] = 0.003
    grid = {"sky130_fd_sc_hd__inv_1": ((0.01, 0.1), (0.0005, 0.02)),
            "sky130_fd_sc_hd__ebufn_2": ((0.01, 0.1), (0.0035, 0.02))}
    tops = {"sky130_fd_sc_hd__inv_1": 0.01, "sky130_fd_sc_hd__ebufn_2": 0.01}
    requests = []

    def recorded(found, bench, engine):
        requests.extend(found)
        return {(request.cell.name, request.pin): {"rise": 0.002, "fall": 0.002} for request in found}
    monkeypatch.setattr(pins, "measure_pins", recorded)
    timing.measure_inputs([cells.cell("inv_1"), cells.cell("ebufn_2")], tops, grid, chosen, None)
    loads = {}
    for request in requests:
        loads.setdefault((request.cell.short, request.pin, request.side), []).append(request.output_load)
    assert len(loads) == 1 + 1 + 2
    assert pins.LOAD_SHARE == 0.5
    expected = pins.load_range(0.5e-15, 5e-15)
    assert loads[("inv_1", "A", arcs.SideState(()))] == pytest.approx(expected, rel=1e-9, abs=0)
    for (short, _, _), found in loads.items():
        if short == "ebufn_2":
            expected = [load - 3e-15 for load in pins.load_range(3.5e-15, 5e-15)]
            assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_cell_whose_groups_all_failed_spans_its_index_list(tmp_path, monkeypatch):
    grid = {"sky130_fd_sc_hd__inv_1": ((0.01, 0.1), (0.0005, 0.02))}
    requests = []

    def recorded(found, bench, engine):
        requests.extend(found)
        return {}
    monkeypatch.setattr(pins, "measure_pins", recorded)
    timing.measure_inputs([cells.cell("inv_1")], {"sky130_fd_sc_hd__inv_1": None}, grid, bench(tmp_path), None)
    expected = pins.load_range(0.5e-15, 10e-15)
    assert [request.output_load for request in requests] == pytest.approx(expected, rel=1e-9, abs=0)


def transition_arc(per_pf, kept=True, kind="combinational"):
    """A made-up group whose transitions rise by per_pf ns a pF, the same at every slew."""
    table = [[0.02 + per_pf * load for load in (0.0005, 0.05, 0.2)] for _ in range(4)]
    return {"kept": kept, "timing_type": kind, "tables": {"rise_transition": table, "fall_transition": table}}


def made_up_result(groups):
    return {"cell": "sky130_fd_sc_hd__inv_1", "corner": "ss_125C_1v60", "slews": [0.01, 0.5, 1.5, 3.0],
            "loads": [0.0005, 0.05, 0.2], "arcs": groups}


def test_load_range_ends_at_the_limit_of_the_kept_groups():
    # Transitions of 0.02 + 10 ns/pF reach the 1.5 ns limit at 0.148 pF. The
    # steeper group failed or is a disable arc, and would end it at 0.0296 pF.
    corner = kit.corner("ss_125C_1v60")
    steep = [transition_arc(50.0, kept=False), transition_arc(50.0, kind="three_state_disable")]
    for groups in ([transition_arc(10.0), *steep], [*steep, transition_arc(10.0)]):
        tops = timing.load_tops([made_up_result(groups)], corner)
        assert tops == {"sky130_fd_sc_hd__inv_1": pytest.approx(0.148, rel=1e-9)}
    assert timing.load_tops([made_up_result(steep)], corner) == {"sky130_fd_sc_hd__inv_1": None}


def test_cell_missing_from_the_limits_stops_the_corner(tmp_path):
    grid = {"sky130_fd_sc_hd__inv_1": ((0.01, 0.1), (0.0005, 0.02))}
    with pytest.raises(timing.TimingError, match="no max_capacitance entry"):
        timing.measure_inputs([cells.cell("inv_1")], {}, grid, bench(tmp_path), None)


def test_max_capacitance_below_the_first_load_stops_the_corner(tmp_path):
    grid = {"sky130_fd_sc_hd__inv_1": ((0.01, 0.1), (0.0005, 0.02))}
    with pytest.raises(timing.TimingError, match="load range"):
        timing.measure_inputs([cells.cell("inv_1")], {"sky130_fd_sc_hd__inv_1": 0.0004}, grid, bench(tmp_path), None)


def test_load_range_steps_in_equal_ratios_to_both_ends():
    loads = pins.load_range(0.5e-15, 64e-15, 8)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert loads[-1] == pytest.approx(64e-15, rel=1e-9, abs=0)
    assert np.diff(np.log(loads)) == pytest.approx([math.log(2)] * 7)


@pytest.mark.parametrize("first, top, points", [(2e-15, 1e-15, 8), (1e-15, 1e-15, 8), (0.0, 1e-15, 8),
                                               (1e-15, math.nan, 8), (1e-15, 2e-15, 1)])
def test_garbled_load_range_raises(first, top, points):
    with pytest.raises(PinError, match="load range"):
        pins.load_range(first, top, points)


# ------------------------------------------------------------------------------
# Middle of a load range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_middle_takes_the_least_and_greatest_of_each_edge(order):
    # Skewed values, whose mean (1.4, 2.6) and median (1.0, 3.0) differ from
    # the middle of the range
    rises, falls = [1.0, 1.0, 3.0, 1.0, 1.0], [3.0, 3.0, 1.0, 3.0, 3.0]
    entries = [{"rise": rise, "fall": fall} for rise, fall in zip(rises, falls)][::order]
    assert pins.middle(entries) == pytest.approx({"rise": 2.0, "fall": 2.0})


@pytest.mark.parametrize("entries", [[{"rise": 2.0, "fall": 2.0}], [{"rise": 2.0, "fall": 2.0}, {"rise": 2.0}]])
def test_middle_of_one_load_or_a_missing_edge_raises(entries):
    with pytest.raises(PinError, match="load range"):
        pins.middle(entries)


def fake_matching(monkeypatch, sizing, values):
    """Made-up matched values in fF, a list for the sizing run and one for the load ranges; records requests."""
    runs = []

    def matched_requests(found, loads, times, bench, engine, stage):
        runs.append((stage.split()[1], list(found)))
        chosen = sizing if stage.startswith("pin sizing") else values
        return [{"rise": rise * 1e-15, "fall": fall * 1e-15} for rise, fall in chosen]
    monkeypatch.setattr(pins, "run_settled", lambda batches, bench, engine, stage, rebuild, window=None: {})
    monkeypatch.setattr(pins, "reference_loads", lambda: [])
    monkeypatch.setattr(pins, "matched_requests", matched_requests)
    return runs


def two_states_at_two_loads(order=1):
    cell = cells.cell("nand2_1")
    low, high = arcs.SideState((("B", 0),)), arcs.SideState((("B", 1),))
    return [pins.Request(cell, "A", side, load) for side in (low, high) for load in (9e-15, 1e-15)[::order]]


def test_each_state_is_the_middle_of_its_range_and_the_pin_the_largest_state(tmp_path, monkeypatch):
    # Two side states of nand2_1 A at two loads each, the library unit being pF
    fake_matching(monkeypatch, [(2.0, 2.0), (2.0, 2.0)], [(2.0, 1.0), (1.0, 2.0), (2.2, 1.4), (1.2, 1.4)])
    found = pins.measure_pins(two_states_at_two_loads(), bench(tmp_path), None)
    assert found == {("sky130_fd_sc_hd__nand2_1", "A"): pytest.approx({"rise": 1.7e-3, "fall": 1.5e-3})}


@pytest.mark.parametrize("sizing, copies", [([(2.4, 2.6), (2.0, 2.0)], 40), ([(2.0, 2.0), (2.4, 2.6)], 40),
                                            ([(4.0, 4.4), (1.0, 1.0)], 24)])
@pytest.mark.parametrize("order", [1, -1], ids=["heavy load first", "light load first"])
def test_sizing_runs_each_state_at_its_lightest_load_and_takes_the_largest_mean(tmp_path, monkeypatch, sizing,
                                                                               copies, order):
    runs = fake_matching(monkeypatch, sizing, [(2.0, 2.0)] * 4)
    pins.measure_pins(two_states_at_two_loads(order), bench(tmp_path), None)
    (first, sized), (second, swept) = runs
    assert (first, second) == ("sizing", "capacitance")
    assert [(request.output_load, request.copies) for request in sized] == [(1e-15, 16), (1e-15, 16)]
    assert [request.copies for request in swept] == [copies] * 4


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
                       [f"cpins pin 0 {16 * each:.9g}"], lines)
    batch = runner.Batch(deck, (name,), ((stop, stop),), pins.VECTORS, "capacitor")
    path, = engine.run([batch], "capacitor")[0]
    found = pins.transitions(path, chosen)
    for edge in pins.EDGES:
        assert pins.matched(found[edge], loads, times[edge]) / 16 == pytest.approx(each, rel=0.002, abs=0)


# ------------------------------------------------------------------------------
# Second simulation with .measure
# ------------------------------------------------------------------------------

# Written out by hand, sharing no code with the project's decks: the kit's
# netlist file, two inv_1 drivers on one input, forty-two nand2_1 inputs B
# under A=1 with 20 fF on each output on the first and a capacitor on the
# second, which a bisection in ngspice's control language sizes by .measure
# until both slews agree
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
cq q 0 84f
.control
let low = 42e-15
let high = 168e-15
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

SECOND_COPY = "x{copy} a p 0 0 vpwr vpwr y{copy} sky130_fd_sc_hd__nand2_1\ncy{copy} y{copy} 0 20f"


def second_capacitance(folder, pin_rises):
    """The capacitor per copy with the copies' slew, by bisection with .measure."""
    deck = SECOND.format(models=os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice",
                         kit=os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                         low=1.8 if pin_rises else 0, high=0 if pin_rises else 1.8,
                         copies="\n".join(SECOND_COPY.format(copy=copy) for copy in range(42)),
                         first=0.36 if pin_rises else 1.44, second=1.44 if pin_rises else 0.36,
                         edge="rise" if pin_rises else "fall")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    middles = re.findall(r"(?m)^middle\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert len(middles) == 1, done.stdout[-2000:]
    return float(middles[0]) / 42


def test_capacitance_agrees_with_a_second_simulation(tmp_path):
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    theirs = {"rise": second_capacitance(folder, True), "fall": second_capacitance(folder, False)}

    chosen = bench(tmp_path)
    request = pins.Request(cells.cell("nand2_1"), "B", arcs.SideState((("A", 1),)), 20e-15, 42)
    engine = quiet_runner(tmp_path)
    loads = pins.reference_loads()
    parts = [loads[at:at + pins.REFERENCE_BATCH] for at in range(0, len(loads), pins.REFERENCE_BATCH)]
    references = pins.run_settled([pins.reference_deck(chosen, part, 12e-9) for part in parts], chosen, engine,
                                  "reference", lambda at, window: pins.reference_deck(chosen, parts[at], window))
    times = {edge: [entry[edge] for at in range(len(parts)) for entry in references[at]] for edge in pins.EDGES}
    ours, = pins.matched_requests([request], loads, times, chosen, engine, "test")
    assert ours["rise"] == pytest.approx(theirs["rise"], rel=0.01, abs=0)
    assert ours["fall"] == pytest.approx(theirs["fall"], rel=0.01, abs=0)

    # A swapped edge would show, since the two differ by far more than the tolerance
    assert theirs["rise"] > 1.05 * theirs["fall"]

# ==============================================================================
# test_devices.py
# Tests of the device attribution
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from robustmargin import cells, cli, kit
from robustmargin.methods import devices, noise
from robustmargin.methods.devices import DeviceError, Logged, Step
from robustmargin.methods.search import Immunity
from robustmargin.spice import runner

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "devices"
NFET  = "sky130_fd_pr__nfet_01v8"
PFET  = "sky130_fd_pr__pfet_01v8_hvt"
XLOW  = "@m.xlow.msky130_fd_pr__nfet_01v8[delvto]"


# ------------------------------------------------------------------------------
# Steps and signs
# ------------------------------------------------------------------------------

def test_threshold_step_raises_vth_magnitude_on_both_flavours():
    assert Step(NFET, "threshold", 0.03).delvto == pytest.approx(0.03)
    assert Step(PFET, "threshold", 0.03).delvto == pytest.approx(-0.03)
    assert Step(PFET, "threshold", -0.03).delvto == pytest.approx(0.03)


def test_pfet_session_subtracts_the_shift_from_the_read_back_value():
    instance = devices.Instance(devices.instance_path(("xcell", "X0"), PFET), PFET, 1.0, 0.15, 0)
    lines = devices.apply_lines(Step(PFET, "threshold", 0.03), [instance])
    assert lines == ["let base_0 = @m.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]",
                     "let value_0 = base_0 - 0.03",
                     "alter @m.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = value_0"]


def test_unknown_flavour_is_refused():
    with pytest.raises(DeviceError, match="neither"):
        devices.polarity("sky130_fd_pr__nokit_01v8")
    with pytest.raises(DeviceError, match="no step"):
        Step(NFET, "oxide", 0.05)


def test_size_steps_stay_inside_their_model_cards():
    nfet, notes = devices.size_steps(NFET, [(0.42, 0.15)], "ss")
    assert [step.key for step in nfet] == ["nfet_01v8:length+5%", "nfet_01v8:width+5%"]
    assert "edge of card" in notes[0]
    wide, notes = devices.size_steps(NFET, [(0.65, 0.15)], "ss")
    assert [step.key for step in wide] == ["nfet_01v8:length+5%", "nfet_01v8:width+5%", "nfet_01v8:width-5%"]
    assert notes == []
    pfet, notes = devices.size_steps(PFET, [(0.64, 0.15), (1.0, 0.15)], "ss")
    assert "W 1 um" in notes[0] and [step.key for step in pfet][-1] == "pfet_01v8_hvt:width+5%"


def test_a_size_on_an_edge_takes_the_card_that_starts_there():
    card = devices.Bin("model.1", 0.15, 0.18, 1.0, 3.0)
    assert card.holds(1.0, 0.15)
    assert not card.holds(3.0, 0.15)
    assert not card.holds(0.9999, 0.15)
    assert not card.holds(1.0, 0.18)


def test_instance_steps_come_before_the_steps_that_reset():
    steps = [Step(NFET, "width", 0.05), Step(NFET, "nominal", 0.0), Step(NFET, "threshold", 0.03), devices.NOMINAL]
    order = devices.ordered(steps)
    assert order[:2] == [devices.NOMINAL, Step(NFET, "threshold", 0.03)]
    assert order[2:] == [Step(NFET, "nominal", 0.0), Step(NFET, "width", 0.05)]


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def test_direct_copy_adds_dvt_and_mulu0_terms():
    text = devices.direct_subcircuit(NFET, "ss")
    assert ".subckt sky130_fd_pr__nfet_01v8__direct d g s b mult=1 dvt=0 mobility=1" in text
    assert "+dvt}" in text and "+ mulu0 = {mobility}" in text
    assert text.count("delvto =") == 1


def test_direct_copy_needs_one_delvto_line(monkeypatch):
    monkeypatch.setattr(devices, "kit_subcircuit", lambda flavour, section: (
        f".subckt {flavour} d g s b mult=1", "Mdevice d g s b model l = {l} w = {w}", ".ends"))
    with pytest.raises(DeviceError, match="0 lines"):
        devices.direct_subcircuit(NFET, "ss")


def test_a_flavour_the_kit_lacks_fails():
    with pytest.raises(DeviceError, match="defines no subcircuit"):
        devices.kit_subcircuit("sky130_fd_pr__nfet_nokit", "ss")


def test_bins_need_their_sizes(monkeypatch):
    monkeypatch.setattr(devices, "kit_subcircuit", lambda flavour, section: (
        f".subckt {flavour} d g s b", ".model nokit.1 nmos", "+ level = 54 lmin = 1.5e-7 lmax = 1.8e-7", ".ends"))
    devices.bins.cache_clear()
    try:
        with pytest.raises(DeviceError, match="no numeric"):
            devices.bins("sky130_fd_pr__nfet_nokit", "ss")
    finally:
        devices.bins.cache_clear()


# ------------------------------------------------------------------------------
# Logged values
# ------------------------------------------------------------------------------

def expected_of_case():
    return {"point-000.raw": [Logged(XLOW, "kit")],
            "point-001.raw": [Logged(XLOW, "shift", "base_0", 0.03)],
            "point-002.raw": [Logged(XLOW, "shift", "base_0", -0.03)],
            "point-003.raw": [Logged("@m.xlow.msky130_fd_pr__nfet_01v8[mulu0]", "scale", "base_0", 1.05)]}


def test_logged_values_of_a_real_session_pass():
    log = (CASES / "instances_session.txt").read_text()
    assert devices.check_log(log, expected_of_case()) == []


def test_a_reset_that_drops_the_shift_is_caught():
    # After a reset the instance reads the kit's value again, as printed here
    log = (CASES / "instances_session.txt").read_text().replace(
        f"{XLOW} = 7.492903251598e-02", f"{XLOW} = 4.492903251598e-02")
    problems = devices.check_log(log, expected_of_case())
    assert len(problems) == 1 and "point-001.raw" in problems[0] and "not 0.07492903" in problems[0]


def test_a_shift_from_zero_instead_of_the_read_back_value_is_caught():
    log = (CASES / "instances_session.txt").read_text().replace(
        f"{XLOW} = 7.492903251598e-02", f"{XLOW} = 3.000000000000e-02")
    assert any("point-001.raw" in problem for problem in devices.check_log(log, expected_of_case()))


def test_a_missing_or_garbled_printed_value_fails():
    log = (CASES / "instances_session.txt").read_text()
    missing = log.replace("robustmargin point-002.raw", "robustmargin point-00x.raw")
    assert any("no values were printed" in problem for problem in devices.check_log(missing, expected_of_case()))
    garbled = log.replace("base_0 = 1.000000000000e+00", "base_0 = 1.0000garbled")
    assert any("point-003.raw" in problem for problem in devices.check_log(garbled, expected_of_case()))
    assert devices.check_log("no markers at all", expected_of_case()) == ["the log holds no reference values"]
    with pytest.raises(DeviceError, match="twice"):
        devices.printed(log + "\nrobustmargin point-000.raw\n")


def test_a_mobility_read_before_set_up_is_caught():
    log = (CASES / "instances_session.txt").read_text().replace(
        "@m.xlow.msky130_fd_pr__nfet_01v8[mulu0] = 1.000000000000e+00",
        "@m.xlow.msky130_fd_pr__nfet_01v8[mulu0] = 0.000000000000e+00")
    log = log.replace("base_0 = 1.000000000000e+00", "base_0 = 0.000000000000e+00")
    log = log.replace("@m.xlow.msky130_fd_pr__nfet_01v8[mulu0] = 1.050000000000e+00",
                      "@m.xlow.msky130_fd_pr__nfet_01v8[mulu0] = 0.000000000000e+00")
    assert any("no analysis has set up" in problem for problem in devices.check_log(log, expected_of_case()))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def curve(gate, threshold):
    """A drain current with a soft onset and a degrading mobility, in A."""
    over = 0.05 * np.log1p(np.exp((gate - threshold) / 0.05))
    return 1e-4 * over / (1 + 0.8 * over)


def test_threshold_moves_with_the_curve():
    gate = np.round(np.arange(0, 1.6 + 1e-9, 0.01), 10)
    first, _ = devices.threshold(gate, curve(gate, 0.5))
    second, _ = devices.threshold(gate, curve(gate, 0.53))
    assert second - first == pytest.approx(0.03, abs=0.001)
    assert 0.45 < first < 0.55


def test_threshold_fails_on_a_peak_at_the_sweep_end_or_a_garbled_sweep():
    gate = np.round(np.arange(0, 1.6 + 1e-9, 0.01), 10)
    with pytest.raises(DeviceError, match="end of the sweep"):
        devices.threshold(gate, np.exp(gate))
    current = curve(gate, 0.5)
    current[40] = math.nan
    with pytest.raises(DeviceError, match="finite"):
        devices.threshold(gate, current)


def test_guard_holds_just_inside_and_fails_just_past_three_millivolts():
    def sweep(vth):
        return devices.Sweep((), (), (), 1.0, 1.0, vth, 1.0)

    up, down = Step(NFET, "threshold", 0.03), Step(NFET, "threshold", -0.03)
    assert devices.guard(sweep(0.7), {up: sweep(0.7 + 0.0271), down: sweep(0.7 - 0.0329)}) == []
    problems = devices.guard(sweep(0.7), {up: sweep(0.7 + 0.0269), down: sweep(0.7 - 0.0331)})
    assert len(problems) == 2
    assert len(devices.guard(sweep(0.7), {up: sweep(0.7 - 0.03)})) == 1


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(Exception):
        devices.sweep_of(tmp_path / "absent.raw", NFET, 1.6)
    (tmp_path / "garbled.raw").write_bytes(b"Title: nothing\nPlotname: garbled\n")
    with pytest.raises(Exception):
        devices.sweep_of(tmp_path / "garbled.raw", NFET, 1.6)


# ------------------------------------------------------------------------------
# Ranking and agreement
# ------------------------------------------------------------------------------

def test_ranks_follow_the_values_in_both_orders():
    assert devices.ranks({"a": 0.05, "b": 0.02}) == {"a": 1, "b": 2}
    assert devices.ranks({"a": 0.02, "b": 0.05}) == {"a": 2, "b": 1}


def test_tied_values_share_a_rank():
    found = devices.ranks({"a": 0.004, "b": 0.0039, "c": 0.001}, tolerance=0.00025)
    assert found == {"a": 1, "b": 1, "c": 3}
    assert devices.ranks({"a": 0.004, "b": 0.0037}, tolerance=0.00025) == {"a": 1, "b": 2}


def test_ranks_refuse_a_garbled_value():
    with pytest.raises(DeviceError, match="cannot rank"):
        devices.ranks({"a": math.nan, "b": 0.1})


def test_agreement_just_inside_and_just_past_its_limits():
    assert devices.agreement(0.0104, 0.0100) == (True, False)
    assert devices.agreement(0.0106, 0.0100) == (False, False)
    assert devices.agreement(0.0094, 0.0100) == (False, False)
    assert devices.agreement(0.0017, 0.0008, 0.001) == (True, True)
    assert devices.agreement(0.0019, 0.0008, 0.001) == (False, True)
    with pytest.raises(DeviceError):
        devices.agreement(math.nan, 0.01)


def test_a_step_that_did_nothing_never_agrees_without_a_floor():
    assert devices.agreement(0.0, 0.0) == (False, False)
    assert devices.agreement(0.001, 0.0) == (False, False)
    assert devices.agreement(0.0, 0.0, 0.001) == (True, True)


def test_a_nominal_at_the_limit_in_one_mode_alone_is_a_miss():
    import dataclasses as data

    @data.dataclass
    class Found:
        height: float
        bound:  bool

    chosen, step = "target", Step(PFET, "width", 0.05)
    found = {("session", "ss_125C_1v60", chosen, devices.NOMINAL): Found(1.6, True),
             ("session", "ss_125C_1v60", chosen, step):            Found(1.6, True),
             ("direct",  "ss_125C_1v60", chosen, devices.NOMINAL): Found(1.2, False),
             ("direct",  "ss_125C_1v60", chosen, step):            Found(1.21, False)}
    original = devices.subject
    devices.subject = lambda value: value
    try:
        comparisons, notes = devices.compare_immunity(found, {"ss_125C_1v60": [chosen]})

        # Both at the limit is a note, not a miss
        for key in list(found):
            if key[0] == "direct":
                found[key] = Found(1.6, True)
        both, both_notes = devices.compare_immunity(found, {"ss_125C_1v60": [chosen]})
    finally:
        devices.subject = original
    assert len(comparisons) == 1 and not comparisons[0].passed and not notes
    assert both == [] and len(both_notes) == 1


def test_a_step_at_the_limit_takes_the_limit_as_its_height():
    import dataclasses as data

    @data.dataclass
    class Found:
        height: float
        bound:  bool

    step = Step(PFET, "width", 0.05)
    found = {("direct", "c", "t", devices.NOMINAL): Found(1.5, False), ("direct", "c", "t", step): Found(1.6, True)}
    table = devices.immunity_table(found, "direct", "c", "t")
    assert table[step][0] == pytest.approx(0.1)


def test_a_miss_gives_its_pending_row():
    item = devices.Comparison("ss_125C_1v60", "o21ai_2/A1/high", Step(PFET, "width", 0.05), -0.005324, -0.00625,
                              5, 4, False, False, "V")
    assert not item.passed
    assert item.row("R") == ("attribution:ss_125C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:width+5%  Delta -5.324 mV "
                             "against -6.25 mV direct, beyond the 5 %; rank 5 against 4 direct, run R.")


def test_pending_rows_are_read_and_a_garbled_or_missing_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nplan:cell:x  Not built.\nattribution:c/s/k  Delta off, run R.\n")
    assert devices.listed(path) == {"attribution:c/s/k"}
    path.write_text("attribution:c/s/k\n")
    with pytest.raises(DeviceError, match="line 1"):
        devices.listed(path)
    with pytest.raises(DeviceError, match="missing"):
        devices.listed(tmp_path / "absent")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def fake(thresholds, calls):
    def fails(heights):
        calls.append(heights)
        return {key: [height >= thresholds[key] for height in tried] for key, tried in heights.items()}
    return fails


def test_search_finds_each_immunity_within_the_resolution():
    thresholds = {"low": 0.73456, "high": 1.31}
    found = devices.search(list(thresholds), fake(thresholds, []), 1.6)
    for key, value in thresholds.items():
        assert value <= found[key].height < value + devices.RESOLUTION
        assert not found[key].bound


def test_search_marks_a_key_that_never_fails_as_a_bound():
    found = devices.search(["never"], fake({"never": 2.0}, []), 1.6)
    assert found["never"] == Immunity(1.6, True)


def test_guided_search_costs_a_step_less_and_survives_a_guide_that_misses():
    thresholds = {"near": 0.9, "above": 1.2, "below": 0.4}
    calls = []
    found = devices.search(list(thresholds), fake(thresholds, calls), 1.6,
                           guides={"near": 0.91, "above": 0.9, "below": 0.9})
    for key, value in thresholds.items():
        assert value <= found[key].height < value + devices.RESOLUTION
    unguided = []
    devices.search(["near"], fake(thresholds, unguided), 1.6)
    steps = sum("near" in call for call in calls)
    assert steps < len(unguided)


def test_search_refuses_a_pass_above_a_failure_and_a_missing_answer():
    def odd(heights):
        return {key: [height > 0.5 and height < 1.0 for height in tried] for key, tried in heights.items()}

    with pytest.raises(DeviceError, match="passes above"):
        devices.search(["odd"], odd, 1.6)
    with pytest.raises(DeviceError, match="no answer"):
        devices.search(["lost"], lambda heights: {}, 1.6)


def test_least_side_state_is_chosen_in_both_orders_and_ties_keep_the_first():
    cell = cells.cell("o21ai_2")
    first, second = noise.sets_of(cell, "B1", (noise.REGION["low"],))[:2]
    for low, high, expected in ((0.90, 0.95, first), (0.95, 0.90, second), (0.90, 0.90, first)):
        found = {("session", "c", first, devices.NOMINAL): Immunity(low, False),
                 ("session", "c", second, devices.NOMINAL): Immunity(high, False)}
        assert devices.least_states(found, "c", [first, second]) == [expected]


# ------------------------------------------------------------------------------
# Margin loss
# ------------------------------------------------------------------------------

def test_loss_terms_by_hand():
    # A 1.6 mV loss; heating lowers |Vth| by 16.2 mV and raises u0 by 2 %
    sensitivities = {"nfet |Vth|": 1.216, "nfet u0": -0.605}
    changes = {"nfet |Vth|": -0.0162, "nfet u0": 0.02}
    terms, remainder = devices.loss_terms(0.0016, sensitivities, changes)
    assert terms[0] == ("nfet |Vth|", pytest.approx(0.0196992))
    assert terms[1] == ("nfet u0", pytest.approx(0.0121))
    assert remainder == pytest.approx(0.0016 - 0.0196992 - 0.0121)


def test_a_term_that_raises_the_immunity_enters_negative():
    terms, _ = devices.loss_terms(0.0, {"pfet |Vth|": 0.065}, {"pfet |Vth|": -0.0448})
    assert terms[0][1] == pytest.approx(0.065 * 0.0448)
    terms, _ = devices.loss_terms(0.0, {"pfet |Vth|": -0.065}, {"pfet |Vth|": -0.0448})
    assert terms[0][1] < 0
    with pytest.raises(DeviceError, match="no change"):
        devices.loss_terms(0.0, {"pfet u0": 1.0}, {})


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def device_runs(tmp_path_factory):
    build = tmp_path_factory.mktemp("devices") / "build"
    engine = runner.Runner(build=build, jobs=1, echo=lambda text: None)
    corner = kit.corner("ss_125C_1v60")
    sizes = [(NFET, 0.65, 0.15), (PFET, 1.0, 0.15)]
    return devices.device_study([corner], sizes, engine, probe_corner=corner), engine, corner


def test_width_step_against_the_square_law_slope(device_runs):
    # Id = k W/L (Vgs - Vth)^2, so dId/dW = Id/W and a 5 % step moves Ion by 5 %
    found, _, _ = device_runs
    sweeps = found["sweeps"]["ss_125C_1v60", NFET, 0.65, 0.15]
    step = Step(NFET, "width", 0.05)
    hand = sweeps[step.base].ion * 0.05
    simulated = sweeps[step].ion - sweeps[step.base].ion
    assert 0.7 * hand < simulated < 1.3 * hand


def test_pfet_shift_raises_its_vth_and_lowers_its_drive(device_runs):
    found, _, _ = device_runs
    sweeps = found["sweeps"]["ss_125C_1v60", PFET, 1.0, 0.15]
    nominal = sweeps[devices.NOMINAL]
    up, down = sweeps[Step(PFET, "threshold", 0.03)], sweeps[Step(PFET, "threshold", -0.03)]
    assert up.vth > nominal.vth + 0.015 > nominal.vth - 0.015 > down.vth
    assert up.ion < nominal.ion < down.ion


def test_nfet_guard_holds_and_pfet_guard_fails_on_the_models_own_response(device_runs):
    # The pfet_01v8_hvt model moves its extracted |Vth| by about 24 mV for a
    # 30 mV delvto step, so its threshold shift is reported as not run
    found, _, _ = device_runs
    checked = devices.guards(found["sweeps"])
    assert checked["ss_125C_1v60", NFET, 0.65, 0.15] == []
    assert len(checked["ss_125C_1v60", PFET, 1.0, 0.15]) == 2


def test_delvto_on_the_instance_line_is_ignored(device_runs):
    found, _, _ = device_runs
    for flavour in (NFET, PFET):
        assert found["probe"][flavour]["ignored"]


def test_nfet_study_agrees_with_its_direct_decks(device_runs):
    found, _, _ = device_runs
    comparisons = devices.compare_ions(found["sweeps"], found["direct"], {
        key: not problems for key, problems in devices.guards(found["sweeps"]).items()})
    nfet = [item for item in comparisons if item.subject.startswith("nfet")]
    assert len(nfet) == 7 and all(item.passed for item in nfet)


def test_a_session_with_a_reset_after_the_shift_is_refused(device_runs):
    _, engine, corner = device_runs
    built = devices.idvg_session(corner, NFET, 0.65, 0.15, [devices.NOMINAL, Step(NFET, "threshold", 0.03)],
                                 engine.build)
    marker = f"echo {devices.MARKER} point-001.raw"
    assert built.batch.deck.count(marker) == 1
    faulty = runner.Batch(built.batch.deck.replace(marker, "reset\n" + marker), built.batch.rawfiles,
                          built.batch.stops, built.batch.vectors, built.batch.label, built.batch.scale)
    paths = engine.run([faulty], "reset fault")
    with pytest.raises(DeviceError, match="point-001.raw"):
        devices.require_log(paths[0], built.expected, faulty.label)


def test_instance_steps_never_reset_and_size_steps_reset_after_their_parameters(device_runs):
    _, engine, corner = device_runs
    steps, _ = devices.steps_of(NFET, [(0.65, 0.15)], "ss")
    instances = [step for step in [devices.NOMINAL, *steps] if not step.session]
    sizes = [step for step in steps if step.session]
    text = devices.idvg_session(corner, NFET, 0.65, 0.15, instances, engine.build).batch.deck
    assert "reset" not in text.split() and "alterparam" not in text
    lines = devices.idvg_session(corner, NFET, 0.65, 0.15, sizes, engine.build).batch.deck.splitlines()
    resets = [at for at, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 3 and all(lines[at - 1].startswith("alterparam length_1=") for at in resets)
    with pytest.raises(DeviceError, match="sessions"):
        devices.idvg_session(corner, NFET, 0.65, 0.15, [devices.NOMINAL, sizes[1]], engine.build)


def test_a_sweep_that_stops_short_is_refused(device_runs):
    _, engine, corner = device_runs
    built = devices.idvg_direct(corner, NFET, 0.65, 0.15, devices.NOMINAL, engine.build)
    short = runner.Batch(built.batch.deck.replace("dc vgate 0 1.6 0.01", "dc vgate 0 1.2 0.01"),
                         built.batch.rawfiles, built.batch.stops, built.batch.vectors, built.batch.label,
                         built.batch.scale)
    with pytest.raises(runner.RunError, match="stops at 1.2 V of 1.6 V"):
        engine.run([short], "short sweep")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_ci_mode_refuses_more_than_one_corner(capsys):
    assert cli.main(["devices", "--ci", "--corner", "ss_125C_1v60", "--corner", "ss_150C_1v60"]) == 2
    assert "one corner" in capsys.readouterr().err


def test_a_flavour_the_netlists_lack_fails_before_any_run(capsys):
    assert cli.main(["devices", "--flavour", "nfet_nokit", "--cell", "o21ai_2", "--pin", "A1"]) == 1
    assert "no device of flavour sky130_fd_pr__nfet_nokit" in capsys.readouterr().err


def test_a_shipped_corner_is_refused(capsys):
    assert cli.main(["devices", "--corner", "ss_100C_1v60", "--cell", "o21ai_2", "--pin", "A1"]) == 1
    assert "new corners only" in capsys.readouterr().err


def test_the_study_takes_the_noise_cells_of_the_main_library_alone(monkeypatch):
    seen = {}

    def study(corners, flavours, names, pins, work, run, reference=True):
        seen["names"] = list(names)
        raise DeviceError("stopped after the cells were chosen")
    monkeypatch.setattr(devices, "study", study)
    assert cli.main(["devices", "--jobs", "1"]) == 1
    assert seen["names"] == [name for name in noise.CELLS if name in cells.BUILT]
    assert cells.cell("ebufn_2").name not in seen["names"]

# ==============================================================================
# test_noise_second.py
# Noise immunity and one propagated height against a second, hand-written deck
# ==============================================================================

import concurrent.futures
import pathlib

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.kit import netlist
from robustmargin.methods import noise, search
from robustmargin.spice import decks, rawfile, runner

from test_coarse_step import run_deck as run_measured_deck

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "noise" / "glitch.sp"

CORNER = "ss_125C_1v60"
HEADER = "ss_100C_1v60"
PIN    = "B1"
VDD    = 1.6
LEVEL  = VDD / 2

# The options and temperature written literally in the hand-written deck,
# the noise decks' own, ten times tighter than the timing decks'
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
TEMP    = 125

# The second deck's own choices, apart from the project's: a later glitch
# start, a fiftieth of the width as maximum step and a long window
START     = 50e-12
STEPS     = 50
TAIL      = 1e-9
WORKERS   = 2

# At 0.0345238 pF no side state fails below vdd at this width, so both sides
# must call it a bound; 0.00415474 pF is bisected on all three side states
IMMUNITY_WIDTH = 0.2
BOUND_LOAD     = 0.0345238
IMMUNITY_LOAD  = 0.00415474
RESOLUTION     = 0.001

BUMP_WIDTH  = 0.2
BUMP_HEIGHT = 0.6
BUMP_LOAD   = 0.00415474
BUMP_SIDE   = (("A1", 1), ("A2", 0))


# ------------------------------------------------------------------------------
# The second deck
# ------------------------------------------------------------------------------

def deck_text(models, cell_netlist, side, width, height, load):
    levels = dict(side)
    width = width * 1e-9
    return DECK.read_text().format(
        title="second noise deck", models=models, netlist=cell_netlist,
        start=f"{START:.9g}", peak_time=f"{START + width:.9g}", end=f"{START + 2 * width:.9g}",
        height=f"{height:.9g}", a1=f"{VDD * levels['A1']:g}", a2=f"{VDD * levels['A2']:g}",
        load=f"{load * 1e-12:.9g}", step=f"{width / STEPS:.9g}", stop=f"{START + 2 * width + TAIL:.9g}",
        maximum=f"{width / STEPS:.9g}", output_option="")


def run_deck(folder, text):
    """The rawfile plot of one ngspice -b run."""
    return run_measured_deck(folder, text)[1]


def output_dip(plot):
    """The largest sample of vdd less the output, in V."""
    return float(np.max(VDD - plot["v(y)"].real))


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    root = tmp_path_factory.mktemp("second")
    build = root / "build"
    corner = kit.corner(CORNER)

    # The hand-written deck states these literally
    assert (corner.process, corner.temp, corner.vdd) == ("ss", TEMP, VDD)
    assert noise.OPTIONS == OPTIONS and decks.OPTIONS != OPTIONS
    text = DECK.read_text()
    assert f".temp {TEMP}\n" in text and f".option {OPTIONS}\n" in text

    cell = cells.cell("o21ai_2")
    assert tuple(netlist.read(cell.name).ports) == ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y")
    bench = noise.Bench(corner, kit.header(HEADER), build)
    engine = runner.Runner(build=build, jobs=WORKERS, echo=lambda text: None)
    return {"root": root, "bench": bench, "engine": engine,
            "sets": [side for side in noise.sets_of(cell, PIN) if side.region.name == "low"],
            "models": kit.model_file(corner.process, build),
            "netlist": netlist.write(cell.name, build / "netlists")}


# ------------------------------------------------------------------------------
# Immunity
# ------------------------------------------------------------------------------

def own_immunity(setup, side, load, folder):
    """(least failing height, whether vdd never failed) by bisection, one ngspice run a step."""
    runs = 0

    def fails(height):
        nonlocal runs
        runs += 1
        plot = run_deck(folder / f"run-{runs:02d}",
                        deck_text(setup["models"], setup["netlist"], side.side.levels, IMMUNITY_WIDTH, height, load))
        return bool(np.min(plot["v(y)"].real) <= LEVEL)

    if not fails(VDD):
        return VDD, True
    low, high = 0.0, VDD
    while high - low >= RESOLUTION:
        middle = (low + high) / 2
        if fails(middle):
            high = middle
        else:
            low = middle
    return high, False


def test_immunity_agrees_with_second_bisection(setup):
    sets = setup["sets"]
    assert len(sets) == 3
    keys = [(side, IMMUNITY_WIDTH, load) for load in (BOUND_LOAD, IMMUNITY_LOAD) for side in sets]
    found = noise.search(keys, setup["bench"], setup["engine"])

    def second(key):
        side, _, load = key
        return own_immunity(setup, side, load, setup["root"] / f"{side.side.label}-{load:g}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        theirs = dict(zip(keys, pool.map(second, keys)))
    for key in keys:
        print(f"{key[0].label} {key[1]:g} ns {key[2]:g} pF: project {found[key]}, second {theirs[key]}")

    # Both call the heavy load a bound on every side state
    for side in sets:
        assert found[side, IMMUNITY_WIDTH, BOUND_LOAD] == search.Immunity(VDD, True)
        assert theirs[side, IMMUNITY_WIDTH, BOUND_LOAD] == (VDD, True)

    # The light load is bisected on every side state, and each state's own
    # immunity agrees with the second bisection of the same state
    ours = [found[side, IMMUNITY_WIDTH, IMMUNITY_LOAD] for side in sets]
    second_values = [theirs[side, IMMUNITY_WIDTH, IMMUNITY_LOAD] for side in sets]
    assert not any(entry.bound for entry in ours) and not any(bound for _, bound in second_values)
    for entry, (value, _) in zip(ours, second_values):
        assert entry.height == pytest.approx(value, abs=2 * RESOLUTION)

    # The states lie far enough apart that a table taking another state's
    # immunity would be told from its own
    heights = sorted(entry.height for entry in ours)
    print("immunity by side state: "
          + ", ".join(f"{side.side.text} {entry.height:.6f} V" for side, entry in zip(sets, ours)))
    assert all(upper - lower > 4 * RESOLUTION for lower, upper in zip(heights, heights[1:]))
    assert [entry.height for entry in ours] == [noise.immunity_table(side, [IMMUNITY_WIDTH], [IMMUNITY_LOAD], found)
                                                ["values"][0][0] for side in sets]


# ------------------------------------------------------------------------------
# Propagated height
# ------------------------------------------------------------------------------

def test_propagated_height_agrees_with_second_deck(setup):
    side = next(side for side in setup["sets"] if side.side.levels == BUMP_SIDE)
    key = (BUMP_WIDTH, BUMP_HEIGHT, BUMP_LOAD)
    bump = noise.simulate([(side, [key])], setup["bench"], setup["engine"], "second")[side, key]

    plot = run_deck(setup["root"] / "bump", deck_text(setup["models"], setup["netlist"], BUMP_SIDE, *key))
    time, vin, vout = plot["time"].real, plot["v(b1)"].real, plot["v(y)"].real

    # The deck is the point meant: the glitch peaks where written and the
    # output is back at its rail at the end of the window
    assert np.max(vin) == pytest.approx(BUMP_HEIGHT, abs=1e-6)
    assert time[np.argmax(vin)] == pytest.approx(START + BUMP_WIDTH * 1e-9, abs=1e-15)
    assert vout[0] == pytest.approx(VDD, abs=1e-3) and vout[-1] == pytest.approx(VDD, abs=1e-3)

    dip = output_dip(plot)
    overshoot = float(np.max(vout - VDD))
    print(f"propagated height: project {bump.height:.6f} V, second {dip:.6f} V "
          f"(overshoot above vdd {overshoot:.6f} V)")
    assert not bump.failed and bump.complete
    tolerance = max(0.001, 0.01 * dip)

    # The tolerance tells a factor of 2 and the bump toward the own rail apart
    assert dip > 4 * tolerance and abs(overshoot - dip) > 4 * tolerance
    assert bump.height == pytest.approx(dip, abs=tolerance)

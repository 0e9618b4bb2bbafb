# ==============================================================================
# test_no_bump.py
# The no-bump rule and bump widths at the resolution floor
# ==============================================================================

import math

import numpy as np
import pytest

from robustmargin import cells, kit, measure
from robustmargin.methods import noise
from robustmargin.measure import CoarseTrace, MeasureError, OpenBump
from robustmargin.methods.noise import NoiseError

VDD   = 1.6
LEVEL = VDD / 2
PS    = 1e-12
NS    = 1e-9

# A Gaussian bump 0.2 ns wide at half height, sampled at a twentieth of that
# width as the noise deck steps a 0.2 ns glitch
FWHM  = 200 * PS
SIGMA = FWHM / (2 * math.sqrt(2 * math.log(2)))
STEP  = FWHM / noise.STEPS_A_WIDTH


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

def floor():
    return noise.FLOOR


def piecewise(corners, samples=3001):
    """A trace sampled every ps through piecewise-linear corners given as (ps, volts)."""
    time = np.arange(samples) * PS
    at, volts = zip(*corners)
    return time, np.interp(time, np.array(at) * PS, volts)


def triangle(peak, half_base=100, apex=1000, samples=3001):
    """An excursion from 0 V with its apex on a sample, half_base ps each side."""
    return piecewise([(0, 0.0), (apex - half_base, 0.0), (apex, peak), (apex + half_base, 0.0), (samples - 1, 0.0)],
                     samples)


def gaussian(peak, step=STEP, offset=0.37, span=2 * NS):
    """An excursion from 0 V of a Gaussian bump, its centre offset by a share of a step from a sample."""
    time = np.arange(0.0, span, step)
    centre = time[time.size // 2] + offset * step
    return time, peak * np.exp(-((time - centre) ** 2) / (2 * SIGMA ** 2))


def gaussian_width(peak):
    """Time above the higher of half the peak and the floor, by hand."""
    if peak < floor():
        return 0.0
    level = max(peak / 2, floor())
    return 2 * SIGMA * math.sqrt(2 * math.log(peak / level))


def vertex_by_hand(time, excursion, at):
    """The top of the quadratic through sample at and its two neighbours."""
    a, b, c = np.polyfit(time[at - 1:at + 2] / PS, excursion[at - 1:at + 2], 2)
    return c - b * b / (4 * a)


def on_rail(excursion, rest):
    """An output resting at rest (0 or 1) that moves toward the other rail."""
    return VDD - excursion if rest else excursion


# ------------------------------------------------------------------------------
# Peak against the floor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rest", [0, 1], ids=["low output", "high output"])
def test_peak_just_below_the_floor_is_no_bump(rest):
    time, excursion = triangle(floor() * (1 - 1e-6))
    assert measure.bump(time, excursion, 0.0, 1, floor()) == (0.0, 0.0, 0)
    bump = noise.judge_output(time, on_rail(excursion, rest), VDD, rest, LEVEL)
    assert bump == noise.Bump(False, 0.0, 0.0, 0, True)
    assert bump.resolved


@pytest.mark.parametrize("rest", [0, 1], ids=["low output", "high output"])
def test_peak_just_above_the_floor_is_a_bump_by_hand(rest):
    # Level at the floor, within one sample of the apex, so the width lies on
    # the parabola through the apex and its neighbours, peak - slope * t^2 / ps
    # with the slope peak / 100 ps: 2 * sqrt((peak - floor) * 100 ps^2 / peak)
    peak = floor() * (1 + 1e-6)
    time, excursion = triangle(peak)
    bump = noise.judge_output(time, on_rail(excursion, rest), VDD, rest, LEVEL)
    assert (bump.failed, bump.complete, bump.coarse, bump.samples) == (False, True, False, 1)
    assert bump.height == pytest.approx(peak, rel=1e-9)
    assert bump.width == pytest.approx(2 * math.sqrt((peak - floor()) / peak * 100) * 1e-3, rel=1e-6)
    assert not bump.resolved


def test_default_floor_of_judge_output_is_the_floor():
    time, excursion = triangle(floor() * (1 - 1e-6))
    assert noise.judge_output(time, excursion, VDD, 0, LEVEL).height == 0.0
    assert noise.judge_output(time, excursion, VDD, 0, LEVEL, floor() * (1 - 2e-6)).height > 0.0


@pytest.mark.parametrize("rest", [0, 1], ids=["low output", "high output"])
@pytest.mark.parametrize("end", [0.8, 0.999], ids=["tail at 0.8 of the peak", "tail at the peak"])
def test_bump_below_the_floor_whose_tail_outlasts_the_window_is_no_bump(rest, end):
    # Up to 0.9 of the floor at 1 ns, then still near the peak at the trace's end
    peak = 0.9 * floor()
    time, excursion = piecewise([(0, 0.0), (900, 0.0), (1000, peak), (3000, end * peak)])
    assert measure.bump(time, excursion, 0.0, 1, floor()) == (0.0, 0.0, 0)
    assert noise.judge_output(time, on_rail(excursion, rest), VDD, rest, LEVEL) == noise.Bump(False, 0.0, 0.0, 0, True)


@pytest.mark.parametrize("rest", [0, 1], ids=["low output", "high output"])
@pytest.mark.parametrize("share", [3.0, 1.5], ids=["level at half the peak", "level at the floor"])
def test_bump_above_the_floor_whose_tail_outlasts_the_window_is_incomplete(rest, share):
    # The tail ends 1 % above the level, max(peak / 2, floor)
    peak = share * floor()
    level = max(peak / 2, floor())
    time, excursion = piecewise([(0, 0.0), (900, 0.0), (1000, peak), (3000, 1.01 * level)])
    vertex = vertex_by_hand(time, excursion, 1000)
    assert vertex == pytest.approx(peak, rel=2e-3)
    with pytest.raises(OpenBump) as raised:
        measure.bump(time, excursion, 0.0, 1, floor())
    assert raised.value.peak == pytest.approx(vertex, rel=1e-9)
    bump = noise.judge_output(time, on_rail(excursion, rest), VDD, rest, LEVEL)
    assert (bump.failed, bump.complete, bump.coarse) == (False, False, False)
    assert bump.height == pytest.approx(vertex, rel=1e-9) and math.isnan(bump.width)
    assert not bump.resolved


def test_tail_just_below_the_floor_ends_a_bump_between_one_and_two_floors():
    # The level is the floor, above half the peak, so a tail at 0.99 of the
    # floor is over. The trace is above the floor for 100 / 3 ps on the way up
    # and 2000 * 0.5 / 0.51 ps on the way down.
    peak = 1.5 * floor()
    time, excursion = piecewise([(0, 0.0), (900, 0.0), (1000, peak), (3000, 0.99 * floor())])
    height, width, samples = measure.bump(time, excursion, 0.0, 1, floor())
    assert height == pytest.approx(vertex_by_hand(time, excursion, 1000), rel=1e-9)
    by_hand = (100 / 3 + 2000 * 0.5 / 0.51) * PS
    assert width == pytest.approx(by_hand, rel=1e-6)
    assert samples in (1993, 1994)


@pytest.mark.parametrize("first, second", [(4.0, 2.5), (2.5, 4.0)], ids=["larger first", "larger second"])
def test_larger_of_two_bumps_decides_in_both_orders(first, second):
    # Triangles of 100 ps half base at 800 and 2000 ps, in floors
    time, excursion = piecewise([(0, 0.0), (700, 0.0), (800, first * floor()), (900, 0.0), (1900, 0.0),
                                 (2000, second * floor()), (2100, 0.0), (3000, 0.0)])
    height, width, _ = measure.bump(time, excursion, 0.0, 1, floor())
    assert height == pytest.approx(4.0 * floor(), rel=1e-9)
    assert width == pytest.approx(100 * PS, rel=1e-6)


# ------------------------------------------------------------------------------
# Width at the floor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 0.37], ids=["centre on a sample", "centre between samples"])
def test_width_at_the_floor_tends_to_zero(offset):
    # A peak within about 1e-5 of the floor may fall below it on the
    # parabola, which then gives the limit, 0, itself
    excesses = [1e-4, 1e-5, 1e-6, 1e-7]
    widths = [measure.bump(*gaussian(floor() * (1 + excess), offset=offset), 0.0, 1, floor())[1]
              for excess in excesses]
    assert widths[0] > 0.0 and widths[-1] < 0.1 * PS
    assert all(later <= earlier for earlier, later in zip(widths, widths[1:])), widths
    for excess, width in zip(excesses, widths):
        assert width <= gaussian_width(floor() * (1 + excess)) + noise.allowed_width(0.0) * NS


def family():
    """Peaks from 0.99 of the floor to 2.5 floors: below the floor in 0.1 % steps, then a geometric excess from 1e-7."""
    return floor() * np.concatenate([np.arange(0.99, 1.0, 0.001), 1 + np.geomspace(1e-7, 1.5, 3000)])


@pytest.mark.parametrize("offset", [0.0, 0.37], ids=["centre on a sample", "centre between samples"])
def test_width_rises_without_a_step_through_the_floor(offset):
    # The hand width rises with the peak all the way to twice the floor. A
    # drop from one peak to the next, or a rise of more than the hand width's
    # own rise and the 2 ps width bound, is a step.
    peaks = family()
    measured = [measure.bump(*gaussian(peak, offset=offset), 0.0, 1, floor())[1] for peak in peaks]
    expected = [gaussian_width(peak) for peak in peaks]
    assert measured[0] == 0.0 and measured[-1] == pytest.approx(FWHM, rel=1e-3)

    # Neighbouring peaks
    for at in range(1, len(peaks)):
        step = measured[at] - measured[at - 1]
        rise = expected[at] - expected[at - 1] + noise.allowed_width(0.0) * NS
        assert -1e-15 <= step <= rise, (f"width steps from {measured[at - 1] / PS:.3f} ps to {measured[at] / PS:.3f} ps "
                                        f"between peaks of 1 + {peaks[at - 1] / floor() - 1:.3e} and "
                                        f"1 + {peaks[at] / floor() - 1:.3e} floors (by hand {expected[at - 1] / PS:.3f} "
                                        f"and {expected[at] / PS:.3f} ps)")


@pytest.mark.parametrize("share", [2.0, 2.0001, 2.5, 4.0, 50.0])
def test_width_is_the_full_width_at_half_height_from_twice_the_floor(share):
    time, excursion = gaussian(share * floor())
    height, width, _ = measure.bump(time, excursion, 0.0, 1, floor())
    assert (height, width) == pytest.approx(measure.glitch(time, excursion, 0.0, 1), rel=1e-12)


def test_width_below_twice_the_floor_is_less_than_the_full_width_at_half_height():
    time, excursion = gaussian(1.999 * floor())
    assert measure.bump(time, excursion, 0.0, 1, floor())[1] < measure.glitch(time, excursion, 0.0, 1)[1]


@pytest.mark.parametrize("share", [1.5, 3.0], ids=["level at the floor", "level at half the peak"])
def test_gaussian_width_by_hand_on_each_side_of_twice_the_floor(share):
    # 1.5 floors: 2 * SIGMA * sqrt(2 * ln 1.5), 152.97 ps; 3 floors: the full
    # width at half height, 200 ps. Sampled every ps.
    time, excursion = gaussian(share * floor(), step=PS)
    height, width, _ = measure.bump(time, excursion, 0.0, 1, floor())
    by_hand = 2 * SIGMA * math.sqrt(2 * math.log(share if share < 2 else 2))
    assert by_hand == pytest.approx((152.966 if share < 2 else 200.0) * PS, rel=1e-5)
    assert height == pytest.approx(share * floor(), rel=1e-6)
    assert width == pytest.approx(by_hand, rel=1e-4)


@pytest.mark.parametrize("share, by_hand", [(1.5, 200 / 3), (3.0, 100.0)],
                         ids=["level at the floor", "level at half the peak"])
def test_triangle_width_by_hand_on_each_side_of_twice_the_floor(share, by_hand):
    # 200 ps at the base: 200 * (1 - 1 / 1.5) ps above the floor, 100 ps above half of 3 floors
    time, excursion = triangle(share * floor())
    height, width, _ = measure.bump(time, excursion, 0.0, 1, floor())
    assert height == pytest.approx(share * floor(), rel=1e-9)
    assert width == pytest.approx(by_hand * PS, rel=1e-9)


# ------------------------------------------------------------------------------
# Parabola peak between samples
# ------------------------------------------------------------------------------

def parabola_cap(excess, step=10 * PS, half_base=100 * PS):
    """A parabolic cap of 0 V at half_base each side, its vertex midway between two samples."""
    peak = floor() * (1 + excess)
    curvature = peak / half_base ** 2
    time = np.arange(0.0, 1 * NS, step)
    vertex = 0.5 * NS + step / 2
    return time, np.maximum(peak - curvature * (time - vertex) ** 2, 0.0), peak, curvature


def test_peak_above_the_floor_with_every_sample_below_it_gives_the_parabolas_width():
    # The two samples 5 ps either side of the vertex lie 0.25 % below the
    # peak, so under the floor
    time, excursion, peak, curvature = parabola_cap(1e-3)
    assert excursion.max() < floor() < peak
    height, width, samples = measure.bump(time, excursion, 0.0, 1, floor())
    by_hand = 2 * math.sqrt((peak - floor()) / curvature)
    assert by_hand == pytest.approx(6.3214 * PS, rel=1e-4)
    assert (height, width, samples) == (pytest.approx(peak, rel=1e-9), pytest.approx(by_hand, rel=1e-6), 0)

    bump = noise.judge_output(time, VDD - excursion, VDD, 1, LEVEL)
    assert (bump.failed, bump.complete, bump.samples) == (False, True, 0)
    assert bump.width == pytest.approx(by_hand / NS, rel=1e-6)
    assert not bump.resolved


def test_parabola_peak_below_the_floor_is_no_bump():
    time, excursion, peak, _ = parabola_cap(-1e-4)
    assert peak < floor()
    assert measure.bump(time, excursion, 0.0, 1, floor()) == (0.0, 0.0, 0)


# ------------------------------------------------------------------------------
# Coarse traces
# ------------------------------------------------------------------------------

def spike(largest):
    """One sample at largest, its neighbours at 0 and at a fortieth, so that the parabola overshoots."""
    time = np.array([0.0, 10, 20, 21, 200, 400]) * PS
    return time, np.array([0.0, 0.0, largest, largest / 40, 0.0, 0.0])


@pytest.mark.parametrize("largest, coarse", [(0.30, False), (0.40, True)], ids=["vertex below", "vertex above"])
def test_spike_is_decided_on_its_parabola_peak(largest, coarse):
    # The vertex lies 2.97 times above the sample: below the floor at 0.3 of
    # the floor, above it at 0.4
    time, excursion = spike(largest * floor())
    vertex = vertex_by_hand(time, excursion, 2)
    assert vertex / (largest * floor()) == pytest.approx(2.96876, rel=1e-5)
    assert (vertex >= floor()) == coarse
    if coarse:
        with pytest.raises(CoarseTrace):
            measure.bump(time, excursion, 0.0, 1, floor())
        bump = noise.judge_output(time, VDD - excursion, VDD, 1, LEVEL)
        assert (bump.failed, bump.complete, bump.coarse) == (False, False, True)
    else:
        assert measure.bump(time, excursion, 0.0, 1, floor()) == (0.0, 0.0, 0)
        assert noise.judge_output(time, VDD - excursion, VDD, 1, LEVEL) == noise.Bump(False, 0.0, 0.0, 0, True)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def garbled(kind):
    """A bump of 3 floors, spoilt in one way."""
    time, excursion = triangle(3 * floor())
    if kind == "missing time":
        return None, excursion
    if kind == "empty":
        return np.array([]), np.array([])
    if kind == "two samples":
        return time[:2], excursion[:2]
    if kind == "nan in time":
        time[1500] = math.nan
    elif kind == "nan in values":
        excursion[1000] = math.nan
    elif kind == "inf in values":
        excursion[0] = math.inf
    elif kind == "time falls":
        time[1500], time[1501] = time[1501], time[1500]
    elif kind == "time repeats":
        time[1501] = time[1500]
    elif kind == "unequal lengths":
        return time, excursion[:-1]
    return time, excursion


KINDS = ["missing time", "empty", "two samples", "nan in time", "nan in values", "inf in values", "time falls",
         "time repeats", "unequal lengths"]


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_trace_raises_in_the_measure(kind):
    time, excursion = garbled(kind)
    with pytest.raises(MeasureError):
        measure.bump(time, excursion, 0.0, 1, floor())


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_trace_raises_in_the_judge(kind):
    time, excursion = garbled(kind)
    with pytest.raises(NoiseError):
        noise.judge_output(time, excursion, VDD, 0, LEVEL)


def test_time_as_text_raises_in_the_measure():
    with pytest.raises(MeasureError):
        measure.bump(["0", "1p", "2p"], [0.0, 0.01, 0.0], 0.0, 1, floor())


@pytest.mark.parametrize("bad", [0.0, -1e-3, -0.0, math.nan, math.inf, None, "1m"])
def test_floor_of_zero_or_below_or_garbled_raises(bad):
    time, excursion = triangle(3 * floor())
    with pytest.raises(MeasureError, match="floor"):
        measure.bump(time, excursion, 0.0, 1, bad)
    with pytest.raises(NoiseError, match="floor"):
        noise.judge_output(time, excursion, VDD, 0, LEVEL, bad)


@pytest.mark.parametrize("direction", [0, 2, "up", None])
def test_direction_other_than_one_way_or_the_other_raises(direction):
    time, excursion = triangle(3 * floor())
    with pytest.raises(MeasureError, match="direction"):
        measure.bump(time, excursion, 0.0, direction, floor())


def test_bump_above_the_level_at_the_trace_start_raises():
    time, excursion = piecewise([(0, 3 * floor()), (100, 3 * floor()), (200, 0.0), (3000, 0.0)])
    with pytest.raises(MeasureError, match="start"):
        measure.bump(time, excursion, 0.0, 1, floor())
    with pytest.raises(NoiseError, match="cannot be measured"):
        noise.judge_output(time, excursion, VDD, 0, LEVEL)


# ------------------------------------------------------------------------------
# A peak not yet reached
# ------------------------------------------------------------------------------

def test_excursion_still_rising_at_the_window_end_is_not_taken_as_no_bump():
    # The output climbs through the end of the window and is at 0.9 of the
    # floor there. Its largest sample is the last one, with no vertex around
    # it, so the trace holds no peak to judge against the floor and must run
    # again with a longer window.
    time, excursion = piecewise([(0, 0.0), (2000, 0.0), (3000, 0.9 * floor())])
    assert np.argmax(excursion) == excursion.size - 1
    bump = noise.judge_output(time, VDD - excursion, VDD, 1, LEVEL)
    assert not bump.complete, f"a trace still rising at its end gave {bump}"


# ------------------------------------------------------------------------------
# Retries in the simulation loop
# ------------------------------------------------------------------------------

def write_rawfile(path, vectors):
    """A binary rawfile of one real plot, in ngspice's layout."""
    names = list(vectors)
    points = len(vectors[names[0]])
    kinds = {"time": "time"}
    lines = ["Title: robustmargin stand-in plot", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{at}\t{name}\t{kinds.get(name, 'voltage')}" for at, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], float) for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return path


class Engine:
    """Stands in for the runner: each rawfile holds an output sampled every ps up to its batch's stop time."""

    def __init__(self, build, excursion):
        self.build, self.excursion, self.stops = build, excursion, []

    def run(self, batches, stage, keep_going=False):
        found = []
        for batch in batches:
            paths = []
            for name, stop in zip(batch.rawfiles, batch.stops):
                self.stops.append(stop)
                time = np.arange(0.0, stop + PS / 2, PS)
                path = self.build / f"run-{len(self.stops):02d}-{name}"
                paths.append(write_rawfile(path, {"time": time, "v(in)": np.zeros_like(time),
                                                  "v(out)": VDD - self.excursion(time)}))
            found.append(tuple(paths))
        return found


WIDTH, HEIGHT, LOAD = 0.2, 0.5, 0.001


def retry_setup(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    bench = noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), tmp_path)
    chosen = next(entry for entry in noise.sets_of(cells.cell("o21ai_2"), "B1") if entry.region.name == "low")
    assert chosen.output_rest == 1 and bench.vdd == VDD
    return bench, chosen


def stops_by_hand(tries):
    """Stop times of the first run and each retry, the tail doubled each time."""
    first = noise.first_tail(WIDTH, LOAD, cells.cell("o21ai_2").drive)
    return [(noise.START_NS + 2 * WIDTH + first * 2 ** at) * NS for at in range(tries)]


def slow_tail(peak):
    """A dip to peak at 0.1 ns that is still 0.99 of the peak at 100 ns."""
    return lambda time: np.interp(time, [0.0, 0.02 * NS, 0.1 * NS, 100 * NS], [0.0, 0.0, peak, 0.99 * peak])


def test_sub_floor_bump_whose_tail_outlasts_every_window_is_no_bump_without_a_retry(tmp_path):
    bench, chosen = retry_setup(tmp_path)
    engine = Engine(tmp_path, slow_tail(0.9 * floor()))
    found = noise.simulate([(chosen, [(WIDTH, HEIGHT, LOAD)])], bench, engine, "no bump")
    assert found == {(chosen, (WIDTH, HEIGHT, LOAD)): noise.Bump(False, 0.0, 0.0, 0, True)}
    assert engine.stops == pytest.approx(stops_by_hand(1), rel=1e-6)


def test_bump_above_the_floor_whose_tail_outlasts_every_window_raises_after_the_retries(tmp_path):
    bench, chosen = retry_setup(tmp_path)
    engine = Engine(tmp_path, slow_tail(1.1 * floor()))
    with pytest.raises(NoiseError, match="is not over after"):
        noise.simulate([(chosen, [(WIDTH, HEIGHT, LOAD)])], bench, engine, "open bump")
    assert len(engine.stops) == noise.RETRIES + 1
    assert engine.stops == pytest.approx(stops_by_hand(noise.RETRIES + 1), rel=1e-6)


def test_bump_above_the_floor_that_ends_in_a_longer_window_is_kept(tmp_path):
    # A dip of 3 floors from 0.1 to 2.0 ns, deepest at 0.3 ns: above half its
    # height from 0.2 to 1.15 ns, so over in the second window and not in the
    # first. The parabola's vertex lies a little above the corner, and the
    # width at half of it spans 1.9 ns * (1 - vertex / (2 * peak)).
    bench, chosen = retry_setup(tmp_path)
    peak = 3 * floor()
    excursion = lambda time: np.interp(time, [0.0, 0.1 * NS, 0.3 * NS, 2.0 * NS, 100 * NS], [0.0, 0.0, peak, 0.0, 0.0])
    engine = Engine(tmp_path, excursion)
    found = noise.simulate([(chosen, [(WIDTH, HEIGHT, LOAD)])], bench, engine, "longer window")
    assert engine.stops == pytest.approx(stops_by_hand(2), rel=1e-6)
    assert stops_by_hand(2)[0] < 1.15 * NS < stops_by_hand(2)[1]

    # Bump of the second window
    time = np.arange(0.0, engine.stops[-1] + PS / 2, PS)
    vertex = vertex_by_hand(time, excursion(time), 300)
    assert vertex == pytest.approx(peak, rel=1e-3)
    bump = found[chosen, (WIDTH, HEIGHT, LOAD)]
    assert (bump.failed, bump.complete) == (False, True)
    assert bump.height == pytest.approx(vertex, rel=1e-9)
    assert bump.width == pytest.approx(1.9 * (1 - vertex / (2 * peak)), rel=1e-6)


def test_floor_lies_below_the_heights_own_bound():
    # A height entry next to a no-bump entry steps by up to the floor, which
    # the playback's 15 mV must hold with room to spare
    assert noise.FLOOR < noise.BOUND_VOLTS and noise.BOUND_VOLTS - noise.FLOOR >= 0.002

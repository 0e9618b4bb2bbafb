# ==============================================================================
# measure.py
# Crossings, delay, slew, charge and glitch measures
# ==============================================================================

import dataclasses
import math

import numpy as np


THRESHOLD_KEYS = {
    "input_rise":      "input_threshold_pct_rise",
    "input_fall":      "input_threshold_pct_fall",
    "output_rise":     "output_threshold_pct_rise",
    "output_fall":     "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


class MeasureError(ValueError):
    pass


class CoarseTrace(MeasureError):
    """A peak that the samples around it do not resolve."""


class OpenBump(MeasureError):
    """An excursion still above its level at the end of the trace."""

    def __init__(self, message, peak):
        super().__init__(message)
        self.peak = peak


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Thresholds:
    input_rise:      float
    input_fall:      float
    output_rise:     float
    output_fall:     float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate:          float

    def __post_init__(self):
        for field in THRESHOLD_KEYS:
            percent = _number(getattr(self, field), f"threshold {field}")
            if not 0.0 < percent < 100.0:
                raise MeasureError(f"threshold {field} is {percent} %, "
                                   f"outside 0 to 100 %")
            object.__setattr__(self, field, percent)
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_{edge}")
            upper = getattr(self, f"slew_upper_{edge}")
            if not lower < upper:
                raise MeasureError(f"slew thresholds of the {edge} edge are "
                                   f"{lower} % and {upper} %, the lower one "
                                   f"must be below the upper one")
        derate = _number(self.derate, "slew derate")
        if not derate > 0.0:
            raise MeasureError(f"slew derate is {derate}, it must be above 0")
        object.__setattr__(self, "derate", derate)

    @classmethod
    def from_header(cls, header):
        """Thresholds from a Liberty header's conventions."""
        for name in ("thresholds", "slew_derate"):
            if not hasattr(header, name):
                raise MeasureError(f"header has no {name}")
        values = {}
        for field, key in THRESHOLD_KEYS.items():
            if key not in header.thresholds:
                raise MeasureError(f"header has no {key}")
            values[field] = header.thresholds[key]
        return cls(derate=header.slew_derate, **values)

    def slew_levels(self, rising):
        """Lower and upper slew thresholds of an edge, in percent."""
        if rising:
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasureError(f"{what} is {number}")
    return number


def _array(values, what):
    try:
        array = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{what} has {array.ndim} dimensions, one "
                           f"expected")
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{what} holds {array[bad[0]]} at sample "
                           f"{bad[0]}")
    return array


def _trace(time, values, what="values"):
    time   = _array(time, "time")
    values = _array(values, what)
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} samples, {what} has "
                           f"{values.size}")
    steps = np.flatnonzero(np.diff(time) <= 0.0)
    if steps.size:
        index = steps[0]
        raise MeasureError(f"time does not increase at sample {index + 1} "
                           f"({time[index]} s to {time[index + 1]} s)")
    return time, values


def _window(time, start, end):
    start = time[0] if start is None else _number(start, "window start")
    end   = time[-1] if end is None else _number(end, "window end")
    if start > end:
        raise MeasureError(f"window starts at {start} s after its end at "
                           f"{end} s")
    return start, end


def _inside(time, at, what):
    at = _number(at, what)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{what} {at} s lies outside the trace, "
                           f"{time[0]} s to {time[-1]} s")
    return at


def _edge(rising):
    return "rising" if rising else "falling"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Every time the trace passes level in the given direction."""
    time, values = _trace(time, values)
    level        = _number(level, "level")

    before, after = values[:-1], values[1:]
    if rising:
        index = np.flatnonzero((before < level) & (level <= after))
    else:
        index = np.flatnonzero((before > level) & (level >= after))

    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, values, level, rising, start=None, end=None,
             which="first"):
    """The first or last crossing of level inside [start, end]."""
    if which not in ("first", "last"):
        raise MeasureError(f"which is '{which}', 'first' or 'last' expected")
    times      = crossings(time, values, level, rising)
    start, end = _window(np.asarray(time, dtype=np.float64), start, end)

    found = times[(times >= start) & (times <= end)]
    if found.size == 0:
        raise MeasureError(f"no {_edge(rising)} crossing of {level} V "
                           f"between {start} s and {end} s")
    return float(found[0] if which == "first" else found[-1])


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def delay(time, vin, vout, vdd, input_rising, output_rising, thresholds,
          start=None, end=None):
    """Input threshold crossing to output threshold crossing."""
    vdd = _number(vdd, "vdd")
    if not vdd > 0.0:
        raise MeasureError(f"vdd is {vdd} V, it must be above 0")
    _trace(time, vin, "input")
    _trace(time, vout, "output")

    # Input crossing
    percent    = (thresholds.input_rise if input_rising
                  else thresholds.input_fall)
    input_time = crossing(time, vin, vdd * percent / 100.0, input_rising,
                          start, end, "last")

    # Output crossing
    # The output is searched over the whole window, not only after the
    # input crossing, because a slow input ramp can let the output cross
    # first and the delay is then negative.
    percent     = (thresholds.output_rise if output_rising
                   else thresholds.output_fall)
    output_time = crossing(time, vout, vdd * percent / 100.0, output_rising,
                           start, end, "first")
    return output_time - input_time


def transition(time, vout, vdd, rising, thresholds, start=None, end=None):
    """Liberty slew of an output edge."""
    vdd = _number(vdd, "vdd")
    if not vdd > 0.0:
        raise MeasureError(f"vdd is {vdd} V, it must be above 0")
    lower, upper = thresholds.slew_levels(rising)

    # Threshold order by edge
    if rising:
        first, second = lower, upper
    else:
        first, second = upper, lower

    # Threshold times
    first_time  = crossing(time, vout, vdd * first / 100.0, rising, start,
                           end)
    second_time = crossing(time, vout, vdd * second / 100.0, rising,
                           first_time, end)
    return (second_time - first_time) / thresholds.derate


def current_fall(time, vin, current, vdd, input_rising, thresholds, share,
                 start, end=None):
    """Input threshold crossing to where a current has fallen to a share of its value at start.

    The fall ends at the last time the current's magnitude passes the share
    on its way down, so a current that dips and comes back is followed to
    its final fall. A fall before the input crossing gives a negative delay.
    """
    vdd   = _number(vdd, "vdd")
    share = _number(share, "share")
    if not vdd > 0.0:
        raise MeasureError(f"vdd is {vdd} V, it must be above 0")
    if not 0.0 < share < 1.0:
        raise MeasureError(f"share is {share}, it must lie between 0 and 1")
    time, vin     = _trace(time, vin, "input")
    time, current = _trace(time, current, "current")
    start         = _inside(time, start, "current start")
    _, end        = _window(time, start, end)

    # Current at the start
    standing = float(np.interp(start, time, current))
    if standing == 0.0:
        raise MeasureError(f"the current is 0 at {start} s, so no share of it can be measured")
    ratio = np.abs(current / standing)
    if float(np.interp(end, time, ratio)) >= share:
        raise MeasureError(f"the current is still {float(np.interp(end, time, ratio)):.4g} of its value at "
                           f"{start} s at the window's end, {end} s")

    # Input crossing and the current's last fall through the share
    percent    = (thresholds.input_rise if input_rising
                  else thresholds.input_fall)
    input_time = crossing(time, vin, vdd * percent / 100.0, input_rising,
                          start, end, "last")
    fall_time  = crossing(time, ratio, share, False, start, end, "last")
    return fall_time - input_time


def ramp_time(slew, thresholds, rising):
    """Full 0 to 100 % time of a straight ramp with a given table slew."""
    slew = _number(slew, "slew")
    if not slew > 0.0:
        raise MeasureError(f"slew is {slew} s, it must be above 0")
    lower, upper = thresholds.slew_levels(rising)
    return slew * thresholds.derate / ((upper - lower) / 100.0)


# ------------------------------------------------------------------------------
# Charge and settling
# ------------------------------------------------------------------------------

def charge(time, current, start, end):
    """Trapezoidal integral of current from start to end."""
    time, current = _trace(time, current, "current")
    start = _inside(time, start, "charge start")
    end   = _inside(time, end, "charge end")
    if start > end:
        raise MeasureError(f"charge starts at {start} s after its end at "
                           f"{end} s")

    inner  = (time > start) & (time < end)
    points = np.concatenate(([start], time[inner], [end]))
    values = np.concatenate(([np.interp(start, time, current)],
                             current[inner],
                             [np.interp(end, time, current)]))
    return float(np.sum(np.diff(points) * (values[:-1] + values[1:]) / 2.0))


def settled(time, values, target, tolerance, at):
    """Whether the trace lies within tolerance of target at a time."""
    time, values = _trace(time, values)
    target    = _number(target, "target")
    tolerance = _number(tolerance, "tolerance")
    if tolerance < 0.0:
        raise MeasureError(f"tolerance is {tolerance} V, it must not be "
                           f"negative")
    at = _inside(time, at, "settling time")
    return bool(abs(np.interp(at, time, values) - target) <= tolerance)


# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------

def _parabola(time, excursion, index):
    """(peak, curvature, time of the peak) of the parabola through the samples around index.

    At either end of the trace, or where the samples bend upward, the sample
    itself is the peak and the curvature is 0.
    """
    if index == 0 or index == excursion.size - 1:
        return float(excursion[index]), 0.0, float(time[index])

    time_before, time_peak, time_after    = time[index - 1:index + 2]
    value_before, value_peak, value_after = excursion[index - 1:index + 2]
    slope_before = (value_peak - value_before) / (time_peak - time_before)
    slope_after  = (value_after - value_peak) / (time_after - time_peak)
    curvature    = (slope_after - slope_before) / (time_after - time_before)
    if not curvature < 0.0:
        return float(value_peak), 0.0, float(time_peak)
    slope_peak = slope_before + curvature * (time_peak - time_before)
    return (float(value_peak - slope_peak ** 2 / (4.0 * curvature)), float(curvature),
            float(time_peak - slope_peak / (2.0 * curvature)))


def _vertex(time, excursion, index):
    """Peak of the parabola through the samples around index."""
    return _parabola(time, excursion, index)[0]


def glitch(time, values, rail, direction):
    """Peak excursion from rail and full width at half height."""
    time, values = _trace(time, values)
    rail         = _number(rail, "rail")
    if direction not in (1, -1):
        raise MeasureError(f"direction is {direction!r}, +1 or -1 expected")
    if time.size < 3:
        raise MeasureError(f"a glitch needs three samples, the trace has "
                           f"{time.size}")

    # Peak
    # A trace that never passes the rail in this direction has no
    # excursion, which is a measured height of 0 and not a failure.
    excursion = direction * (values - rail)
    index     = int(np.argmax(excursion))
    if excursion[index] <= 0.0:
        return 0.0, 0.0
    height = float(_vertex(time, excursion, index))
    half   = height / 2.0
    if excursion[index] < half:
        raise CoarseTrace(f"the parabola peak {height} V is above twice the "
                           f"largest sample {excursion[index]} V at "
                           f"{time[index]} s, the trace is too coarse")

    # Half-height crossings
    left = np.flatnonzero((excursion[:index] < half)
                          & (half <= excursion[1:index + 1]))
    right = index + np.flatnonzero((excursion[index:-1] > half)
                                   & (half >= excursion[index + 1:]))
    if left.size == 0 or right.size == 0:
        side = "start" if left.size == 0 else "end"
        raise MeasureError(f"the excursion is above half height "
                           f"({half} V) at the trace's {side}, so its width "
                           f"cannot be measured")
    rise = crossings(time[left[-1]:left[-1] + 2],
                     excursion[left[-1]:left[-1] + 2], half, True)[0]
    fall = crossings(time[right[0]:right[0] + 2],
                     excursion[right[0]:right[0] + 2], half, False)[0]
    return height, float(fall - rise)


def bump(time, values, rail, direction, floor):
    """(peak, width, samples) of an excursion from rail, with no bump below the floor.

    A peak below the floor is no bump, (0, 0, 0), whatever the trace does
    after it. Otherwise the width is the time spent above half the peak or
    above the floor, whichever is higher, so it equals the full width at
    half height from twice the floor up and falls to 0 at the floor without
    a step. Samples counts the samples at or above that level.
    """
    time, values = _trace(time, values)
    rail         = _number(rail, "rail")
    floor        = _number(floor, "floor")
    if not floor > 0.0:
        raise MeasureError(f"floor is {floor} V, it must be above 0")
    if direction not in (1, -1):
        raise MeasureError(f"direction is {direction!r}, +1 or -1 expected")
    if time.size < 3:
        raise MeasureError(f"a bump needs three samples, the trace has {time.size}")

    # Peak, decided alone. A trace still rising at its end at half the floor
    # or more has not shown its peak yet.
    excursion               = direction * (values - rail)
    index                   = int(np.argmax(excursion))
    largest                 = float(excursion[index])
    peak, curvature, centre = _parabola(time, excursion, index)
    if index == excursion.size - 1 and largest >= floor / 2.0:
        raise OpenBump(f"the excursion still rises at the trace's end, {time[-1]} s, at {largest} V", largest)
    if peak < floor:
        return 0.0, 0.0, 0
    if largest < peak / 2.0:
        raise CoarseTrace(f"the parabola peak {peak} V is above twice the largest sample {largest} V at "
                          f"{time[index]} s, the trace is too coarse")
    level = max(peak / 2.0, floor)
    if excursion[-1] >= level:
        raise OpenBump(f"the excursion is still above {level} V at the trace's end, {time[-1]} s", peak)

    # Level crossings on either side of the peak. Next to the peak they lie
    # on the parabola, so that the width does not step where a sample passes
    # the level.
    spread = math.sqrt((peak - level) / -curvature) if curvature < 0.0 else 0.0
    if largest < level:
        return peak, 2.0 * spread, 0
    below = np.flatnonzero(excursion[:index] < level)
    if below.size == 0:
        raise MeasureError(f"the excursion is above {level} V at the trace's start, so its width cannot be measured")
    before = int(below[-1])
    after  = index + int(np.flatnonzero(excursion[index:] < level)[0])
    rise = centre - spread if before == index - 1 and curvature < 0.0 else _between(time, excursion, before, level)
    fall = centre + spread if after == index + 1 and curvature < 0.0 else _between(time, excursion, after - 1, level)
    return peak, float(fall - rise), int(np.count_nonzero(excursion[before + 1:after] >= level))


def _between(time, values, index, level):
    """The time at which a straight line from sample index to the next meets level."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))

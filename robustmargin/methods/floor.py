# ==============================================================================
# floor.py
# Resolution floor of the output bump
# ==============================================================================

import dataclasses
import functools
import math
import re

import numpy as np

from robustmargin import cells, kit, measure
from robustmargin.methods import noise, timing
from robustmargin.spice import decks, rawfile

COARSE_STEP    = 0.05
COARSE_STEPS   = 20
AXIS_POINTS    = 4
DENSE_BELOW    = 0.0005
DENSE_ABOVE    = 0.020
DENSE_HEIGHTS  = 8
RETRIES        = 4
FAIL_SHARE     = 0.5
LEAST_FLOOR    = 0.001
FLOOR_STEP     = 0.0001
NEAREST        = 20
REPORT         = cells.ROOT / "reports" / "floor.md"

STATUSES = ("over", "not over", "unresolved", "failed")

# The study's loads are the shipped indexes, which lie below a three-state
# output's own capacitance at the hot corners, so its cells are those whose
# outputs always drive
CELLS = tuple(name for name in noise.CELLS if not cells.cell(name).enable)

# The earlier studies of the floor, each of which found a floor set by bumps
# whose width moved with reltol, as (run, reltol, tighter reltol, points,
# floor in V)
EARLIER = (
    ("2026-12-20T16:38Z 35a32eb", 1e-3, 1e-4, "three widths and loads of the grids committed then", 0.0169),
    ("2026-12-20T16:51Z 35a32eb-dirty", 1e-4, 1e-5, "five widths and loads of the grids committed then", 0.0124),
    ("2026-12-20T20:54Z 4b17f73", 1e-4, 1e-5, "five starting widths and five shipped loads", 0.0145),
)

# The probe series at the points that set those floors, run outside the
# studies, as (point, ((reltol, peak in V, width in ns), ...))
PROBES = (
    ("ss_125C_1v60 xnor2_1 B A1 high 0.2375 ns 0.0005 pF 0.72 V",
     ((1e-3, 10.41e-3, 0.0395), (1e-4, 7.74e-3, 0.0754), (1e-5, 7.54e-3, 0.0788), (1e-6, 7.54e-3, 0.0788))),
    ("ss_150C_1v60 xnor2_1 A B1 below_low 0.1075 ns 0.0005 pF 1.52 V",
     ((1e-4, 12.320e-3, 0.0669), (1e-5, 12.291e-3, 0.1019), (1e-6, 12.283e-3, 0.1019), (1e-7, 12.281e-3, 0.1019))),
    ("ss_150C_1v60 xnor2_1 B A1 above_high 0.07 ns 0.0005 pF 0.88 V",
     ((1e-4, 14.470e-3, 0.0584), (1e-5, 14.446e-3, 0.0652), (1e-6, 14.439e-3, 0.0652), (1e-7, 14.436e-3, 0.0652))),
)


class FloorError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Testbench at another reltol
# ------------------------------------------------------------------------------

def reltol_of(text):
    """The one reltol of a simulator options string."""
    found = re.findall(r"\breltol=(\S+)", text)
    if len(found) != 1:
        raise FloorError(f"the deck options {text!r} hold {len(found)} reltol settings, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FloorError(f"the deck options hold reltol={found[0]}, which is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise FloorError(f"the deck options hold reltol={found[0]}, which is not a positive tolerance")
    return value


def power(value):
    """A reltol as written in the deck, 1e-4 rather than 0.0001 or 1e-04."""
    mantissa, exponent = f"{value:.6e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def options(reltol):
    """The noise decks' simulator options with reltol replaced, unchanged where they already hold it."""
    if reltol_of(noise.OPTIONS) == reltol:
        return noise.OPTIONS
    return re.sub(r"\breltol=\S+", f"reltol={power(reltol)}", noise.OPTIONS)


# The project's setting is that of the noise decks, not of the timing decks
PROJECT_RELTOL = reltol_of(noise.OPTIONS)
TIGHT_RELTOL   = float(f"{PROJECT_RELTOL / 10:.12g}")
RELTOLS        = (PROJECT_RELTOL, TIGHT_RELTOL)


class Bench(noise.Bench):
    """The noise testbench, its deck unchanged but for reltol."""

    def __init__(self, corner, header, build, reltol):
        super().__init__(corner, header, build)
        self.reltol  = reltol
        self.options = options(reltol)

    def render(self, template, cell, driven, side, title, lines, saved, fields=None):
        return super().render(template, cell, driven, side, title, lines, saved,
                              (fields or {}) | {"keeper": "", "options": self.options})


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    """One glitch on one set: width in ns, load in pF and height in V."""
    corner:    str
    noise_set: noise.Set
    width:     float
    load:      float
    height:    float

    @property
    def series(self):
        return (self.corner, self.noise_set, self.width, self.load)

    @property
    def label(self):
        return (f"{self.corner} {self.noise_set.label} {self.width:g} ns {self.load:g} pF "
                f"{self.height:g} V")


def axis_points(values):
    """The first, quarter, middle, three-quarter and last value of a committed axis, by index.

    Index k (n - 1) / 4 is rounded half up, so that the middle of an even
    count is its upper middle.
    """
    if not values:
        raise FloorError("a committed axis holds no value")
    last = len(values) - 1
    return tuple(dict.fromkeys(values[(2 * last * share + AXIS_POINTS) // (2 * AXIS_POINTS)]
                               for share in range(AXIS_POINTS + 1)))


def coarse_heights(vdd):
    return [timing.rounded(step * COARSE_STEP * vdd) for step in range(1, COARSE_STEPS + 1)]


def pins_without_grid(corner):
    """Input pins of the noise cells with no committed grid at the corner, which the study leaves out."""
    committed = noise.grids()
    return [f"{cells.cell(name).short} {pin}" for name in CELLS for pin in cells.cell(name).inputs
            if (name, corner, pin) not in committed]


def study_axes(cell, corner):
    """(widths, loads) of the study: the starting widths and the shipped loads, which no refinement moves."""
    return _study_axes(cell.name, corner.name)


@functools.cache
def _study_axes(cell, corner):
    shipped = kit.index_values(cell, kit.nearest_shipped(kit.corner(corner)).name)[1]
    return axis_points(noise.WIDTHS), axis_points([timing.rounded(value) for value in shipped])


def coarse_points(corner):
    """Every coarse point of the noise cells and pins with a committed grid at the corner."""
    committed = noise.grids()
    points = []
    for name in CELLS:
        cell = cells.cell(name)
        for pin in cell.inputs:
            if (cell.name, corner.name, pin) not in committed:
                continue
            widths, loads = study_axes(cell, corner)
            for chosen in noise.sets_of(cell, pin):
                for width in widths:
                    for load in loads:
                        for height in coarse_heights(corner.vdd):
                            points.append(Point(corner.name, chosen, width, load, height))
    if not points:
        raise FloorError(f"no noise cell has a committed grid at {corner.name}")
    return points


def dense_points(points, traces):
    """Eight heights inside each coarse interval whose peak passes from below 0.5 mV to above 20 mV.

    A failed output counts as a peak above 20 mV. The pass is taken in either
    direction of height, so that a peak that falls with height is sampled too.
    """
    series = {}
    for point in points:
        series.setdefault(point.series, []).append(point)
    found = []
    for chosen in series.values():
        chosen.sort(key=lambda point: point.height)
        for low, high in zip(chosen, chosen[1:]):
            peaks = [math.inf if traces[point].status == "failed" else traces[point].height for point in (low, high)]
            if min(peaks) < DENSE_BELOW and max(peaks) > DENSE_ABOVE:
                step = (high.height - low.height) / (DENSE_HEIGHTS + 1)
                found += [dataclasses.replace(low, height=timing.rounded(low.height + number * step))
                          for number in range(1, DENSE_HEIGHTS + 1)]
    return found


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Trace:
    """The output bump toward the other rail of one run, in V and ns, and the window after the glitch."""
    status: str
    height: float
    width:  float
    tail:   float

    def __post_init__(self):
        if self.status not in STATUSES:
            raise FloorError(f"trace status {self.status!r} is none of {', '.join(STATUSES)}")


def judge(time, vout, vdd, rest, tail):
    """The trace of an output resting at rest (0 or 1) after a glitch.

    A bump still above half its height at the end is not over, and its height
    is its largest sample. A peak that the samples do not resolve, or an
    output already above half the peak at the start, is unresolved.
    """
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    if (time.ndim != 1 or time.size < 3 or time.shape != vout.shape
            or not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout)))):
        raise FloorError(f"an output trace needs three finite samples, it has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise FloorError("the time of an output trace must rise")
    if rest not in (0, 1):
        raise FloorError(f"the output rests at {rest!r}, 0 or 1 expected")

    # Failure at half vdd
    level = FAIL_SHARE * vdd
    if np.any(vout <= level) if rest else np.any(vout >= level):
        return Trace("failed", math.nan, math.nan, tail)

    # Excursion toward the other rail
    rail, into = (vdd, -1) if rest else (0.0, +1)
    excursion = into * (vout - rail)
    peak = float(excursion.max())
    if peak <= 0:
        return Trace("over", 0.0, 0.0, tail)
    if excursion[-1] >= peak / 2:
        return Trace("not over", peak, math.nan, tail)

    try:
        height, width = measure.glitch(time, vout, rail, into)
    except measure.MeasureError:
        return Trace("unresolved", peak, math.nan, tail)
    return Trace("over", height, width * 1e9, tail)


def measure_point(path, point, bench, tail):
    plot = rawfile.read_one(path)
    for vector in ("time", "v(out)"):
        if vector not in plot.vectors:
            raise FloorError(f"{path} lacks {vector}")
    return judge(plot["time"].real, plot["v(out)"].real, bench.vdd, point.noise_set.output_rest, tail)


def simulate(work, engine, stage):
    """{(reltol, point): Trace} for [(bench, point)].

    A bump not over at the end of its window runs again with a window twice as
    long, at most four times, and one still not over is kept as not over.
    """
    planned = []
    for bench, point in work:
        if point.corner != bench.corner.name:
            raise FloorError(f"{point.label}: the testbench is at {bench.corner.name}")
        drive = cells.cell(point.noise_set.cell).drive
        planned.append((bench, point, noise.Glitch(point.width, point.height, point.load,
                                                   noise.first_tail(point.width, point.load, drive))))
    found, attempt = {}, 0
    while planned:

        # One deck a testbench, set and chunk. A set names no corner, so the
        # testbench is part of the key.
        groups = {}
        for bench, point, glitch in planned:
            groups.setdefault((bench, point.noise_set), []).append((point, glitch))
        batches, owners = [], []
        for (bench, chosen), members in groups.items():
            members.sort(key=lambda member: member[1].key)
            for part in timing.chunks(members):
                title = (f"robustmargin floor {bench.corner.name} {chosen.label} reltol {bench.reltol:g} "
                         f"{len(part)} points")
                batches.append(bench.deck(chosen, [glitch for _, glitch in part], title))
                owners.append((bench, part))
        paths = engine.run(batches, f"{stage}" + (f" retry {attempt}" if attempt else ""))

        # Traces and retries
        again = []
        for (bench, part), files in zip(owners, paths):
            for at, (point, glitch) in enumerate(part):
                trace = measure_point(files[at], point, bench, glitch.tail)
                if trace.status == "not over" and attempt < RETRIES:
                    again.append((bench, point, dataclasses.replace(glitch, tail=2 * glitch.tail)))
                else:
                    found[bench.reltol, point] = trace
        planned, attempt = again, attempt + 1
    return found


# ------------------------------------------------------------------------------
# Records and the floor
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Record:
    """One point at both reltols: status, height in V, width in ns and window in ns of each."""
    point:  str
    status: tuple
    height: tuple
    width:  tuple
    tail:   tuple

    @property
    def failed(self):
        return "failed" in self.status

    @property
    def peak(self):
        """The peak at the project's reltol, which classifies the record."""
        return self.height[0]

    @property
    def stable(self):
        if self.status != ("over", "over"):
            return False
        (height, tight_height), (width, tight_width) = self.height, self.width
        return (abs(height - tight_height) < noise.allowed_height(tight_height)
                and abs(width - tight_width) < noise.allowed_width(tight_width))


def record_of(point, project, tight):
    """The record of a point from its traces, the tight one None where the project's failed."""
    if tight is None:
        if project.status != "failed":
            raise FloorError(f"{point.label}: no run at reltol {TIGHT_RELTOL:g}")
        tight = Trace("failed", math.nan, math.nan, math.nan)
    traces = (project, tight)
    return Record(point.label, tuple(trace.status for trace in traces),
                  tuple(float(trace.height) for trace in traces), tuple(float(trace.width) for trace in traces),
                  tuple(float(trace.tail) for trace in traces))


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked(records):
    """The records that were not dropped, each checked for a garbled value."""
    if not records:
        raise FloorError("the study holds no record")
    kept = []
    for record in records:
        if not isinstance(record, Record):
            raise FloorError(f"{record!r} is not a record")
        fields = (record.status, record.height, record.width, record.tail)
        if not isinstance(record.point, str) or not record.point or any(not isinstance(field, tuple) or len(field) != 2
                                                                       for field in fields):
            raise FloorError(f"{record!r} needs a point and two values of each quantity")
        if any(status not in STATUSES for status in record.status):
            raise FloorError(f"{record.point}: status {record.status} is not known")
        if record.failed:
            continue
        for status, height, width, tail in zip(*fields):
            if not (finite(height) and height >= 0):
                raise FloorError(f"{record.point}: height {height!r} is not a finite height")
            if not (finite(tail) and tail > 0):
                raise FloorError(f"{record.point}: window {tail!r} is not a positive time")
            measured = finite(width) and width >= 0
            if measured != (status == "over"):
                raise FloorError(f"{record.point}: width {width!r} does not fit a trace {status}")
        kept.append(record)
    if not any(record.peak > 0 for record in kept):
        raise FloorError("the study holds no bump")
    return kept


def largest_unstable(records):
    """The unstable record of the largest peak, the first on a tie, or None."""
    found = None
    for record in checked(records):
        if not record.stable and (found is None or record.peak > found.peak):
            found = record
    return found


def floor_of(records):
    """The least stable peak above the largest unstable one, rounded up to 0.1 mV, at least 1 mV, in V."""
    kept = checked(records)
    worst = largest_unstable(kept)
    if worst is None:
        return LEAST_FLOOR
    above = [record.peak for record in kept if record.stable and record.peak > worst.peak]
    if not above:
        raise FloorError(f"no stable peak lies above the largest unstable one, {worst.peak * 1e3:.4f} mV at "
                         f"{worst.point}")

    # Rounded on the 0.1 mV count, so that a peak on the step keeps its value
    steps = math.ceil(round(min(above) / FLOOR_STEP, 6))
    return max(LEAST_FLOOR, timing.rounded(steps * FLOOR_STEP))


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(corner, engine, run):
    """The records of every point of the noise cells at one corner, dropped ones included."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    header = kit.header(kit.nearest_shipped(corner).name)
    project, tight = (Bench(corner, header, engine.build, reltol) for reltol in RELTOLS)
    engine.echo(f"run {run}: resolution floor at {corner.name}, reltol {power(PROJECT_RELTOL)} against "
                f"{power(TIGHT_RELTOL)}")

    # Coarse heights at the project's reltol
    coarse = coarse_points(corner)
    traces = simulate([(project, point) for point in coarse], engine, f"floor {corner.name} coarse")
    found = {point: traces[PROJECT_RELTOL, point] for point in coarse}

    # Dense heights, and the coarse ones at the tight reltol
    dense = [point for point in dense_points(coarse, found) if point not in found]
    work = [(project, point) for point in dense]
    work += [(tight, point) for point in coarse if found[point].status != "failed"]
    traces |= simulate(work, engine, f"floor {corner.name} dense and tight")

    # Dense heights at the tight reltol
    work = [(tight, point) for point in dense if traces[PROJECT_RELTOL, point].status != "failed"]
    traces |= simulate(work, engine, f"floor {corner.name} dense tight")

    return [record_of(point, traces[PROJECT_RELTOL, point], traces.get((TIGHT_RELTOL, point)))
            for point in sorted(coarse + dense, key=lambda point: (point.noise_set.label, point.width, point.load,
                                                                   point.height))]


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def counted(number, singular, plural):
    return f"{number} {singular if number == 1 else plural}"


def millivolts(value):
    return f"{value * 1e3:.4f}" if math.isfinite(value) else "-"


def picoseconds(value):
    return f"{value * 1e3:.1f}" if math.isfinite(value) else "-"


@functools.cache
@functools.cache
def corner_heights(corner):
    # Reading a corner takes milliseconds, too long for every record
    return tuple(coarse_heights(kit.corner(corner).vdd))


def dense(record):
    """Whether a record's height lies off the coarse heights of its corner."""
    corner, *_, height = label_axes(record.point)
    return not on_axis(height, corner_heights(corner))


def summary(records):
    """Counts of one corner's records, and its largest unstable record and floor."""
    kept = checked(records)
    return {"simulated": len(records), "dense": sum(dense(record) for record in records),
            "failed": sum(record.failed for record in records),
            "not over": sum("not over" in record.status for record in kept),
            "unresolved": sum("unresolved" in record.status for record in kept),
            "unstable": sum(not record.stable for record in kept), "kept": len(kept),
            "worst": largest_unstable(kept), "floor": floor_of(kept)}


def nearest(records, floor, count=NEAREST):
    """The count records nearest the floor below it and at or above it, in order of peak."""
    kept = sorted(checked(records), key=lambda record: record.peak)
    below = [record for record in kept if record.peak < floor][-count:]
    above = [record for record in kept if record.peak >= floor][:count]
    return below + above


# ------------------------------------------------------------------------------
# Limits of the study
# ------------------------------------------------------------------------------

def label_axes(label):
    """(corner, cell, pin, width in ns, load in pF, height in V) of a record's point."""
    words = label.split()
    if len(words) != 11 or (words[6], words[8], words[10]) != ("ns", "pF", "V"):
        raise FloorError(f"the point {label!r} does not read as corner, set, width, load and height")
    try:
        return words[0], words[1], words[2], float(words[5]), float(words[7]), float(words[9])
    except ValueError:
        raise FloorError(f"the point {label!r} holds a width, load or height that is not a number") from None


def on_axis(value, values):
    # Labels carry six digits, fewer than some committed loads
    return any(math.isclose(value, entry, rel_tol=1e-5) for entry in values)


def first_study_share(records):
    """The records at the first, middle and last width and load of the study's axes."""
    found = []
    for record in records:
        corner, cell, pin, width, load, _ = label_axes(record.point)
        try:
            axes = study_axes(cells.cell(cell), kit.corner(corner))
        except (cells.CellError, kit.KitError) as error:
            raise FloorError(f"{record.point}: {error}") from None
        chosen = [(values[0], values[len(values) // 2], values[-1]) for values in axes]
        if on_axis(width, chosen[0]) and on_axis(load, chosen[1]):
            found.append(record)
    return found


def peak_change(record):
    """The peak's move between the two reltols as a share of the peak at the tight one."""
    project, tight = record.height
    if tight == 0:
        return 0.0 if project == 0 else math.inf
    return abs(project - tight) / tight


def floor_or_none(records):
    """The floor of a share of the records, or None where no stable peak lies above its largest unstable one."""
    if not records:
        return None
    try:
        return floor_of(records)
    except FloorError:
        return None


def limits(records):
    """Figures of the study's three known limits over the kept records."""
    kept = checked(records)
    measured = [record for record in kept if record.status == ("over", "over")]

    # Height bound below its fixed part
    below = [record for record in measured if max(record.height) < noise.BOUND_VOLTS]
    stable_below = [record for record in below if record.stable]
    by_peak = [record for record in measured
               if abs(record.height[0] - record.height[1]) >= noise.allowed_height(record.height[1])]

    # Floor of the first study's widths and loads
    share = first_study_share(kept)

    # Traces not read
    unread = [record for record in kept if record.status != ("over", "over")]
    return {"kept": len(kept), "below": len(below), "unstable below": len(below) - len(stable_below),
            "largest change": max(stable_below, key=peak_change, default=None), "by peak": len(by_peak),
            "share": len(share), "share floor": floor_or_none(share), "share worst": largest_unstable(share),
            "unread": unread, "unread worst": max(unread, key=lambda record: record.peak, default=None),
            "floor read": floor_of(measured)}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def probe_rows(everything):
    """The probe series, with this run's figures of the same point where it ran at that reltol."""
    found = {record.point: record for record in everything}
    rows = []
    for point, series in PROBES:
        record = found.get(point)
        for reltol, height, width in series:
            here = record is not None and not record.failed and reltol in RELTOLS
            at = RELTOLS.index(reltol) if here else None
            rows.append(f"| {point} | {power(reltol)} | {height * 1e3:.2f} | {width * 1e3:.1f} "
                        f"| {millivolts(record.height[at]) if here else '-'} "
                        f"| {picoseconds(record.width[at]) if here else '-'} |")
    return rows


def report(by_corner, run, path=REPORT):
    """Writes the Markdown report of the studies, {corner: records}, and returns the overall floor."""
    if not by_corner:
        raise FloorError("no corner to report")
    summaries = {corner: summary(records) for corner, records in by_corner.items()}
    everything = [record for records in by_corner.values() for record in records]
    overall = summary(everything)
    pins = sorted({tuple(record.point.split()[1:3]) for record in everything})
    corners = ", ".join(by_corner)
    left_out = [f"{pin} at {corner}" for corner in by_corner for pin in pins_without_grid(corner)]
    project, tight, timing_reltol = power(PROJECT_RELTOL), power(TIGHT_RELTOL), power(reltol_of(decks.OPTIONS))

    lines = [
        "# Resolution floor of the output bump",
        "",
        f"This report is generated by robustmargin/methods/floor.py from run {run}. It gives the resolution floor of the "
        f"propagated noise bump at {corners}, measured on the noise cells.",
        "",
        "## 1 Reltol of the noise decks",
        "",
        f"The noise decks run at reltol {project} and the timing decks at reltol {timing_reltol}. The simulator "
        "options of both are given in the table below.",
        "",
        "| decks | options |",
        "|---|---|",
        f"| noise | `{noise.OPTIONS}` |",
        f"| timing | `{decks.OPTIONS}` |",
        "",
        "The noise decks were tightened twice, each time after a study of the floor found it set by bumps of "
        "xnor2_1 at 0.5 fF whose width moved with reltol. The earlier studies are given in the table below.",
        "",
        "| run | reltol | against | points | floor (mV) |",
        "|---|---|---|---|---|",
        *[f"| {name} | {power(loose)} | {power(tight_reltol)} | {points} | {value * 1e3:.1f} |"
          for name, loose, tight_reltol, points, value in EARLIER],
        "",
        "The probe series in the table below were run outside the studies, at the points that set those floors, "
        "with the maximum step at a twentieth of the glitch width. At reltol 1e-3 the first point's spike came out "
        "38 % high and half as wide, and at 1e-4 the second and third points, bumps of two lobes whose dip sits "
        "near half the peak, took widths 34 % and 10 % short of their value at tighter settings. From 1e-5 on the "
        "three points move by less than 0.1 % in width. The last two columns give the same point in this run. "
        "Peaks are in mV and widths in ps.",
        "",
        "| point | reltol | peak | width | peak in this run | width in this run |",
        "|---|---|---|---|---|---|",
        *probe_rows(everything),
        "",
        "## 2 Method",
        "",
        "Each point drives one input of a cell through the noise testbench with a symmetric triangular glitch and "
        "measures the output bump toward the other rail, its peak and its full width at half height. Every point "
        f"is simulated at reltol {project}, the setting of the noise decks, and at {tight}, with the same glitch, "
        "load, maximum step and first window. The two option strings differ in reltol alone. A bump still above "
        f"half its height at the end of its window runs again with a window twice as long, at most {RETRIES} "
        "times, and one still not over is recorded as not over. A point whose output crosses 50 % of vdd at "
        "either reltol is dropped.",
        "",
        "The points cover every side state and all four regions of each pin with a committed noise grid, at five "
        "widths of the starting width axis and five loads of the cell's shipped load axis, the first, the "
        "quarter, middle and three-quarter points and the last by index, so that a refinement of the grids does "
        "not move them. Glitch heights run from 0.05 vdd to vdd in steps of 0.05 vdd. "
        f"Where the peak at reltol {project} passes from below {DENSE_BELOW * 1e3:g} mV to above "
        f"{DENSE_ABOVE * 1e3:g} mV between two neighbouring heights, {DENSE_HEIGHTS} more heights are placed "
        "evenly inside that interval, and a failed output counts as a peak above it. The other widths and "
        "loads were not run.",
        "",
        f"A record is stable when both traces are over and both its peak and its width move by less than their "
        f"bounds between the two reltols, each bound taken on the value at reltol {tight}. The bounds "
        "are given in the table below.",
        "",
        "| quantity | bound |",
        "|---|---|",
        f"| peak | {noise.BOUND_PERCENT:g} % or {noise.BOUND_VOLTS * 1e3:g} mV, whichever is larger |",
        f"| width | {timing.BOUND_PERCENT:g} % or {timing.BOUND_NS * 1e3:g} ps, whichever is larger |",
        "",
        f"Records are classified by their peak at reltol {project}. The floor is the least stable peak "
        "above the largest unstable peak, rounded up to the next 0.1 mV, and never below 1 mV. A not over or "
        "unresolved trace makes its record unstable.",
        "",
        "## 3 Cells and points",
        "",
        f"The pins studied at {corners} are {', '.join(f'{cell} {pin}' for cell, pin in pins)}. "
        + (f"The noise pins left out for want of a committed grid are {', '.join(left_out)}. " if left_out else
           "Every input of the noise cells has a committed grid there. ")
        + "The table below "
        "gives the points of each corner. A trace is unresolved when the samples do not resolve its peak or when "
        "the output already lies above half the peak at the start.",
        "",
        "| corner | points simulated | dense heights | dropped, output failed | kept | not over | unresolved "
        "| unstable |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, found in [*summaries.items(), ("both", overall)]:
        lines.append(f"| {corner} | {found['simulated']} | {found['dense']} | {found['failed']} | {found['kept']} "
                     f"| {found['not over']} | {found['unresolved']} | {found['unstable']} |")

    lines += [
        "",
        "## 4 Floor",
        "",
        f"The table below gives the largest unstable peak at reltol {project}, its point and the floor of each "
        "corner and of both together. Peaks are in mV and widths in ps.",
        "",
        f"| corner | largest unstable peak (mV) | point | peak at {tight} | width at {project} | width at {tight} "
        "| floor (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, found in [*summaries.items(), ("both", overall)]:
        worst = found["worst"]
        if worst is None:
            lines.append(f"| {corner} | none | - | - | - | - | {found['floor'] * 1e3:.1f} |")
        else:
            lines.append(f"| {corner} | {millivolts(worst.peak)} | {worst.point} | {millivolts(worst.height[1])} "
                         f"| {picoseconds(worst.width[0])} "
                         f"| {picoseconds(worst.width[1])} | {found['floor'] * 1e3:.1f} |")

    floor = overall["floor"]
    lines += [
        "",
        "## 5 Records nearest the floor",
        "",
        f"The table below gives the {NEAREST} records nearest the floor of {floor * 1e3:.1f} mV on each side, in "
        "order of peak. Peaks are in mV and widths in ps, and a dash marks a width that was not measured.",
        "",
        f"| point | peak at {project} | width at {project} | peak at {tight} | width at {tight} | traces | stable |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in nearest(everything, floor):
        lines.append(f"| {record.point} | {millivolts(record.height[0])} | {picoseconds(record.width[0])} "
                     f"| {millivolts(record.height[1])} | {picoseconds(record.width[1])} "
                     f"| {' / '.join(record.status)} | {'yes' if record.stable else 'no'} |")

    # Unstable records above the minimum by series
    groups = {}
    for record in checked(everything):
        if not record.stable and record.peak >= LEAST_FLOOR:
            words = record.point.split()
            groups.setdefault(" ".join(words[:4] + words[5:9]), []).append(record)
    lines += [
        "",
        "## 6 Unstable records above 1 mV",
        "",
        f"The table below gives, for each cell, pin, side state, width and load, the number of unstable records "
        f"whose peak at reltol {project} is 1 mV or more, over all regions, and the largest of their peaks.",
        "",
        "| corner, cell, pin, side state, width and load | unstable records | largest peak (mV) |",
        "|---|---|---|",
    ]
    for name, members in sorted(groups.items(), key=lambda item: -max(record.peak for record in item[1])):
        lines.append(f"| {name} | {len(members)} | {millivolts(max(record.peak for record in members))} |")
    if not groups:
        lines.append("| none | 0 | - |")

    # Limits with this run's figures
    found = limits(everything)
    bound = noise.BOUND_VOLTS * 1e3
    change = found["largest change"]
    if change is None:
        largest = "None of them is stable."
    else:
        largest = (f"The largest peak change among the stable ones is {peak_change(change) * 100:.1f} %, from "
                   f"{millivolts(change.height[1])} mV at reltol {tight} to {millivolts(change.height[0])} mV at "
                   f"{project}, at {change.point}.")
    worst = found["share worst"]
    share_worst = ("holds no unstable record" if worst is None else
                   f"has its largest unstable peak of {millivolts(worst.peak)} mV at {worst.point}")
    if found["by peak"]:
        by_peak = (f"Over the whole run {counted(found['by peak'], 'record passes', 'records pass')} the peak "
                   "bound.")
    else:
        by_peak = ("Over the whole run no record passes the peak bound, so that every unstable record is "
                   "unstable by its width or by a trace not read.")
    if overall["dense"]:
        dense_text = (f"The dense rule added {counted(overall['dense'], 'height', 'heights')} in this run. Where "
                      "it added none, the heights near the floor are the coarse ones, 0.05 vdd apart.")
    else:
        dense_text = ("The dense rule added no height in this run, so that the heights near the floor are the "
                      "coarse ones, 0.05 vdd apart.")
    unread = found["unread"]
    if unread:
        unresolved = sum("unresolved" in record.status for record in unread)
        unread_text = (f"In this run {counted(len(unread), 'kept record holds', 'kept records hold')} such a "
                       f"trace, {unresolved} unresolved and {len(unread) - unresolved} not over. The largest of "
                       "their peaks "
                       f"is {millivolts(found['unread worst'].peak)} mV at {found['unread worst'].point}, and the "
                       f"floor without these records would be {found['floor read'] * 1e3:.1f} mV.")
    else:
        unread_text = "In this run no kept record holds such a trace."
    lines += [
        "",
        "## 7 Limits",
        "",
        f"The peak bound is {bound:g} mV for every peak below {bound / noise.BOUND_PERCENT * 100:g} mV. A record "
        f"whose peaks both lie below {bound:g} mV can therefore never pass it, and there the width alone decides "
        f"whether the record is stable. In this run {found['below']} of the {found['kept']} kept records have "
        f"both peaks below {bound:g} mV, {found['unstable below']} of them unstable. {largest} {by_peak}",
        "",
        "The floor rests on the points run. Points not run may hold a larger unstable peak, so that more points "
        "can raise the floor, while they can lower it only toward the largest unstable peak already found. In "
        f"this run the {found['share']} kept records at the first, middle and last width and load of the "
        + (f"study's axes give a floor of {found['share floor'] * 1e3:.1f} mV against " if found["share floor"]
           else "study's axes give no floor, since no stable peak lies above their largest unstable one, against ")
        + f"{floor * 1e3:.1f} mV from all five widths and loads, and that share {share_worst}. {dense_text}",
        "",
        "A trace that is not over or unresolved makes its record unstable, whatever the other trace shows, so "
        f"that a trace the measurement cannot read may set the floor. {unread_text}",
    ]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return floor

# ==============================================================================
# noise.py
# Noise immunity by bisection and propagated noise
# ==============================================================================

import dataclasses
import math
import pathlib
import tomllib

import numpy as np

from robustmargin import arcs, cells, kit, measure
from robustmargin.methods import timing
from robustmargin.methods.search import RESOLUTION, bisect
from robustmargin.spice import decks, rawfile, runner

WIDTHS        = (0.02, 0.04, 0.07, 0.12, 0.2, 0.35, 0.6, 1.0)
START_NS      = 0.02
STEPS_A_WIDTH = 20
TAIL_NS       = 0.1
TAIL_NS_PF    = 4.0
RETRIES       = 4
AXIS_START    = 0.1
AXIS_END      = 0.95
LEAST_SAMPLES = 5
VECTORS       = ("v(in)", "v(out)")
GRIDS         = pathlib.Path(__file__).resolve().parent.parent / "noise_grids.toml"
CI_GRIDS      = pathlib.Path(__file__).resolve().parent.parent / "noise_ci.toml"
CI_FIRST      = 5
CI_LAST       = 4

# The resolution floor of an output bump in V, as robustmargin floor measured
# it. The bumps that set it are xnor2_1 bumps at 0.5 fF, whose width at
# half height moves with reltol.
FLOOR = 0.0019

# A width whose peak lies below this many floors is at its onset, where it
# rises from 0 like a square root of the excess peak
ONSET = 2.0

# A hundred times tighter than the timing decks. At reltol 1e-3 a 40 to 80
# ps output spike of xnor2_1 at 0.5 fF came out 38 % high and half as wide,
# and at 1e-4 the width of a bump of two lobes moved by up to 52 % where
# the dip between them sits at half its peak.
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"

# Cells whose noise is built so far
CELLS = tuple(cells.PREFIX + short for short in ("o21ai_2", "buf_8", "xnor2_1", "ebufn_2"))

# A three-state output that is disabled at the input's resting level is held
# at the rail opposite its data through this resistance. 10 kOhm is stronger
# than the enabled driver of ebufn_2 at the slow corners, and a released
# preset leaves the output floating after the glitch.
KEEPER_OHMS = 100e3

# Playback bound of heights in V
BOUND_PERCENT = 5.0
BOUND_VOLTS   = 0.015


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Region:
    """Where the input rests (0 or 1) and which way its glitch goes."""
    name:      str
    rest:      int
    direction: int
    beyond:    bool

    @property
    def immunity(self):
        return f"noise_immunity_{self.name}"

    def propagated(self, quantity):
        return f"propagated_noise_{quantity}_{self.name}"


REGIONS = (
    Region("low",        0, +1, False),
    Region("high",       1, -1, False),
    Region("below_low",  0, -1, True),
    Region("above_high", 1, +1, True),
)
REGION = {region.name: region for region in REGIONS}


def allowed_height(simulated):
    """5 % of the simulated height or 15 mV, whichever is larger, in V."""
    return max(BOUND_PERCENT / 100 * abs(simulated), BOUND_VOLTS)


def allowed_width(simulated):
    """5 % of the simulated width or 2 ps, whichever is larger, in ns, the bound of the timing tables."""
    return timing.allowed(simulated)


# ------------------------------------------------------------------------------
# Sets
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Set:
    """One pin, side state and region, simulated as one testbench."""
    cell:   str
    pin:    str
    side:   arcs.SideState
    region: Region

    @property
    def output_rest(self):
        """The output's resting level, 0 or 1, that of the keeper where the input's rest disables the output."""
        level = output_level(cells.cell(self.cell), self.pin, self.side, self.region.rest)
        return 1 - level if self.keeper else level

    @property
    def keeper(self):
        """Whether the output is disabled at the input's resting level, and held by the keeper."""
        return not arcs.enabled(cells.cell(self.cell), {**dict(self.side.levels), self.pin: self.region.rest})

    @property
    def label(self):
        return f"{self.cell.removeprefix(cells.PREFIX)} {self.pin} {self.side.label} {self.region.name}"


def output_level(cell, pin, side, level):
    return arcs.evaluate(arcs.parse(cell.function), {**dict(side.levels), pin: level})


def side_states(cell, pin):
    """Every assignment of the other inputs under which the output follows the pin.

    The enable pin of a three-state cell takes each state of the data inputs,
    one for each output level.
    """
    if pin not in cell.inputs:
        raise NoiseError(f"{cell.name} has no input {pin}")
    if enables(cell, pin):
        return sorted({arc.side_states[0].rise for arc in arcs.three_state_arcs(cell)}, key=lambda side: side.levels)
    found = []
    for states in arcs.side_states(cell, pin).values():
        found += states
    if not found:
        raise NoiseError(f"{cell.name}: the output never follows {pin}")
    return sorted(set(found), key=lambda side: side.levels)


def sets_of(cell, pin, regions=REGIONS):
    return [Set(cell.name, pin, side, region) for region in regions for side in side_states(cell, pin)]


def enables(cell, pin):
    """Whether a pin is the enable of a three-state cell."""
    return any(arc.related == pin for arc in arcs.three_state_arcs(cell))


def when_of(cell, pin, side):
    """The Liberty condition of a side state's timing group, empty for a pin with one side state.

    The three-state groups of an enable pin carry no condition.
    """
    return side.when if len(side_states(cell, pin)) > 1 and not enables(cell, pin) else ""


def condition_of(cell, pin, side):
    """The condition that names a side state's tables: its group's, or the data state of an enable pin."""
    return side.when if enables(cell, pin) else when_of(cell, pin, side)


def timing_type_of(cell, pin, side):
    """The type of the timing group that holds a side state's noise.

    An enable pin's noise under each data state stands in the three-state
    group whose rise table is made under that state: the enable group for
    A=1 of ebufn_2, the disable group for A=0.
    """
    if not enables(cell, pin):
        return arcs.COMBINATIONAL
    for arc in arcs.three_state_arcs(cell):
        if arc.side_states[0].rise == side:
            return arc.kind
    raise NoiseError(f"{cell.name} {pin}: no three-state group is made under {side.text}")


def state_of(cell, pin, condition, timing_type=arcs.COMBINATIONAL):
    """The side state that a noise table's condition or three-state group names."""
    if enables(cell, pin):
        found = [side for side in side_states(cell, pin)
                 if (condition and side.when == condition.replace(" ", ""))
                 or (not condition and timing_type_of(cell, pin, side) == timing_type)]
        if len(found) != 1:
            raise NoiseError(f"{cell.name} pin {pin}: {condition or timing_type!r} names none of its data states "
                             f"({', '.join(side.when for side in side_states(cell, pin))})")
        return found[0]
    try:
        return arcs.state_of(cell, pin, condition)
    except arcs.FunctionError as error:
        raise NoiseError(str(error)) from None


def pin_key(pin, when):
    """A pin and the condition of its timing group, as the pending list and the reports name them."""
    return f"{pin}[{when}]" if when else pin


def state_key(pin, state):
    """The pin key of one side state's noise result, named by its condition."""
    return pin_key(pin, state.get("condition", state["when"]))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Glitch:
    """One glitch point: width in ns, height in V, load in pF and the time after the glitch in ns."""
    width:     float
    height:    float
    load:      float
    tail:      float
    divisions: int = STEPS_A_WIDTH

    @property
    def key(self):
        return (self.width, self.height, self.load)

    @property
    def stop(self):
        return float(decks.number((START_NS + 2 * self.width + self.tail) * 1e-9))

    @property
    def step(self):
        return self.width * 1e-9 / self.divisions


def first_tail(width, load, drive):
    """A first time after the glitch, grown by the retries where the bump is not over.

    The time per pF is that of a unit drive divided by the drive strength in
    the cell's name, so a strong buffer at 5 pF does not run 10 ns at a 1 ps
    step.
    """
    return max(2 * width, TAIL_NS + TAIL_NS_PF / drive * load)


def keeper_tail(load):
    """The keeper's time constant in ns with a load in pF, the least window of a keeper run.

    A disabled output returns through the keeper alone, so its bump falls
    below half height about 0.7 time constants after its peak.
    """
    return KEEPER_OHMS * load * 1e-12 / 1e-9


def tail_of(chosen, width, load):
    """The first time after the glitch of a point of one set."""
    tail = first_tail(width, load, cells.cell(chosen.cell).drive)
    return max(tail, keeper_tail(load)) if chosen.keeper else tail


class Bench(timing.Bench):
    def wave(self, region, width, height):
        """PWL corners of a symmetric triangle from the resting rail."""
        rest = self.vdd * region.rest
        peak = rest + region.direction * height
        start, width = START_NS * 1e-9, width * 1e-9
        return [(0, rest), (start, rest), (start + width, peak), (start + 2 * width, rest)]

    def keeper(self, chosen):
        """The keeper line of a set whose output is disabled at rest, empty otherwise."""
        if not chosen.keeper:
            return ""
        rail = "vpwr" if chosen.output_rest else "vgnd"
        return ("* The disabled output is held at the rail opposite its data\n"
                f"rkeeper out {rail} {decks.number(KEEPER_OHMS)}")

    def deck(self, chosen, glitches, title):
        cell = cells.cell(chosen.cell)
        lines, names, stops = [], [], []
        for at, glitch in enumerate(glitches):
            name = f"point-{at:03d}.raw"
            lines += [decks.alter_value("cload", self.capacitor(cell, glitch.load)),
                      decks.alter_pwl("vin", self.wave(chosen.region, glitch.width, glitch.height)),
                      decks.transient(glitch.stop, glitch.step),
                      decks.write(name, VECTORS),
                      "destroy all"]
            names.append(name)
            stops.append(glitch.stop)
        text = self.render("noise", cell, chosen.pin, chosen.side, title, lines, VECTORS,
                           {"keeper": self.keeper(chosen), "options": OPTIONS})
        return runner.Batch(text, tuple(names), tuple(stops), VECTORS, title)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Bump:
    """The output's answer to one glitch: a failure, or a bump into the rails in V and ns."""
    failed:   bool
    height:   float
    width:    float
    samples:  int
    complete: bool
    coarse:   bool = False

    @property
    def resolved(self):
        """Whether the bump is no bump or long enough in samples for its width to mean something."""
        return self.height == 0.0 or self.samples >= LEAST_SAMPLES


def judge_output(time, vout, vdd, rest, level, floor=FLOOR):
    """The bump of an output resting at rest (0 or 1) that fails when it crosses level.

    A peak below the floor is no bump, whatever the window, so that a slow
    tail of microvolts never decides a table entry.
    """
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    if time.size < 3 or time.shape != vout.shape or not (np.all(np.isfinite(vout)) and np.all(np.isfinite(time))):
        raise NoiseError(f"an output trace needs three finite samples, it has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("the time of an output trace must rise")
    rail, into = (vdd, -1) if rest else (0.0, +1)
    crossed = np.any(vout <= level) if rest else np.any(vout >= level)
    if crossed:
        return Bump(True, math.nan, math.nan, 0, True)

    # The bump is taken toward the other rail; an overshoot beyond the own rail
    # cannot flip a fanout and is not tabulated
    try:
        height, width, samples = measure.bump(time, vout, rail, into, floor)
    except measure.CoarseTrace:
        return Bump(False, math.nan, math.nan, 0, False, True)
    except measure.OpenBump as error:
        return Bump(False, error.peak, math.nan, 0, False)
    except measure.MeasureError as error:
        raise NoiseError(f"the output bump cannot be measured: {error}") from None
    return Bump(False, height, width * 1e9, samples, True)


def measure_point(path, chosen, bench):
    plot = rawfile.read_one(path)

    # The fanout sees a falling output at its falling input threshold
    percent = bench.thresholds.input_fall if chosen.output_rest else bench.thresholds.input_rise
    return judge_output(plot["time"].real, plot["v(out)"].real, bench.vdd, chosen.output_rest, bench.vdd * percent / 100)


def simulate(work, bench, engine, stage):
    """{(set, (width, height, load)): Bump} for [(set, [(width, height, load)])].

    A point whose bump is not over at the end of its window runs again with
    a longer one, and one whose peak the samples do not resolve with a step
    half as long. A run that fails, or a bump still not measured after the
    retries, raises, and no value is kept for it.
    """
    planned = [(chosen, Glitch(width, height, load, tail_of(chosen, width, load)))
               for chosen, keys in work for width, height, load in keys]
    found, attempt = {}, 0
    while planned:
        batches, owners, by_set = [], [], {}
        for chosen, glitch in planned:
            by_set.setdefault(chosen, []).append(glitch)
        for chosen, glitches in by_set.items():
            for part in timing.chunks(glitches):
                title = f"robustmargin noise {bench.corner.name} {chosen.label} {stage} {len(part)} points"
                batches.append(bench.deck(chosen, part, title))
                owners.append((chosen, part))
        label = f"{stage} {bench.corner.name}" + (f" retry {attempt}" if attempt else "")
        paths = engine.run(batches, label)

        again = []
        for (chosen, part), files in zip(owners, paths):
            for at, glitch in enumerate(part):
                bump = measure_point(files[at], chosen, bench)
                if bump.complete:
                    found[chosen, glitch.key] = bump
                elif attempt < RETRIES and bump.coarse:
                    again.append((chosen, dataclasses.replace(glitch, divisions=2 * glitch.divisions)))
                elif attempt < RETRIES:
                    again.append((chosen, dataclasses.replace(glitch, tail=2 * glitch.tail)))
                elif bump.coarse:
                    raise NoiseError(f"{chosen.label}: the output bump at width {glitch.width:g} ns, height "
                                     f"{glitch.height:g} V and load {glitch.load:g} pF is not resolved at a step "
                                     f"of {glitch.step * 1e12:g} ps")
                else:
                    raise NoiseError(f"{chosen.label}: the output bump of {bump.height * 1e3:.3g} mV at width "
                                     f"{glitch.width:g} ns, height {glitch.height:g} V and load {glitch.load:g} pF "
                                     f"is not over after {glitch.tail:g} ns")
        planned, attempt = again, attempt + 1
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(keys, bench, engine, stage="immunity"):
    """{(set, width, load): Immunity} of every key."""
    step = 0

    def fails(heights):
        nonlocal step
        work = {}
        for (chosen, width, load), height in heights.items():
            work.setdefault(chosen, []).append((width, height, load))
        bumps = simulate(list(work.items()), bench, engine, f"{stage} step {step}")
        step += 1
        return {(chosen, width, load): bumps[chosen, (width, height, load)].failed
                for (chosen, width, load), height in heights.items()}

    return bisect(keys, fails, bench.vdd)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def height_axis(immunity, vdd, shares):
    """Input heights from a tenth of vdd to 95 % of the lowest immunity, at the committed shares."""
    lowest = min(value for row in immunity for value in row)
    start, end = AXIS_START * vdd, AXIS_END * lowest
    if not end > start:
        raise NoiseError(f"the lowest immunity {lowest:g} V leaves no height axis above {start:g} V")
    if len(shares) < 2 or shares[0] != 0 or shares[-1] != 1 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise NoiseError(f"height shares {shares} must rise from 0 to 1")
    return [timing.rounded(start + share * (end - start)) for share in shares]


def immunity_table(chosen, widths, loads, found):
    """{values, bound} of one side state and region."""
    entries = [[found[chosen, width, load] for load in loads] for width in widths]
    for width, row in zip(widths, entries):
        for load, entry in zip(loads, row):
            if not (math.isfinite(entry.height) and entry.height > 0):
                raise NoiseError(f"{chosen.label}: immunity {entry.height!r} at width {width:g} ns and load "
                                 f"{load:g} pF is not a positive number")
    return {"values": [[entry.height for entry in row] for row in entries],
            "bound":  [[entry.bound for entry in row] for row in entries]}


def propagated_table(chosen, widths, heights, loads, found):
    """{heights, height, width, unresolved} of one side state and region."""
    height = np.zeros((len(widths), len(heights), len(loads)))
    width = np.zeros_like(height)
    unresolved = []
    for i, glitch_width in enumerate(widths):
        for j, glitch_height in enumerate(heights):
            for k, load in enumerate(loads):
                bump = found[chosen, (glitch_width, glitch_height, load)]
                if bump.failed:
                    raise NoiseError(f"{chosen.label} fails at width {glitch_width:g} ns, height "
                                     f"{glitch_height:g} V and load {load:g} pF, below its immunity")
                height[i, j, k], width[i, j, k] = bump.height, bump.width
                if not bump.resolved:
                    unresolved.append([i, j, k])
    return {"heights": list(heights), "height": height.tolist(), "width": width.tolist(), "unresolved": unresolved}


# ------------------------------------------------------------------------------
# Committed grids
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Grid:
    """Width and load axes of a pin, and the shares of each region's height axis."""
    widths:  tuple
    loads:   tuple
    heights: dict


def grids(path=GRIDS):
    """{(cell, corner, pin): Grid}, as robustmargin refine committed them."""
    if not path.is_file():
        raise NoiseError(f"the noise grid file {path} is missing")
    found = {}
    expected = {"widths", "loads", *(f"heights_{region.name}" for region in REGIONS)}
    for key, entry in tomllib.loads(path.read_text()).items():
        name, _, rest = key.partition("@")
        corner, _, pin = rest.partition("/")
        if (cells.PREFIX + name not in cells.CELLS or not cells.CORNER.fullmatch(corner)
                or pin not in cells.CELLS[cells.PREFIX + name].inputs or set(entry) != expected):
            raise NoiseError(f"{path.name}: entry {key} needs CELL@CORNER/PIN of a known cell and pin, "
                             f"with {', '.join(sorted(expected))}")
        for axis in ("widths", "loads"):
            values = entry[axis]
            if len(values) < 2 or values[0] <= 0 or any(low >= high for low, high in zip(values, values[1:])):
                raise NoiseError(f"{path.name}: entry {key} needs rising, positive {axis}")
        shares = {}
        for region in REGIONS:
            values = entry[f"heights_{region.name}"]
            if len(values) < 2 or values[0] != 0 or values[-1] != 1 or any(b <= a for a, b in zip(values, values[1:])):
                raise NoiseError(f"{path.name}: entry {key} needs heights_{region.name} rising from 0 to 1")
            shares[region.name] = tuple(values)
        found[cells.PREFIX + name, corner, pin] = Grid(tuple(entry["widths"]), tuple(entry["loads"]), shares)
    return found


def ci_subset(grid):
    """The CI subset of a committed grid: the first and last values of every axis.

    It holds the narrowest widths and the last interval of every axis, and
    the noise faults are caught at the narrowest widths.
    """
    def cut(values):
        values = tuple(values)
        return values if len(values) <= CI_FIRST + CI_LAST else values[:CI_FIRST] + values[-CI_LAST:]

    return Grid(cut(grid.widths), cut(grid.loads), {name: cut(shares) for name, shares in grid.heights.items()})


def ci_grids(path=CI_GRIDS, committed_path=GRIDS):
    """{(cell, corner, pin): Grid} of the fixed CI subset, each checked against its committed grid."""
    found = grids(path)
    committed = grids(committed_path)
    for key, subset in found.items():
        grid = committed.get(key)
        if grid is None:
            raise NoiseError(f"{path.name}: {key[0]} pin {key[2]} at {key[1]} has no committed grid to be a subset of")
        axes = [("widths", subset.widths, grid.widths), ("loads", subset.loads, grid.loads)]
        axes += [(f"heights_{name}", subset.heights[name], grid.heights[name]) for name in grid.heights]
        for name, values, full in axes:
            if any(value not in full for value in values) or values[:2] != full[:2] or values[-2:] != full[-2:]:
                raise NoiseError(f"{path.name}: {name} of {key[0]} pin {key[2]} at {key[1]} must be a subset of the "
                                 f"committed list that holds its first two and last two values")
    return found


def committed_grid(cell, corner, pin):
    committed = grids().get((cell.name, corner.name, pin))
    if committed is None:
        raise NoiseError(f"{cell.name} pin {pin} has no noise grid at {corner.name} in {GRIDS.name}; "
                         f"run robustmargin refine --noise --cell {cell.short} --pin {pin} --corner {corner.name}")
    return committed


# ------------------------------------------------------------------------------
# Characterisation of one pin
# ------------------------------------------------------------------------------

def characterise_pins(corner, cell, grids, bench, engine):
    """{pin: noise tables of each side state} of the given input pins of one cell at one corner.

    Each side state keeps tables of its own, for the timing group that names
    it. The open points of every pin advance together, one bisection step a
    batch, so that a pin of one side state does not leave the workers idle.
    """
    pins = list(grids)
    sets = {pin: sets_of(cell, pin) for pin in pins}
    named = f"{cell.short} {' '.join(pins)}"
    keys = [(chosen, width, load) for pin in pins for chosen in sets[pin]
            for width in grids[pin].widths for load in grids[pin].loads]
    found = search(keys, bench, engine, f"immunity {named}")

    # Height axes of each side state and region from its own immunity
    immunity, heights, work = {}, {}, {}
    for pin in pins:
        widths, loads = list(grids[pin].widths), list(grids[pin].loads)
        for chosen in sets[pin]:
            immunity[chosen] = immunity_table(chosen, widths, loads, found)
            heights[chosen] = height_axis(immunity[chosen]["values"], bench.vdd, grids[pin].heights[chosen.region.name])
            work[chosen] = [(width, height, load) for width in widths for height in heights[chosen] for load in loads]
    bumps = simulate(list(work.items()), bench, engine, f"propagated {named}")

    tables = {}
    for pin in pins:
        widths, loads = list(grids[pin].widths), list(grids[pin].loads)
        states = []
        for side in side_states(cell, pin):
            chosen = {entry.region.name: entry for entry in sets[pin] if entry.side == side}

            # Largest immunity above each axis end
            gaps = {name: max(value for row in immunity[entry]["values"] for value in row) - heights[entry][-1]
                    for name, entry in chosen.items()}
            state = {"side_state": side.text, "when": when_of(cell, pin, side)}

            # An enable pin's tables are named by their data state and stand
            # in a three-state group
            if enables(cell, pin):
                state |= {"condition": condition_of(cell, pin, side), "timing_type": timing_type_of(cell, pin, side)}
            state |= {"immunity":   {name: immunity[entry] for name, entry in chosen.items()},
                      "propagated": {name: propagated_table(entry, widths, heights[entry], loads, bumps)
                                     for name, entry in chosen.items()},
                      "gap":        gaps}
            states.append(state)
        tables[pin] = {"widths": widths, "loads": loads, "states": states}
    return tables


def characterise(corner, cell, pins, run, engine, subset=False):
    """{pin: tables} of the given pins of one cell at one corner, with the run and grid that made them.

    With subset, each pin takes the fixed CI subset of its committed grid.
    """
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = Bench(corner, header, engine.build)
    if subset:
        chosen = ci_grids()
        missing = [pin for pin in pins if (cell.name, corner.name, pin) not in chosen]
        if missing:
            raise NoiseError(f"{cell.name} pin {', '.join(missing)} has no CI subset at {corner.name} in "
                             f"{CI_GRIDS.name}")
        grids = {pin: chosen[cell.name, corner.name, pin] for pin in pins}
    else:
        grids = {pin: committed_grid(cell, corner, pin) for pin in pins}
    offset = load_offset(cell, grids.values(), bench, engine)
    found = characterise_pins(corner, cell, grids, bench, engine)
    return {pin: found[pin] | {"run": run, "grid": {"widths": len(grid.widths), "loads": len(grid.loads),
                                                    "heights": {name: len(shares) for name, shares in grid.heights.items()},
                                                    "subset": "ci" if subset else "committed"}}
            | ({"offset": offset} if cell.enable else {})
            for pin, grid in grids.items()}


def load_offset(cell, chosen_grids, bench, engine):
    """The capacitance of a three-state output in pF, which every deck's load is reduced by, or None.

    The noise tables are indexed by the total capacitance on the output, as
    the cell's timing tables are, so each load of the grids must lie above
    it.
    """
    if not cell.enable:
        return None
    timing.measure_outputs([cell], bench, engine)
    for grid in chosen_grids:
        try:
            timing.check_loads({cell.name: (grid.widths, grid.loads)}, bench)
        except timing.TimingError as error:
            raise NoiseError(str(error)) from None
    return bench.offsets[cell.name]


def result_of(corner, cell):
    """An empty noise result of a cell at a corner."""
    return {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "limit": corner.vdd,
            "resolution": RESOLUTION, "floor": FLOOR, "pins": {}}

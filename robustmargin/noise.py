# ==============================================================================
# noise.py
# Noise immunity by bisection and propagated noise
# ==============================================================================

import dataclasses
import math
import pathlib
import tomllib

import numpy as np

from robustmargin import arcs, cells, decks, kit, measure, rawfile, runner, timing, unseen

WIDTHS        = (0.02, 0.04, 0.07, 0.12, 0.2, 0.35, 0.6, 1.0)
RESOLUTION    = 0.001
START_NS      = 0.02
STEPS_A_WIDTH = 20
TAIL_NS       = 0.1
TAIL_NS_PF    = 4.0
RETRIES       = 4
AXIS_START    = 0.1
AXIS_END      = 0.95
LEAST_SAMPLES = 5
VECTORS       = ("v(in)", "v(out)")
GRIDS         = pathlib.Path(__file__).resolve().parent / "noise_grids.toml"

# ngspice's default vntol, below which a node voltage is not resolved
VOLTAGE_TOLERANCE = 1e-6

# Cells whose noise is built so far
CELLS = tuple(cells.PREFIX + short for short in ("o21ai_2", "buf_8", "xnor2_1"))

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
    return unseen.allowed(simulated)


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
        """The output's resting level, 0 or 1."""
        return output_level(cells.cell(self.cell), self.pin, self.side, self.region.rest)

    @property
    def label(self):
        return f"{self.cell.removeprefix(cells.PREFIX)} {self.pin} {self.side.label} {self.region.name}"


def output_level(cell, pin, side, level):
    return arcs.evaluate(arcs.parse(cell.function), {**dict(side.levels), pin: level})


def side_states(cell, pin):
    """Every assignment of the other inputs under which the output follows the pin."""
    if cell.enable:
        raise NoiseError(f"{cell.name}: noise of a three-state cell needs the keeper of its disabled output, "
                         f"which is not built")
    if pin not in cell.inputs:
        raise NoiseError(f"{cell.name} has no input {pin}")
    found = []
    for states in arcs.side_states(cell, pin).values():
        found += states
    if not found:
        raise NoiseError(f"{cell.name}: the output never follows {pin}")
    return sorted(set(found), key=lambda side: side.levels)


def sets_of(cell, pin, regions=REGIONS):
    return [Set(cell.name, pin, side, region) for region in regions for side in side_states(cell, pin)]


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


class Bench(timing.Bench):
    def wave(self, region, width, height):
        """PWL corners of a symmetric triangle from the resting rail."""
        rest = self.vdd * region.rest
        peak = rest + region.direction * height
        start, width = START_NS * 1e-9, width * 1e-9
        return [(0, rest), (start, rest), (start + width, peak), (start + 2 * width, rest)]

    def deck(self, chosen, glitches, title):
        lines, names, stops = [], [], []
        for at, glitch in enumerate(glitches):
            name = f"point-{at:03d}.raw"
            lines += [decks.alter_value("cload", glitch.load * self.header.capacitance_unit),
                      decks.alter_pwl("vin", self.wave(chosen.region, glitch.width, glitch.height)),
                      decks.transient(glitch.stop, glitch.step),
                      decks.write(name, VECTORS),
                      "destroy all"]
            names.append(name)
            stops.append(glitch.stop)
        text = self.render("noise", cells.cell(chosen.cell), chosen.pin, chosen.side, title, lines, VECTORS,
                           {"keeper": ""})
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
        """Whether the bump is high and long enough in samples for its width to mean something."""
        return self.height >= RESOLUTION and self.samples >= LEAST_SAMPLES


def judge_output(time, vout, vdd, rest, level):
    """The bump of an output resting at rest (0 or 1) that fails when it crosses level."""
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    if time.size < 3 or time.shape != vout.shape or not (np.all(np.isfinite(vout)) and np.all(np.isfinite(time))):
        raise NoiseError(f"an output trace needs three finite samples, it has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("the time of an output trace must rise")
    rail, into = (vdd, -1) if rest else (0.0, +1)
    crossed = np.any(vout <= level) if rest else np.any(vout >= level)
    if crossed:
        return Bump(True, math.nan, math.nan, 0, True)

    # An excursion below ngspice's voltage tolerance is no bump
    excursion = into * (vout - rail)
    if excursion.max() < VOLTAGE_TOLERANCE:
        return Bump(False, 0.0, 0.0, 0, True)

    # A bump still above half its height at the end needs a longer window
    if excursion[-1] >= excursion.max() / 2:
        return Bump(False, float(excursion.max()), math.nan, 0, False)

    # The bump is taken toward the other rail; an overshoot beyond the own rail
    # cannot flip a fanout and is not tabulated
    try:
        height, width = measure.glitch(time, vout, rail, into)
    except measure.MeasureError as error:

        # A bump below the resolution that the parabola cannot fit sits at
        # the solver's tolerance, so the output counts as quiet
        if excursion.max() < RESOLUTION:
            return Bump(False, 0.0, 0.0, 0, True)
        if isinstance(error, measure.CoarseTrace):
            return Bump(False, float(excursion.max()), math.nan, 0, False, True)
        raise NoiseError(f"the output bump cannot be measured: {error}") from None
    samples = int(np.count_nonzero(excursion >= height / 2)) if height > 0 else 0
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
    planned = [(chosen, Glitch(width, height, load, first_tail(width, load, cells.cell(chosen.cell).drive)))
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

        again, quiet = [], 0
        for (chosen, part), files in zip(owners, paths):
            for at, glitch in enumerate(part):
                bump = measure_point(files[at], chosen, bench)
                if bump.complete:
                    found[chosen, glitch.key] = bump
                elif attempt < RETRIES and bump.coarse:
                    again.append((chosen, dataclasses.replace(glitch, divisions=2 * glitch.divisions)))
                elif attempt < RETRIES:
                    again.append((chosen, dataclasses.replace(glitch, tail=2 * glitch.tail)))

                # A slow tail below the resolution is an inner node's leakage
                # recovery, which no fanout sees, so the output counts as quiet
                elif bump.height < RESOLUTION and not bump.coarse:
                    found[chosen, glitch.key] = Bump(False, 0.0, 0.0, 0, True)
                    quiet += 1
                elif bump.coarse:
                    raise NoiseError(f"{chosen.label}: the output bump at width {glitch.width:g} ns, height "
                                     f"{glitch.height:g} V and load {glitch.load:g} pF is not resolved at a step "
                                     f"of {glitch.step * 1e12:g} ps")
                else:
                    raise NoiseError(f"{chosen.label}: the output bump at width {glitch.width:g} ns, height "
                                     f"{glitch.height:g} V and load {glitch.load:g} pF is not over after "
                                     f"{glitch.tail:g} ns")
        if quiet:
            engine.echo(f"{label}: {quiet} bumps below {RESOLUTION * 1e3:g} mV not over after the retries, "
                        f"taken as no bump")
        planned, attempt = again, attempt + 1
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Immunity:
    """The least failing height found, or the search limit when the output never failed there."""
    height: float
    bound:  bool


def bisect(keys, fails, limit, resolution=RESOLUTION):
    """{key: Immunity} of each key, with fails({key: height}) -> {key: bool} for one step of all.

    The limit is simulated first. A key that does not fail there is a bound.
    The others are bisected between 0 and the limit until the bracket is
    narrower than the resolution, and take the bracket's upper end.
    """
    if not (math.isfinite(limit) and limit > 0):
        raise NoiseError(f"search limit {limit!r} is not a positive number")
    if not (math.isfinite(resolution) and 0 < resolution < limit):
        raise NoiseError(f"search resolution {resolution!r} is not a positive number below the limit")
    keys = list(dict.fromkeys(keys))
    answers = fails({key: limit for key in keys})
    brackets, found = {}, {}
    for key in keys:
        if key not in answers:
            raise NoiseError(f"the search step gave no answer for {key!r}")
        if answers[key]:
            brackets[key] = (0.0, limit)
        else:
            found[key] = Immunity(limit, True)
    while brackets:
        middles = {key: (low + high) / 2 for key, (low, high) in brackets.items()}
        answers = fails(middles)
        for key, middle in middles.items():
            if key not in answers:
                raise NoiseError(f"the search step gave no answer for {key!r}")
            low, high = brackets[key]
            brackets[key] = (low, middle) if answers[key] else (middle, high)
        for key, (low, high) in list(brackets.items()):
            if high - low < resolution:
                found[key] = Immunity(high, False)
                del brackets[key]
    return found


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

def least(values):
    """The smallest value and its index, the first on a tie."""
    if not values:
        raise NoiseError("no side state to choose from")
    best = 0
    for at, value in enumerate(values):
        if not math.isfinite(value):
            raise NoiseError(f"side state {at} gave {value}")
        if value < values[best]:
            best = at
    return values[best], best


def height_axis(immunity, vdd, shares):
    """Input heights from a tenth of vdd to 95 % of the lowest immunity, at the committed shares."""
    lowest = min(value for row in immunity for value in row)
    start, end = AXIS_START * vdd, AXIS_END * lowest
    if not end > start:
        raise NoiseError(f"the lowest immunity {lowest:g} V leaves no height axis above {start:g} V")
    if len(shares) < 2 or shares[0] != 0 or shares[-1] != 1 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise NoiseError(f"height shares {shares} must rise from 0 to 1")
    return [timing.rounded(start + share * (end - start)) for share in shares]


def immunity_tables(sides, widths, loads, found):
    """{region: {values, side_state, bound}} of one pin, the least side state at each entry."""
    tables = {}
    for region in REGIONS:
        chosen = [side for side in sides if side.region == region]
        values, states, bounds = [], [], []
        for width in widths:
            row, state, bound = [], [], []
            for load in loads:
                entries = [found[side, width, load] for side in chosen]
                value, at = least([entry.height for entry in entries])

                # On a tie at the limit, a side state that failed there wins
                at = next(index for index, entry in enumerate(entries)
                          if entry.height == value and (not entry.bound or all(other.bound for other in entries
                                                                               if other.height == value)))
                row.append(value)
                state.append(at)
                bound.append(entries[at].bound)
            values.append(row)
            states.append(state)
            bounds.append(bound)
        tables[region.name] = {"values": values, "side_state": states, "bound": bounds}
    return tables


def propagated_tables(sides, widths, heights, loads, found):
    """{region: {heights, height, width, side_state, unresolved}}, the largest bump at each entry."""
    tables = {}
    for region in REGIONS:
        chosen = [side for side in sides if side.region == region]
        axis = heights[region.name]
        height = np.zeros((len(widths), len(axis), len(loads)))
        width = np.zeros_like(height)
        states = np.zeros(height.shape, dtype=int)
        unresolved = []
        for i, glitch_width in enumerate(widths):
            for j, glitch_height in enumerate(axis):
                for k, load in enumerate(loads):
                    bumps = [found[side, (glitch_width, glitch_height, load)] for side in chosen]
                    for side, bump in zip(chosen, bumps):
                        if bump.failed:
                            raise NoiseError(f"{side.label} fails at width {glitch_width:g} ns, height "
                                             f"{glitch_height:g} V and load {load:g} pF, below its immunity")
                    height[i, j, k], states[i, j, k] = timing.worst([bump.height for bump in bumps])
                    width[i, j, k] = bumps[states[i, j, k]].width
                    if not bumps[states[i, j, k]].resolved:
                        unresolved.append([i, j, k])
        tables[region.name] = {"heights": axis, "height": height.tolist(), "width": width.tolist(),
                               "side_state": states.tolist(), "unresolved": unresolved}
    return tables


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
    """{pin: immunity and propagated tables} of the given input pins of one cell at one corner.

    The open points of every pin advance together, one bisection step a
    batch, so that a pin of one side state does not leave the workers idle.
    """
    pins = list(grids)
    sides = {pin: sets_of(cell, pin) for pin in pins}
    named = f"{cell.short} {' '.join(pins)}"
    keys = [(side, width, load) for pin in pins for side in sides[pin]
            for width in grids[pin].widths for load in grids[pin].loads]
    found = search(keys, bench, engine, f"immunity {named}")

    # Height axes of each pin from its own immunity
    immunity, heights, work = {}, {}, {}
    for pin in pins:
        widths, loads = list(grids[pin].widths), list(grids[pin].loads)
        immunity[pin] = immunity_tables(sides[pin], widths, loads, found)
        heights[pin] = {region: height_axis(immunity[pin][region]["values"], bench.vdd, grids[pin].heights[region])
                        for region in REGION}
        for side in sides[pin]:
            for width in widths:
                for height in heights[pin][side.region.name]:
                    for load in loads:
                        work.setdefault(side, []).append((width, height, load))
    bumps = simulate(list(work.items()), bench, engine, f"propagated {named}")

    tables = {}
    for pin in pins:
        widths, loads = list(grids[pin].widths), list(grids[pin].loads)
        propagated = propagated_tables(sides[pin], widths, heights[pin], loads, bumps)

        # Largest immunity above each axis end
        gaps = {region: max(value for row in immunity[pin][region]["values"] for value in row) - heights[pin][region][-1]
                for region in REGION}
        names = {region.name: [side.side.text for side in sides[pin] if side.region == region] for region in REGIONS}
        tables[pin] = {"widths": widths, "loads": loads, "side_states": names, "immunity": immunity[pin],
                       "propagated": propagated, "gap": gaps}
    return tables


def characterise(corner, cell, pins, run, engine):
    """{pin: tables} of the given pins of one cell at one corner, with the run and grid that made them."""
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = Bench(corner, header, engine.build)
    grids = {pin: committed_grid(cell, corner, pin) for pin in pins}
    found = characterise_pins(corner, cell, grids, bench, engine)
    return {pin: found[pin] | {"run": run, "grid": {"widths": len(grid.widths), "loads": len(grid.loads),
                                                    "heights": {name: len(shares) for name, shares in grid.heights.items()}}}
            for pin, grid in grids.items()}


def result_of(corner, cell):
    """An empty noise result of a cell at a corner."""
    return {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "limit": corner.vdd,
            "resolution": RESOLUTION, "pins": {}}

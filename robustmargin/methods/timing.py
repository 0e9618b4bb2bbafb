# ==============================================================================
# timing.py
# NLDM delay and slew tables from transients
# ==============================================================================

import dataclasses
import math
import pathlib

import numpy as np

from robustmargin import arcs, cells, kit, measure
from robustmargin.kit import limits, netlist
from robustmargin.methods import pins
from robustmargin.spice import decks, rawfile, runner

TABLES          = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAYS          = ("cell_rise", "cell_fall")
VECTORS         = ("v(in)", "v(out)")
DISABLE_VECTORS = ("v(in)", "i(vsense)")
PIN_VECTORS     = ("v(in)", "i(vin)")
TEMPLATES       = {arcs.COMBINATIONAL: "timing", arcs.ENABLE: "enable", arcs.DISABLE: "disable"}
SETTLED         = 0.02
RETRIES         = 2
BATCH           = 256
START_NS        = 0.02
BOUND_PERCENT   = 5.0
BOUND_NS        = 0.002

# The start switch of an enable run begins to open at the first time and is
# open at the second, both before the input edge starts at START_NS
OPENING_NS = 0.005
OPEN_NS    = 0.01

# A disable delay ends where the driver's current has fallen to this share of
# its enabled value
CURRENT_SHARE = 0.1

# Slew of the ramp on a disabled output, and the time after the ramp over
# which its charge is taken. The slew is fixed, not a grid point, so that the
# load offset of a cell does not move with its refined lists.
PIN_SLEW_NS   = 0.05
PIN_WINDOW_NS = 0.5


class TimingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Sets and points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Set:
    """One arc under one side state, simulated as one testbench."""
    arc:  arcs.Arc
    side: arcs.SideState

    @property
    def label(self):
        return f"{self.arc.cell.removeprefix(cells.PREFIX)} {self.arc.related}-{self.arc.output} {self.side.label}"


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient of a point: the table edge it makes, its input edge and the data levels it holds."""
    edge:        str
    input_rises: bool
    data:        tuple


def runs_of(arc):
    """The two transients of each point of an arc, in the order of a point's windows.

    A combinational arc's input rises, then falls. A three-state arc's input
    makes the same edge twice, with the data inputs at the levels of the
    table's rise, then of its fall.
    """
    if arc.kind == arcs.COMBINATIONAL:
        return tuple(Run("rise" if arc.output_rises(rises) else "fall", rises, ()) for rises in (True, False))
    if arc.kind not in (arcs.ENABLE, arcs.DISABLE):
        raise TimingError(f"{arc.cell} {arc.name}: arc type {arc.kind} is not built")
    states = arc.side_states[0]
    return tuple(Run(edge, arc.sense == "positive_unate", states.of(edge).levels) for edge in ("rise", "fall"))


def tables_for(arc):
    """The tables of an arc: a disable arc has delays alone, its transitions are written as 0."""
    return DELAYS if arc.kind == arcs.DISABLE else TABLES


@dataclasses.dataclass(frozen=True)
class Point:
    """One grid point, with the window and maximum step of each of its two transients."""
    slew:    float
    load:    float
    windows: tuple
    steps:   tuple


def sets_of(cell):
    return [Set(arc, side) for arc in (*arcs.arcs(cell), *arcs.three_state_arcs(cell)) for side in arc.side_states]


def committed_grid(cell, corner):
    """(slews, loads) of a cell at a corner, as robustmargin refine committed them."""
    committed = cells.grids().get((cell.name, corner.name))
    if not committed:
        raise TimingError(f"{cell.name} has no refined index lists at {corner.name} in {cells.GRIDS.name}; "
                          f"run robustmargin refine --cell {cell.short} --corner {corner.name} first")
    return committed


def rounded(value):
    """Seven significant digits, as the Liberty and the grid file print them."""
    return float(f"{value:.7g}")


def middles(axis):
    """The rounded midpoint of each interval of an axis."""
    return [rounded((low + high) / 2) for low, high in zip(axis, axis[1:])]


def grid_cells(slews, loads, subset):
    """(i, j) of every grid cell, or of the fixed subset."""
    last_slew, last_load = len(slews) - 2, len(loads) - 2
    if not subset:
        return [(i, j) for i in range(last_slew + 1) for j in range(last_load + 1)]
    wanted = [(last_slew, last_load), (last_slew, 0), (0, last_load), (0, 0),
              (last_slew // 2, last_load // 2), (last_slew, last_load // 2),
              (last_slew // 2, last_load), (last_slew // 4, (3 * last_load) // 4)]
    return list(dict.fromkeys(wanted))


def centres(slews, loads, subset):
    """Cell centres of a grid, all of them or the fixed subset."""
    slew_middles, load_middles = middles(slews), middles(loads)
    return [(slew_middles[i], load_middles[j], i, j) for i, j in grid_cells(slews, loads, subset)]


def unseen_points(slews, loads, subset):
    """The centre of each chosen cell and its points a third and two thirds along the diagonal.

    The refinement judged the centres, so the thirds are points that it never
    simulated.
    """
    found = []
    for i, j in grid_cells(slews, loads, subset):
        for share in (0.5, 1 / 3, 2 / 3):
            found.append((rounded(slews[i] + share * (slews[i + 1] - slews[i])),
                          rounded(loads[j] + share * (loads[j + 1] - loads[j])), i, j))
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, corner, header, build=cells.BUILD):
        self.corner     = corner
        self.header     = header
        self.thresholds = measure.Thresholds.from_header(header)
        self.vdd        = corner.vdd
        self.build      = pathlib.Path(build)
        self.netlists   = {}
        self.offsets    = {}

    def netlist(self, cell):
        """The re-emitted subcircuit of a cell, written once a bench."""
        if cell.name not in self.netlists:
            self.netlists[cell.name] = (netlist.read(cell.name).ports, netlist.write(cell.name, self.build / "netlists"))
        return self.netlists[cell.name]

    def ramp(self, slew):
        return measure.ramp_time(slew * self.header.time_unit, self.thresholds, True)

    def capacitor(self, cell, load):
        """The deck's load capacitor in farads for a load index in library units.

        A three-state cell's tables are indexed by the total capacitance on
        its output, as OpenSTA adds the pin's own capacitance to the load
        before it looks a table up, so its capacitor is the index less the
        output's measured capacitance.
        """
        if not cell.enable:
            return load * self.header.capacitance_unit
        if cell.name not in self.offsets:
            raise TimingError(f"{cell.name}: the capacitance of {cell.output} is not measured at "
                              f"{self.corner.name}, so the load of a point is not known")
        external = load - self.offsets[cell.name]
        if not external >= 0.0:
            raise TimingError(f"{cell.name}: load index {load:g} lies below the capacitance "
                              f"{self.offsets[cell.name]:g} of {cell.output} at {self.corner.name}")
        return external * self.header.capacitance_unit

    def render(self, template, cell, driven, side, title, lines, saved, fields=None, changing=()):
        """Deck text of a testbench with one pin driven, the others held and the output loaded.

        The pins in changing take a PWL source each, which the points set.
        """
        ports, path = self.netlist(cell)
        held = [f"vhold_{pin.lower()} {pin.lower()} 0 {self.vdd * level:g}" for pin, level in side.levels]
        held += [f"vhold_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in changing]
        nodes = []
        for port in ports:
            if port == driven:
                nodes.append("in")
            elif port == cell.output:
                nodes.append("out")
            else:
                nodes.append(decks.node(port))
        return decks.render(template, self.corner, {
            "title":   title,
            "netlist": runner.from_worker(path, self.build),
            "driven":  "in",
            "held":    "\n".join(held),
            "nodes":   " ".join(nodes),
            "cell":    cell.name,
            "output":  "out",
            "saved":   " ".join(saved),
            "points":  "\n".join(lines),
        } | (fields or {}), self.build)

    def level(self, source, volts):
        """A PWL source set to one level for a whole transient."""
        return decks.alter_pwl(source, [(0, volts), (1, volts)])

    def deck(self, chosen, points, title):
        cell = cells.cell(chosen.arc.cell)
        kind = chosen.arc.kind
        if kind == arcs.COMBINATIONAL and not arcs.enabled(cell, dict(chosen.side.levels)):
            raise TimingError(f"{chosen.label}: the side state {chosen.side.text} disables {cell.output}")
        runs = runs_of(chosen.arc)
        vectors = DISABLE_VECTORS if kind == arcs.DISABLE else VECTORS
        changing = [pin for pin, _ in runs[0].data]

        # Each input edge is its own transient from its own operating point, so
        # that no inner node carries charge left by the edge before it
        lines, names, stops = [], [], []
        start = START_NS * 1e-9
        for at, point in enumerate(points):
            ramp = self.ramp(point.slew)
            name = f"point-{at:03d}.raw"
            lines.append(decks.alter_value("cload", self.capacitor(cell, point.load)))
            ends = []
            for run, window, step in zip(runs, point.windows, point.steps):
                low, high = (0, self.vdd) if run.input_rises else (self.vdd, 0)
                stop = float(decks.number(start + window))
                lines += [self.level(f"vhold_{pin.lower()}", self.vdd * level) for pin, level in run.data]

                # The start switch holds the output at the rail it leaves
                if kind == arcs.ENABLE:
                    lines.append(self.level("vrail", 0 if run.edge == "rise" else self.vdd))
                lines += [decks.alter_pwl("vin", [(0, low), (start, low), (start + ramp, high)]),
                          decks.transient(stop, step),
                          decks.write(name, vectors),
                          "destroy all"]
                ends.append(stop)
            names.append(name)
            stops.append(tuple(ends))
        fields = {"opening": decks.number(OPENING_NS * 1e-9), "open": decks.number(OPEN_NS * 1e-9),
                  "middle": f"{self.vdd / 2:g}"}
        text = self.render(TEMPLATES[kind], cell, chosen.arc.related, chosen.side, title, lines, vectors,
                           fields if kind != arcs.COMBINATIONAL else None, changing)
        return runner.Batch(text, tuple(names), tuple(stops), vectors, title)

    def pin_deck(self, cell, slew, title):
        """The deck that ramps a disabled output under each state of the data inputs, both edges a state."""
        enable = arcs.three_state_arcs(cell)[0]
        off = 1 if enable.sense == "negative_unate" else 0
        states = [enable.side_states[0].of(edge) for edge in ("fall", "rise")]
        side = arcs.SideState(((enable.related, off),))
        changing = [pin for pin, _ in states[0].levels]
        ramp, start = self.ramp(slew), START_NS * 1e-9
        stop = float(decks.number(start + ramp + PIN_WINDOW_NS * 1e-9))
        step = ramp / 50
        lines, names = [], []
        for state in states:
            name = f"state-{state.label}.raw"
            lines += [self.level(f"vhold_{pin.lower()}", self.vdd * level) for pin, level in state.levels]
            for low, high in ((0, self.vdd), (self.vdd, 0)):
                lines += [decks.alter_pwl("vin", [(0, low), (start, low), (start + ramp, high)]),
                          decks.transient(stop, step),
                          decks.write(name, PIN_VECTORS),
                          "destroy all"]
            names.append(name)

        # The output pin is the driven node, and nothing loads it
        text = self.render("output_pin", cell, cell.output, side, title, lines, PIN_VECTORS, None, changing)
        return runner.Batch(text, tuple(names), tuple((stop, stop) for _ in names), PIN_VECTORS, title), states


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edges:
    """Both output edges of one point, in seconds."""
    delay:      dict
    transition: dict
    settled:    bool


def measure_point(path, chosen, point, bench):
    plots = rawfile.read(path)
    if len(plots) != 2:
        raise TimingError(f"{path} holds {len(plots)} plots, not one for each input edge")
    vdd, thresholds = bench.vdd, bench.thresholds
    begin = START_NS * 1e-9
    kind = chosen.arc.kind

    delay, transition, settled = {}, {}, True
    for run, plot in zip(runs_of(chosen.arc), plots):
        time, vin = (plot[name].real for name in ("time", "v(in)"))
        # The deck rounds the stop time, so the last sample may lie a hair before it
        end = float(time[-1])
        edge = run.edge

        # Disable: the driver's current into the mid-supply source
        if kind == arcs.DISABLE:
            driver = plot["i(vsense)"].real
            enabled = float(np.interp(begin, time, driver))
            if enabled == 0.0 or abs(float(np.interp(end, time, driver)) / enabled) >= CURRENT_SHARE:
                settled = False
                continue
            delay[edge] = measure.current_fall(time, vin, driver, vdd, run.input_rises, thresholds, CURRENT_SHARE,
                                               begin, end)
            transition[edge] = 0.0
            continue

        # Enable and combinational: the output edge
        vout = plot["v(out)"].real
        output_rises = edge == "rise"
        if kind == arcs.ENABLE and not measure.settled(time, vout, 0.0 if output_rises else vdd, SETTLED * vdd, begin):
            raise TimingError(f"{path}: {chosen.label} {edge}: the output is at "
                              f"{float(np.interp(begin, time, vout)):.4g} V when the enable edge starts, not at "
                              f"the rail opposite its enabled level")
        target = vdd if output_rises else 0.0
        if not measure.settled(time, vout, target, SETTLED * vdd, end):
            settled = False
            continue
        delay[edge] = measure.delay(time, vin, vout, vdd, run.input_rises, output_rises, thresholds, begin, end)
        transition[edge] = measure.transition(time, vout, vdd, output_rises, thresholds, begin, end)
    return Edges(delay, transition, bool(settled))


def output_capacitance(cell, slew, bench, engine):
    """{"rise", "fall", "states", "capacitance"} of a three-state output with its driver off, in library units.

    Charge over swing on each edge of a ramp on the output pin, under each
    state of the data inputs. Rise and fall are the larger over the states,
    as the input pins take theirs, and the capacitance is their mean, which
    the deck's load capacitor is reduced by.
    """
    title = f"robustmargin output pin {bench.corner.name} {cell.short} {cell.output} slew {slew:g} ns"
    batch, states = bench.pin_deck(cell, slew, title)
    files = engine.run([batch], f"output pin {bench.corner.name}")[0]
    if isinstance(files, runner.RunError):
        raise files
    begin, unit = START_NS * 1e-9, bench.header.capacitance_unit
    found = {}
    for state, path in zip(states, files):
        plots = rawfile.read(path)
        if len(plots) != 2:
            raise TimingError(f"{path} holds {len(plots)} plots, not one for each edge of the output")
        edges = {}
        for edge, plot in zip(("rise", "fall"), plots):
            time, current = plot["time"].real, plot["i(vin)"].real
            end = float(time[-1])
            standing = float(np.interp(end, time, current))
            charge = measure.charge(time, current, begin, end) - standing * (end - begin)
            edges[edge] = rounded(abs(charge) / bench.vdd / unit)
        found[state.text] = edges
    return {"pin": cell.output, "three_state": cell.three_state, "slew": slew} | written_capacitance(found)


def written_capacitance(states):
    """{"rise", "fall", "capacitance", "states"}: the larger rise and fall over the states, and their mean."""
    if not states or any(sorted(edges) != ["fall", "rise"] for edges in states.values()):
        raise TimingError(f"an output capacitance needs a rise and a fall under each state, not {states!r}")
    rise, fall = (max(edges[edge] for edges in states.values()) for edge in ("rise", "fall"))
    return {"rise": rise, "fall": fall, "capacitance": rounded((rise + fall) / 2), "states": states}


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def probe_window(load_farads):
    """A generous first window, checked afterwards by the settling test."""
    return 1e-9 + 100e-9 * load_farads / 1e-12


class Estimate:
    """Delay and transition of each output edge, linear in load."""

    def __init__(self, loads, edges):
        self.loads, self.edges = loads, edges

    def window(self, ramp, load, edge):
        """(window, maximum step) of the transient that makes one output edge."""
        low, high = self.loads
        share = min(1.0, max(0.0, (load - low) / (high - low))) if high > low else 0.0
        delay = self.edges[0].delay[edge] + share * (self.edges[1].delay[edge] - self.edges[0].delay[edge])
        slew = self.edges[0].transition[edge] + share * (self.edges[1].transition[edge] - self.edges[0].transition[edge])
        return ramp + 2 * max(delay, 0.0) + 4 * slew + 50e-12, max(ramp, slew) / 50

    def point(self, arc, slew, load, ramp, unit):
        """A point in library units, with the window and step of each of its transients."""
        first, second = (self.window(ramp, load * unit, run.edge) for run in runs_of(arc))
        return Point(slew, load, (first[0], second[0]), (first[1], second[1]))


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def chunks(items, size=BATCH):
    if not items:
        return []
    count = math.ceil(len(items) / size)
    width = math.ceil(len(items) / count)
    return [items[at:at + width] for at in range(0, len(items), width)]


def simulate(work, bench, engine, stage, failed):
    """{(set, (slew, load)): Edges} for [(set, [(slew, load)], estimate or None)].

    A point whose deck fails, or whose output never settles, is left out of
    the result and recorded in failed with the reason.
    """
    unit = bench.header.capacitance_unit
    planned = []
    for chosen, pairs, estimate in work:
        for slew, load in pairs:
            if estimate is None:
                window = probe_window(load * unit)
                point = Point(slew, load, (window, window), (window / 200, window / 200))
            else:
                point = estimate.point(chosen.arc, slew, load, bench.ramp(slew), unit)
            planned.append((chosen, point))

    found, attempt = {}, 0
    while planned:
        batches, owners, by_set = [], [], {}
        for chosen, point in planned:
            by_set.setdefault(chosen, []).append(point)
        for chosen, points in by_set.items():
            for part in chunks(points):
                title = f"robustmargin timing {bench.corner.name} {chosen.label} {stage} {len(part)} points"
                batches.append(bench.deck(chosen, part, title))
                owners.append((chosen, part))
        paths = engine.run(batches, f"{stage} {bench.corner.name}" + (f" retry {attempt}" if attempt else ""), keep_going=True)

        again = []
        for (chosen, part), files in zip(owners, paths):
            for at, point in enumerate(part):
                pair = (point.slew, point.load)
                if isinstance(files, runner.RunError):
                    failed[chosen, pair] = f"its ngspice run failed: {str(files).splitlines()[0]}"
                    continue
                edges = measure_point(files[at], chosen, point, bench)
                if edges.settled:
                    found[chosen, pair] = edges
                elif attempt < RETRIES:
                    again.append((chosen, Point(point.slew, point.load, tuple(2 * window for window in point.windows),
                                                tuple(2 * step for step in point.steps))))
                else:
                    failed[chosen, pair] = (f"its output did not settle in {max(point.windows) * 1e9:.3g} ns at slew "
                                            f"{point.slew:g} ns and load {point.load:g} pF")
        planned, attempt = again, attempt + 1
    return found


def estimates(sets, grid, bench, engine, failed):
    """Each set's delay and transition at the lightest and heaviest load, least slew."""
    work = []
    for chosen in sets:
        slews, loads = grid[chosen.arc.cell]
        work.append((chosen, [(slews[0], loads[0]), (slews[0], loads[-1])], None))
    found = simulate(work, bench, engine, "probe", failed)
    unit = bench.header.capacitance_unit
    result = {}
    for chosen in sets:
        slews, loads = grid[chosen.arc.cell]
        ends = [found.get((chosen, (slews[0], load))) for load in (loads[0], loads[-1])]
        if None not in ends:
            result[chosen] = Estimate((loads[0] * unit, loads[-1] * unit), tuple(ends))
    return result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table_entry(edges, table, time_unit):
    edge = "rise" if "rise" in table else "fall"
    value = edges.delay[edge] if table.startswith("cell_") else edges.transition[edge]
    return value / time_unit


def allowed(simulated):
    """5 % of the simulated value or 2 ps, whichever is larger, in ns."""
    return max(BOUND_PERCENT / 100 * abs(simulated), BOUND_NS)


def tables_of(chosen, slews, loads, found, time_unit):
    """{table: 2-D list} of one arc under one side state."""
    return {table: [[table_entry(found[chosen, (slew, load)], table, time_unit) for load in loads] for slew in slews]
            for table in tables_for(chosen.arc)}


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation as STA tools do, extrapolating linearly outside."""
    slews, loads, values = np.asarray(slews, float), np.asarray(loads, float), np.asarray(values, float)
    if values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise TimingError(f"a table of {values.shape} does not fit axes of {len(slews)} and {len(loads)}")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise TimingError("table axes must rise")
    if not np.all(np.isfinite(values)):
        raise TimingError("a table holds a value that is not finite")
    i = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


# ------------------------------------------------------------------------------
# Characterisation of one corner
# ------------------------------------------------------------------------------

def unseen_values(chosen, fresh, points, time_unit):
    """{table: [(slew, load, simulated)]} of one arc under one side state at its unseen points."""
    return {table: [(slew, load, table_entry(fresh[chosen, (slew, load)], table, time_unit))
                    for slew, load, _, _ in points] for table in tables_for(chosen.arc)}


def measure_outputs(chosen_cells, bench, engine):
    """{cell: output capacitance} of the three-state cells, each set as its deck's load offset.

    A failed run stops the corner, since no point of the cell has a known
    load without it.
    """
    found = {}
    for cell in chosen_cells:
        if cell.enable:
            found[cell.name] = output_capacitance(cell, PIN_SLEW_NS, bench, engine)
            bench.offsets[cell.name] = found[cell.name]["capacitance"]
    return found


def measure_inputs(chosen_cells, tops, grid, bench, engine):
    """{(cell, pin): {"rise", "fall"}} of every input pin over its cell's range of output loads.

    The range runs from the cell's first load index to a share of tops[cell],
    its max_capacitance, or of its last load index where tops[cell] is None
    because no timing group of the cell ran. Loads are in library units. A
    failed measurement stops the corner, since the Liberty file needs every
    input's capacitance.
    """
    unit = bench.header.capacitance_unit
    requests = []
    for cell in chosen_cells:
        if cell.name not in tops:
            raise TimingError(f"pin capacitance at {bench.corner.name}: {cell.name} has no max_capacitance entry")
        first, last = grid[cell.name][1][0], grid[cell.name][1][-1]
        top = last if tops[cell.name] is None else tops[cell.name]
        try:
            loads = pins.load_range(first * unit, pins.LOAD_SHARE * top * unit)
        except pins.PinError as error:
            raise TimingError(f"pin capacitance at {bench.corner.name}: {cell.name}: {error}") from None
        requests += [pins.Request(cell, pin, side, bench.capacitor(cell, load / unit))
                     for pin in cell.inputs for side in pins.states_of(cell, pin) for load in loads]
    try:
        found = pins.measure_pins(requests, bench, engine)
    except (pins.PinError, runner.RunError, rawfile.RawfileError, measure.MeasureError) as error:
        raise TimingError(f"pin capacitance at {bench.corner.name}: {error}") from None
    return {key: {edge: rounded(value) for edge, value in edges.items()} for key, edges in found.items()}


def load_tops(results, corner):
    """{cell: max_capacitance in library units, or None} of each result, by the shipped output rule.

    The limit is taken over every timing group that ran, before the
    unseen-point check, and is None for a cell none of whose groups ran.
    """
    shipped = kit.nearest_shipped(corner).name
    tops = {}
    for result in results:
        cell = cells.cell(result["cell"])
        rule = limits.output_rules(cell.name, shipped)[cell.output]
        try:
            found = limits.result_limits(result, rule)
        except limits.LimitError as error:
            raise TimingError(f"{cell.name} at {corner.name}: {error}") from None
        tops[cell.name] = None if found is None else found[0]
    return tops


def check_loads(grid, bench):
    """Every load list must start above the output capacitance that its deck's load is reduced by."""
    for name, offset in bench.offsets.items():
        loads = grid[name][1]
        if not loads[0] > offset:
            raise TimingError(f"{name} at {bench.corner.name}: the first load index {loads[0]:g} does not lie "
                              f"above the capacitance {offset:g} of its output")


def characterise(corner, names, run, check, engine):
    """(results, unseen) of the named cells at one corner.

    The results hold one dictionary a cell. Unseen holds the fresh values of
    each arc under each side state at its unseen points, keyed by cell,
    related pin and side state, for the unseen-point check to judge.
    """
    if check not in ("full", "ci", "none"):
        raise TimingError(f"unseen-point check {check!r} is not full, ci or none")
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = Bench(corner, header, engine.build)
    chosen_cells = [cells.cell(name) for name in names]
    grid = {cell.name: committed_grid(cell, corner) for cell in chosen_cells}
    sets = [chosen for cell in chosen_cells for chosen in sets_of(cell)]
    outputs = measure_outputs(chosen_cells, bench, engine)
    check_loads(grid, bench)

    # Probe, grid and unseen points
    failed = {}
    estimate = estimates(sets, grid, bench, engine, failed)
    for chosen in sets:
        if chosen not in estimate:
            failed[chosen, "probe"] = next(reason for (other, _), reason in failed.items() if other == chosen)
    work = [(chosen, [(slew, load) for slew in grid[chosen.arc.cell][0] for load in grid[chosen.arc.cell][1]], estimate[chosen])
            for chosen in sets if chosen in estimate]
    found = simulate(work, bench, engine, "grid", failed)
    fresh, points = {}, {}
    if check != "none":
        points = {cell.name: unseen_points(*grid[cell.name], subset=check == "ci") for cell in chosen_cells}
        work = [(chosen, [(slew, load) for slew, load, _, _ in points[chosen.arc.cell]], estimate[chosen])
                for chosen in sets if chosen in estimate]
        fresh = simulate(work, bench, engine, "unseen", failed)

    results, unseen = [], {}
    for cell in chosen_cells:
        slews, loads = grid[cell.name]
        result = {"cell": cell.name, "corner": corner.name, "run": run, "slews": list(slews), "loads": list(loads),
                  "grid": "refined", "unseen_check": check, "capacitance": {}, "arcs": []}
        if cell.name in outputs:
            result["output"] = outputs[cell.name]

        for group in arcs.groups(cell):
            chosen = Set(group.arc, group.side)
            entry = {"related": group.arc.related, "output": group.arc.output, "sense": group.arc.sense,
                     "timing_type": group.arc.kind, "when": group.when, "side_state": group.side.text,
                     "unseen": {}, "kept": True}
            reasons = [reason for (other, _), reason in failed.items() if other == chosen]
            if reasons:
                entry |= {"kept": False, "failure": f"{len(reasons)} points failed; the first: {reasons[0]}"}
                result["arcs"].append(entry)
                continue
            entry["tables"] = tables_of(chosen, slews, loads, found, header.time_unit)
            if check != "none":
                unseen[cell.name, group.arc.related, group.side.text] = unseen_values(chosen, fresh, points[cell.name],
                                                                                      header.time_unit)
            result["arcs"].append(entry)
        results.append(result)

    # Pin capacitance over each cell's load range, which the tables give
    inputs = measure_inputs(chosen_cells, load_tops(results, corner), grid, bench, engine)
    for result in results:
        for pin in cells.cell(result["cell"]).inputs:
            result["capacitance"][pin] = inputs[result["cell"], pin]
    return results, unseen

# ==============================================================================
# timing.py
# NLDM delay, slew and pin capacitance from transients
# ==============================================================================

import dataclasses
import math
import pathlib

import numpy as np

from robustmargin import arcs, cells, kit, measure
from robustmargin.kit import netlist
from robustmargin.spice import decks, rawfile, runner

TABLES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VECTORS       = ("v(in)", "v(out)", "i(vin)")
SETTLED       = 0.02
RETRIES       = 2
BATCH         = 256
START_NS      = 0.02
BOUND_PERCENT = 5.0
BOUND_NS      = 0.002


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
class Point:
    """One grid point, with the window and maximum step of each input edge."""
    slew:    float
    load:    float
    windows: tuple
    steps:   tuple


def sets_of(cell):
    return [Set(arc, side) for arc in arcs.arcs(cell) for side in arc.side_states]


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

    def netlist(self, cell):
        """The re-emitted subcircuit of a cell, written once a bench."""
        if cell.name not in self.netlists:
            self.netlists[cell.name] = (netlist.read(cell.name).ports, netlist.write(cell.name, self.build / "netlists"))
        return self.netlists[cell.name]

    def ramp(self, slew):
        return measure.ramp_time(slew * self.header.time_unit, self.thresholds, True)

    def render(self, template, cell, driven, side, title, lines, saved, fields=None):
        """Deck text of a testbench with one pin driven, the others held and the output loaded."""
        ports, path = self.netlist(cell)
        held = [f"vhold_{pin.lower()} {pin.lower()} 0 {self.vdd * level:g}" for pin, level in side.levels]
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

    def deck(self, chosen, points, title):
        cell = cells.cell(chosen.arc.cell)

        # Each input edge is its own transient from its own operating point, so
        # that no inner node carries charge left by the edge before it
        lines, names, stops = [], [], []
        start = START_NS * 1e-9
        for at, point in enumerate(points):
            ramp = self.ramp(point.slew)
            name = f"point-{at:03d}.raw"
            lines.append(decks.alter_value("cload", point.load * self.header.capacitance_unit))
            ends = []
            for low, high, window, step in ((0, self.vdd, point.windows[0], point.steps[0]),
                                            (self.vdd, 0, point.windows[1], point.steps[1])):
                stop = float(decks.number(start + window))
                lines += [decks.alter_pwl("vin", [(0, low), (start, low), (start + ramp, high)]),
                          decks.transient(stop, step),
                          decks.write(name, VECTORS),
                          "destroy all"]
                ends.append(stop)
            names.append(name)
            stops.append(tuple(ends))
        text = self.render("timing", cell, chosen.arc.related, chosen.side, title, lines, VECTORS)
        return runner.Batch(text, tuple(names), tuple(stops), VECTORS, title)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edges:
    """Both output edges of one point, in seconds and farads."""
    delay:       dict
    transition:  dict
    capacitance: dict
    settled:     bool


def measure_point(path, chosen, point, bench):
    plots = rawfile.read(path)
    if len(plots) != 2:
        raise TimingError(f"{path} holds {len(plots)} plots, not one for each input edge")
    vdd, thresholds = bench.vdd, bench.thresholds
    begin = START_NS * 1e-9

    delay, transition, capacitance, settled = {}, {}, {}, True
    for input_rises, plot in zip((True, False), plots):
        time, vin, vout, current = (plot[name].real for name in ("time", *VECTORS))
        # The deck rounds the stop time, so the last sample may lie a hair before it
        end = float(time[-1])
        output_rises = chosen.arc.output_rises(input_rises)
        edge = "rise" if output_rises else "fall"
        target = vdd if output_rises else 0.0
        settled &= measure.settled(time, vout, target, SETTLED * vdd, end)
        delay[edge] = measure.delay(time, vin, vout, vdd, input_rises, output_rises, thresholds, begin, end)
        transition[edge] = measure.transition(time, vout, vdd, output_rises, thresholds, begin, end)

        # Charge over swing, less the standing gate current at the window's end
        standing = float(np.interp(end, time, current))
        charge = -(measure.charge(time, current, begin, end) - standing * (end - begin))
        capacitance["rise" if input_rises else "fall"] = abs(charge) / vdd
    return Edges(delay, transition, capacitance, bool(settled))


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
        """A point in library units, with the window and step of its input rise and fall."""
        rise, fall = (self.window(ramp, load * unit, "rise" if arc.output_rises(rises) else "fall") for rises in (True, False))
        return Point(slew, load, (rise[0], fall[0]), (rise[1], fall[1]))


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
            for table in TABLES}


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

def capacitance_point(slews, loads):
    """The grid point nearest a 50 ps slew at the lightest load."""
    slew = min(slews, key=lambda value: abs(math.log(value / 0.05)))
    return slew, loads[0]


def unseen_values(chosen, fresh, points, time_unit):
    """{table: [(slew, load, simulated)]} of one arc under one side state at its unseen points."""
    return {table: [(slew, load, table_entry(fresh[chosen, (slew, load)], table, time_unit))
                    for slew, load, _, _ in points] for table in TABLES}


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
        point = capacitance_point(slews, loads)
        for pin in cell.inputs:
            measured = [found[chosen, point].capacitance for chosen in sets
                        if chosen.arc.cell == cell.name and chosen.arc.related == pin and (chosen, point) in found]
            if measured:
                result["capacitance"][pin] = {edge: max(entry[edge] for entry in measured) / header.capacitance_unit
                                              for edge in ("rise", "fall")}
        for group in arcs.groups(cell):
            chosen = Set(group.arc, group.side)
            entry = {"related": group.arc.related, "output": group.arc.output, "sense": group.arc.sense,
                     "when": group.when, "side_state": group.side.text, "unseen": {}, "kept": True}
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
    return results, unseen

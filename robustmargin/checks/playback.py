# ==============================================================================
# playback.py
# Noise tables read back and held against fresh runs
# ==============================================================================

import dataclasses
import itertools
import math

import numpy as np

from robustmargin import cells, kit
from robustmargin.liberty import reader
from robustmargin.methods import noise, timing

# Heights beyond this share of vdd cannot be a glitch on the supply
HIGHEST_SHARE = 2.0


class PlaybackError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def interpolate(axes, values, point):
    """Multilinear interpolation as STA tools do, extrapolating linearly outside."""
    values = np.asarray(values, float)
    if values.shape != tuple(len(axis) for axis in axes) or len(point) != len(axes):
        raise PlaybackError(f"a table of {values.shape} does not fit axes of {[len(axis) for axis in axes]} "
                            f"and a point of {len(point)} values")
    if any(len(axis) < 2 or np.any(np.diff(axis) <= 0) for axis in axes):
        raise PlaybackError("table axes must rise through two or more values")
    if not np.all(np.isfinite(values)):
        raise PlaybackError("a table holds a value that is not finite")
    if not all(math.isfinite(value) for value in point):
        raise PlaybackError(f"the point {point} holds a value that is not finite")
    places, shares = [], []
    for axis, value in zip(axes, point):
        axis = np.asarray(axis, float)
        at = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        places.append(at)
        shares.append((value - axis[at]) / (axis[at + 1] - axis[at]))
    total = 0.0
    for steps in itertools.product((0, 1), repeat=len(axes)):
        weight = math.prod(share if step else 1 - share for share, step in zip(shares, steps))
        total += weight * values[tuple(at + step for at, step in zip(places, steps))]
    return float(total)


# ------------------------------------------------------------------------------
# Gating points
# ------------------------------------------------------------------------------

def chosen_cells(axes, subset):
    """Index tuples of the grid cells whose centres are played back."""
    last = [len(axis) - 2 for axis in axes]
    if not subset:
        return list(itertools.product(*(range(count + 1) for count in last)))

    # Every corner cell of the grid, which holds the narrowest widths and the
    # last interval of every axis, and the middle cell
    wanted = list(itertools.product(*((0, count) for count in last)))
    wanted.append(tuple(count // 2 for count in last))
    return list(dict.fromkeys(wanted))


def cell_corners(axes, values, point):
    """The table's values at the corners of the grid cell that holds a point."""
    places = [int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
              for axis, value in zip(axes, point)]
    return [float(values[tuple(at + step for at, step in zip(places, steps))])
            for steps in itertools.product((0, 1), repeat=len(axes))]


def adjacent(values, full):
    """Indices of the intervals of an axis whose ends are neighbours on the full axis it was cut from."""
    places = []
    for value in values:
        near = [at for at, other in enumerate(full) if math.isclose(value, other, rel_tol=1e-6, abs_tol=1e-12)]
        if not near:
            raise PlaybackError(f"axis value {value:g} is not on the committed axis it was cut from")
        places.append(near[0])
    return [at for at in range(len(values) - 1) if places[at + 1] == places[at] + 1]


def subset_cells(table, subset, committed):
    """Every cell of a table on a CI subset grid that is a cell of its committed grid.

    The subset leaves out the middle of each axis, so a cell across the gap
    is not a cell of the committed grid and is never judged.
    """
    region = table.region.name
    if len(table.axes[0]) != len(subset.widths) or len(table.axes[-1]) != len(subset.loads) or (
            len(table.axes) == 3 and len(table.axes[1]) != len(subset.heights[region])):
        raise PlaybackError(f"{table.cell} {table.key} {table.group}: its axes do not have the lengths of its CI subset")
    axes = [adjacent(table.axes[0], committed.widths)]
    if len(table.axes) == 3:
        shares = adjacent(subset.heights[region], committed.heights[region])
        axes.append(shares)
    axes.append(adjacent(table.axes[-1], committed.loads))
    if not all(axes):
        raise PlaybackError(f"{table.cell} {table.key} {table.group}: an axis of its CI subset holds no interval of "
                            f"the committed grid")
    return list(itertools.product(*axes))


def along(axes, cell, share):
    """The point a share of the way along a grid cell's diagonal."""
    return tuple(timing.rounded(axis[at] + share * (axis[at + 1] - axis[at])) for axis, at in zip(axes, cell))


def points_of(axes, cell):
    """The gating points of a grid cell, a third and two thirds along its diagonal.

    The refinement simulates every cell centre, so a centre is never a
    gating point.
    """
    return [along(axes, cell, share) for share in (1 / 3, 2 / 3)]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Verdict:
    """The worst point of one table against its bound, with the simulated and tabulated peaks there."""
    table:        reader.Table
    points:       int
    error:        float
    allowed:      float
    simulated:    float
    interpolated: float
    point:        tuple
    problem:      str = ""
    peaks:        tuple = ()

    @property
    def ratio(self):
        return abs(self.error) / self.allowed if not self.problem else math.inf

    @property
    def passed(self):
        return not self.problem and self.ratio <= 1.0

    @property
    def onset(self):
        """Whether a propagated table's worst point lies at the onset: its simulated or tabulated peak, or a
        corner of its grid cell in the height table, below twice the floor, where the refinement judges no width."""
        return bool(self.peaks) and min(self.peaks) < noise.ONSET * noise.FLOOR


def judge(table, judged):
    """The Verdict of [(point, simulated, interpolated)] or [(point, simulated, interpolated, peaks)] of one table."""
    if not judged:
        raise PlaybackError(f"{table.cell} {table.key} {table.group}: no point to judge")
    bound = noise.allowed_width if table.quantity == "width" else noise.allowed_height
    worst = None
    for entry in judged:
        point, simulated, interpolated, *peaks = entry
        if not (math.isfinite(simulated) and math.isfinite(interpolated)):
            raise PlaybackError(f"{table.cell} {table.key} {table.group}: a value at {point} is not finite")
        found = Verdict(table, len(judged), interpolated - simulated, bound(simulated), simulated, interpolated, point,
                        peaks=tuple(peaks[0]) if peaks else ())
        if worst is None or found.ratio > worst.ratio:
            worst = found
    return worst


def plausible(table, vdd):
    """Why a table's heights cannot be glitches on this supply, or an empty string."""
    heights = []
    if table.quantity in ("immunity", "height"):
        heights += list(table.values.ravel())
    if len(table.axes) == 3:
        heights += list(table.axes[1])
    if any(value < 0 or value > HIGHEST_SHARE * vdd for value in heights):
        return (f"heights run from {min(heights):g} to {max(heights):g} V, outside 0 to "
                f"{HIGHEST_SHARE * vdd:g} V on a {vdd:g} V supply")
    return ""


def offsets(path, tables, bench, engine):
    """Measure the output capacitance of each three-state cell afresh, which must be the file's own.

    Its noise tables are indexed by the total capacitance on the output, so
    each fresh run's load is the index less that capacitance.
    """
    chosen = sorted({table.cell for table in tables if cells.cell(table.cell).enable})
    if not chosen:
        return
    _, outputs, _ = reader.read_timing(path)
    written = {(output.cell, output.pin): output.capacitance for output in outputs}
    timing.measure_outputs([cells.cell(name) for name in chosen], bench, engine)
    for name in chosen:
        cell = cells.cell(name)
        found = written.get((name, cell.output), math.nan)
        if not abs(found - bench.offsets[name]) <= 1e-6 * bench.offsets[name]:
            raise PlaybackError(f"{name}: {cell.output} has a capacitance of {found:g} pF in {path}, and "
                                f"{bench.offsets[name]:g} pF measured afresh")


def play(path, subset, engine, on_subset=()):
    """[Verdict] of every noise table of a written Liberty file, each against its own side state."""
    corner, tables = reader.read(path)
    if not tables:
        raise PlaybackError(f"{path} holds no noise group")
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = noise.Bench(corner, header, engine.build)
    offsets(path, tables, bench, engine)

    # Points of every table; a table whose results lie on the CI subset of
    # its lists is judged in cells of its committed grid
    subsets = noise.ci_grids() if on_subset else {}
    committed = noise.grids() if on_subset else {}
    wanted, problems, sets = {}, {}, {}
    for table in tables:
        sets[table] = noise.Set(table.cell, table.pin, table.side, table.region)
        problem = plausible(table, corner.vdd)
        if problem:
            problems[table] = problem
            continue
        key = (table.cell, corner.name, table.pin)
        if (table.cell, table.pin) in on_subset and key not in subsets:
            raise PlaybackError(f"{table.cell} {table.key} at {corner.name} is on the CI subset, which "
                                f"{noise.CI_GRIDS.name} does not hold")
        chosen = (subset_cells(table, subsets[key], committed[key]) if (table.cell, table.pin) in on_subset
                  else chosen_cells(table.axes, subset))
        wanted[table] = [point for cell in chosen for point in points_of(table.axes, cell)]

    # Fresh immunity searches at the width and load points
    keys = [(sets[table], width, load) for table, points in wanted.items() if table.quantity == "immunity"
            for width, load in points]
    found = noise.search(list(dict.fromkeys(keys)), bench, engine, "playback immunity")

    # Fresh bumps at the width, height and load points
    work = {}
    for table, points in wanted.items():
        if table.quantity != "immunity":
            work.setdefault(sets[table], {}).update(dict.fromkeys(points))
    bumps = noise.simulate([(chosen, list(points)) for chosen, points in work.items()], bench, engine,
                           "playback propagated")

    # The height table of each width table, for the peak at its worst point
    heights = {(table.cell, table.key, table.region.name): table for table in tables if table.quantity == "height"}

    verdicts = []
    for table in tables:
        if table in problems:
            verdicts.append(Verdict(table, 0, math.nan, math.nan, math.nan, math.nan, (), problems[table]))
            continue
        chosen, judged = sets[table], []
        for point in wanted[table]:
            interpolated = interpolate(table.axes, table.values, point)
            if table.quantity == "immunity":
                judged.append((point, found[chosen, point[0], point[1]].height, interpolated))
                continue
            answer = bumps[chosen, point]
            if answer.failed:
                verdicts.append(Verdict(table, 0, math.nan, math.nan, math.nan, math.nan, point,
                                        f"the output fails at {point}, inside the table"))
                break
            partner = heights.get((table.cell, table.key, table.region.name))
            if partner is None:
                raise PlaybackError(f"{table.cell} {table.key} {table.group}: the file holds no height table of "
                                    f"the same region")
            peaks = (answer.height, interpolate(partner.axes, partner.values, point),
                     min(cell_corners(partner.axes, partner.values, point)))
            judged.append((point, answer.height if table.quantity == "height" else answer.width, interpolated, peaks))
        else:
            verdicts.append(judge(table, judged))
    return corner, verdicts


# ------------------------------------------------------------------------------
# Summary and report
# ------------------------------------------------------------------------------

def unit_of(table):
    return "ps" if table.quantity == "width" else "mV"


def shown(table, value):
    """A height in mV or a width in ps."""
    return 1000 * value


def onset_text(verdict):
    """Whether a miss lies at the onset, with the peaks that decide it."""
    simulated, tabulated, corner = verdict.peaks
    return (f"{'at' if verdict.onset else 'not at'} the onset (peak {1000 * simulated:.3f} mV simulated, "
            f"{1000 * tabulated:.3f} mV tabulated, {1000 * corner:.3f} mV at the least corner of its cell)")


def line_of(corner, verdict):
    table = verdict.table
    name = f"{table.cell}/{corner.name} {table.key} {table.group}"
    if verdict.problem:
        return f"miss  {name}: {verdict.problem}"
    unit = unit_of(table)
    state = "pass" if verdict.passed else "miss"
    where = ", ".join(f"{value:g}" for value in verdict.point)
    line = (f"{state}  {name}: {verdict.points} points, worst error {shown(table, verdict.error):+.2f} {unit} "
            f"against {shown(table, verdict.allowed):.2f} {unit} allowed ({verdict.ratio:.2f} of the bound) at ({where})")
    if verdict.peaks and not verdict.passed:
        line += f", {onset_text(verdict)}"
    return line


def pending_row(corner, verdict, run, full):
    """The row of signoff/pending that lists a table that missed, with its measured error."""
    table = verdict.table
    key = f"noise:{table.cell}/{corner.name}/{table.key}/{table.group}"
    playback = "full playback" if full else "playback of the CI subset"
    if verdict.problem:
        return f"{key}  Left out. The {playback} of run {run} could not judge it: {verdict.problem}."
    unit = unit_of(table)
    units = ("ns", "V", "pF") if len(verdict.point) == 3 else ("ns", "pF")
    where = ", ".join(f"{value:g} {name}" for value, name in zip(verdict.point, units))
    row = (f"{key}  Left out. The {playback} of run {run} misses by {shown(table, verdict.error):+.2f} {unit} "
           f"against {shown(table, verdict.allowed):.2f} {unit} allowed ({verdict.ratio:.2f} of the bound) at {where}")
    if verdict.peaks:
        row += f", {onset_text(verdict)}"
    return row + "."


def summary(found):
    """One line a table."""
    return [line_of(corner, verdict) for _, corner, verdicts in found for verdict in verdicts]


def load_list(loads, axis):
    """Loads named one by one, or as a run to the last load of the axis."""
    loads = sorted(loads)
    if len(loads) > 2 and loads == list(axis[len(axis) - len(loads):]):
        return f"every load from {loads[0]:g} to the last, {axis[-1]:g}"
    return ", ".join(f"{load:g}" for load in loads)


def states_of(noise_results):
    """(corner, cell, pin key, pin, state) of every side state of the noise results."""
    return [(result["corner"], result["cell"].removeprefix(cells.PREFIX), noise.state_key(name, state), pin, state)
            for result in noise_results for name, pin in result["pins"].items() for state in pin["states"]]


def onset_of(verdict):
    """The onset column of a table: whether a width table's miss lies at the onset."""
    if verdict.passed or not verdict.peaks:
        return ""
    return "yes" if verdict.onset else "no"


def keeper_lines(noise_results):
    """A paragraph on the keeper and the load offset of the three-state cells, or nothing."""
    chosen = sorted({result["cell"] for result in noise_results if cells.cell(result["cell"]).enable})
    if not chosen:
        return []
    named = " and ".join(cells.cell(name).short for name in chosen)
    return ["",
            f"The noise tables of {named} are indexed by the total capacitance on the output, and each run's load "
            "capacitor is the index less the output's own capacitance with its driver off. A run whose input rests "
            "where the output is disabled holds the output at the rail opposite its data through a keeper of "
            f"{noise.KEEPER_OHMS / 1e3:g} kOhm to that rail, in the build and in this playback alike."]


def report(found, run, command, noise_results=(), subset=False):
    """A short Markdown report of a playback, with the search limits, gaps and widths of the noise results."""
    floors = sorted({result["floor"] for result in noise_results}) or [noise.FLOOR]
    lines = ["# Noise playback report",
             "",
             f"This report is written by `robustmargin playback` (robustmargin/checks/playback.py) in run {run}. "
             f"The tables were made by `{command}`. Each table was read back from a fresh write of the Liberty file "
             "that holds every table, "
             f"interpolated at {'the fixed CI subset of grid cells' if subset else 'every grid cell'}, each at a "
             "third and at two thirds of its diagonal, and held against a fresh simulation of each point under the "
             "side state of its timing group. The cell centres are the refinement's own points and are not judged. "
             "The bound is 5 % or 15 mV, whichever is larger, for heights, and 5 % or 2 ps for widths.",
             *keeper_lines(noise_results),
             "",
             "## 1 Worst error of each table",
             "",
             "The table below gives, for each noise table, the number of points played back and its worst signed "
             "error, table less simulation, in mV for heights and in ps for widths. A pin with several side states "
             "has one table of each kind for each, named by the condition of its timing group. A propagated table "
             "that misses is marked at the onset where the simulated or tabulated peak at its worst point, or the "
             "height table at a corner of the grid cell that holds it, lies below twice the floor of "
             f"{' and '.join(f'{1000 * floor:g} mV' for floor in floors)}, where the refinement judges no width.",
             "",
             "| corner | cell | pin | table | points | worst error | unit | share of bound | passed | at the onset |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for _, corner, verdicts in found:
        for verdict in verdicts:
            table = verdict.table
            short = table.cell.removeprefix(cells.PREFIX)
            if verdict.problem:
                lines.append(f"| {corner.name} | {short} | {table.key} | {table.group} | 0 | {verdict.problem} "
                             f"| | | no | |")
                continue
            lines.append(f"| {corner.name} | {short} | {table.key} | {table.group} | {verdict.points} | "
                         f"{shown(table, verdict.error):+.2f} | {unit_of(table)} | {verdict.ratio:.2f} | "
                         f"{'yes' if verdict.passed else 'no'} | {onset_of(verdict)} |")

    # Tables left out
    missed = [(corner, verdict) for _, corner, verdicts in found for verdict in verdicts if not verdict.passed]
    lines += ["",
              "## 2 Tables left out",
              "",
              ("Every table lies within its bound, and none is left out." if not missed else
               "The tables below miss their bound. Each is left out of the written Liberty file and stands on "
               "`signoff/pending` with its measured error."),
              ""]
    lines += [f"- `{line_of(corner, verdict)}`" for corner, verdict in missed]

    # Height axes against the immunity
    lines += ["",
              "## 3 Height axes",
              "",
              "Each propagated table's height axis ends at 95 % of the lowest immunity of its side state over its "
              "widths and loads. The table below gives that end and the gap from it to the largest immunity of the "
              "same side state and region. Heights in the gap lie outside the table.",
              "",
              "| corner | cell | pin | region | axis end (V) | largest immunity (V) | gap (V) |",
              "|---|---|---|---|---|---|---|"]
    for corner, short, key, pin, state in states_of(noise_results):
        for region in noise.REGIONS:
            end = state["propagated"][region.name]["heights"][-1]
            largest = max(value for row in state["immunity"][region.name]["values"] for value in row)
            lines.append(f"| {corner} | {short} | {key} | {region.name} | {end:.4f} | {largest:.4f} | "
                         f"{state['gap'][region.name]:.4f} |")

    # Entries at the search limit
    lines += ["",
              "## 4 Entries at the search limit",
              "",
              "An immunity entry at the search limit means that the output did not fail at that height. It is a "
              "measured bound from a good run. The entries are listed below by width, with the loads in pF.",
              ""]
    limits = {result["corner"]: result["limit"] for result in noise_results}
    for corner, short, key, pin, state in states_of(noise_results):
        for region in noise.REGIONS:
            table = state["immunity"][region.name]
            marked = {}
            for width, row in zip(pin["widths"], table["bound"]):
                loads = [load for load, bound in zip(pin["loads"], row) if bound]
                if loads:
                    marked[width] = loads
            total = sum(len(loads) for loads in marked.values())
            title = (f"- {corner} {short} {key} {region.immunity}: "
                     f"{total} of {len(pin['widths']) * len(pin['loads'])} entries at {limits[corner]:g} V")
            lines.append(title + ("." if not marked else ","))
            for width, loads in marked.items():
                lines.append(f"  - width {width:g} ns: {load_list(loads, pin['loads'])}")

    # Widths not resolved
    lines += ["",
              "## 5 Bump widths not resolved",
              "",
              "A bump with fewer than five time steps above its level, half its peak or the floor, has a width "
              "that moves with the time step. Each such entry is listed below for each propagated width table, by "
              "width and input height, with the loads in pF. A peak below the floor is no bump and is not listed.",
              ""]
    for corner, short, key, pin, state in states_of(noise_results):
        for region in noise.REGIONS:
            table = state["propagated"][region.name]
            total = len(pin["widths"]) * len(table["heights"]) * len(pin["loads"])
            grouped = {}
            for i, j, k in table["unresolved"]:
                grouped.setdefault((pin["widths"][i], table["heights"][j]), []).append(pin["loads"][k])
            lines.append(f"- {corner} {short} {key} {region.propagated('width')}: {len(table['unresolved'])} of "
                         f"{total} entries" + ("," if grouped else "."))
            for (width, height), loads in grouped.items():
                lines.append(f"  - width {width:g} ns, height {height:g} V: {load_list(loads, pin['loads'])}")
    return "\n".join(lines) + "\n"

# ==============================================================================
# refine.py
# Index lists refined by the midpoint check
# ==============================================================================

import dataclasses
import itertools
import math

from robustmargin import arcs, cells, kit
from robustmargin.methods import timing
from robustmargin.methods.timing import middles, rounded

HALF_BOUND = 0.5
ITERATIONS = 6
MOST_INDEX = 24


@dataclasses.dataclass
class Refinement:
    cell:       str
    corner:     str
    slews:      list
    loads:      list
    worst:      float
    iterations: int
    converged:  bool
    resumed:    bool = False


# ------------------------------------------------------------------------------
# Midpoint errors
# ------------------------------------------------------------------------------

def ratio(simulated, interpolated, allowed=timing.allowed):
    """Linear error as a share of the unseen-point bound."""
    return abs(interpolated - simulated) / allowed(simulated)


def interval_errors(axis, others, value, along_slew, allowed=timing.allowed):
    """The worst midpoint ratio of each interval of one axis, over the other axis."""
    worst = []
    for at, middle in enumerate(middles(axis)):
        found = 0.0
        for other in others:
            if along_slew:
                low, high, mid = value(axis[at], other), value(axis[at + 1], other), value(middle, other)
            else:
                low, high, mid = value(other, axis[at]), value(other, axis[at + 1]), value(other, middle)
            found = max(found, ratio(mid, (low + high) / 2, allowed))
        worst.append(found)
    return worst


def centre_errors(slews, loads, value, allowed=timing.allowed):
    """{(i, j): bilinear ratio at each cell centre}."""
    found = {}
    for i, slew in enumerate(middles(slews)):
        for j, load in enumerate(middles(loads)):
            corners = [value(a, b) for a in slews[i:i + 2] for b in loads[j:j + 2]]
            found[i, j] = ratio(value(slew, load), sum(corners) / 4, allowed)
    return found


def additions(slews, loads, values, allowed=timing.allowed):
    """Slews and loads to add, from every table of every arc."""
    slew_worst, load_worst = [0.0] * (len(slews) - 1), [0.0] * (len(loads) - 1)
    centre_worst = {}
    for value in values:
        for at, found in enumerate(interval_errors(slews, loads, value, True, allowed)):
            slew_worst[at] = max(slew_worst[at], found)
        for at, found in enumerate(interval_errors(loads, slews, value, False, allowed)):
            load_worst[at] = max(load_worst[at], found)
        for key, found in centre_errors(slews, loads, value, allowed).items():
            centre_worst[key] = max(centre_worst.get(key, 0.0), found)

    add_slews = {at for at, found in enumerate(slew_worst) if found > HALF_BOUND}
    add_loads = {at for at, found in enumerate(load_worst) if found > HALF_BOUND}

    # A centre can miss while both edges through it pass. The worse axis is
    # split, or both where neither edge shows a quarter of the bound
    for (i, j), found in centre_worst.items():
        if found > HALF_BOUND and i not in add_slews and j not in add_loads:
            twisted = max(slew_worst[i], load_worst[j]) < HALF_BOUND / 2
            if twisted or slew_worst[i] >= load_worst[j]:
                add_slews.add(i)
            if twisted or load_worst[j] > slew_worst[i]:
                add_loads.add(j)
    worst = max([*slew_worst, *load_worst, *centre_worst.values()])
    return sorted(add_slews), sorted(add_loads), worst


def midpoints(axis, intervals):
    added = middles(axis)
    return sorted([*axis, *(added[at] for at in intervals)])


# ------------------------------------------------------------------------------
# Refinement of one corner
# ------------------------------------------------------------------------------

def stop_on(failed):
    """A refinement stops at the first point that failed, since its lists would be incomplete."""
    if failed:
        (chosen, pair), reason = next(iter(failed.items()))
        raise timing.TimingError(f"refinement stopped: {chosen.label} at {pair}: {reason}")


def shipped_lists(cell, corner, offset=None):
    """[slews, loads] of a cell's shipped delay tables at the nearest shipped corner, rounded.

    A three-state output's loads are total capacitances, and the kit's first
    is its own pin capacitance plus a small external load. That first index
    is moved to the same external load plus the output capacitance measured
    here, which can exceed the kit's at the hot corners, so that no deck's
    load capacitor is negative.
    """
    shipped = kit.nearest_shipped(corner).name
    slews, loads = ([rounded(value) for value in axis] for axis in kit.index_values(cell.name, shipped))
    if not cell.enable:
        return [slews, loads]
    if offset is None:
        raise timing.TimingError(f"{cell.name}: the capacitance of {cell.output} is not measured at {corner.name}")
    own = kit.shipped_outputs(cell.name, shipped)[cell.output].own_capacitance
    first = rounded(loads[0] - own + offset)
    if not (own < loads[0] and first < loads[1]):
        raise timing.TimingError(f"{cell.name}: the kit's first load index {loads[0]:g} at {shipped} less its "
                                 f"{cell.output} capacitance {own:g} leaves no external load, or the moved index "
                                 f"{first:g} passes the second, {loads[1]:g}")
    return [slews, [first, *loads[1:]]]


def refine(corner, names, engine, resume=False):
    """Refined lists of each named cell at one corner.

    The refinement starts from the shipped lists, or with resume from the
    committed lists where they exist, which holds every point they have.
    """
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = timing.Bench(corner, header, engine.build)
    chosen_cells = [cells.cell(name) for name in names]
    committed = cells.grids() if resume else {}
    timing.measure_outputs(chosen_cells, bench, engine)
    grid = {cell.name: [list(axis) for axis in committed[cell.name, corner.name]] if (cell.name, corner.name) in committed
            else shipped_lists(cell, corner, bench.offsets.get(cell.name))
            for cell in chosen_cells}
    timing.check_loads(grid, bench)
    sets = [chosen for cell in chosen_cells for chosen in timing.sets_of(cell)]
    failed = {}
    estimate = timing.estimates(sets, {name: tuple(axes) for name, axes in grid.items()}, bench, engine, failed)
    stop_on(failed)
    known, open_cells = {}, {cell.name for cell in chosen_cells}
    results = {}

    for iteration in range(1, ITERATIONS + 1):
        work = []
        for chosen in sets:
            if chosen.arc.cell not in open_cells:
                continue
            slews, loads = grid[chosen.arc.cell]
            slew_axis = sorted({*slews, *middles(slews)})
            load_axis = sorted({*loads, *middles(loads)})
            wanted = [(slew, load) for slew in slew_axis for load in load_axis if (chosen, (slew, load)) not in known]
            if wanted:
                work.append((chosen, wanted, estimate[chosen]))
        known |= timing.simulate(work, bench, engine, f"refine {iteration}", failed)
        stop_on(failed)

        for cell in chosen_cells:
            if cell.name not in open_cells:
                continue
            slews, loads = grid[cell.name]
            values = []
            for group in arcs.groups(cell):
                chosen = timing.Set(group.arc, group.side)
                for table in timing.tables_for(group.arc):
                    def value(slew, load, chosen=chosen, table=table):
                        return timing.table_entry(known[chosen, (slew, load)], table, header.time_unit)
                    values.append(value)
            add_slews, add_loads, worst = additions(slews, loads, values)
            full = len(slews) + len(add_slews) > MOST_INDEX or len(loads) + len(add_loads) > MOST_INDEX
            done = not add_slews and not add_loads
            if done or full or iteration == ITERATIONS:
                results[cell.name] = Refinement(cell.name, corner.name, slews, loads, worst, iteration, done,
                                                (cell.name, corner.name) in committed)
                open_cells.discard(cell.name)
            else:
                grid[cell.name] = [midpoints(slews, add_slews), midpoints(loads, add_loads)]
        if not open_cells:
            break
    return [results[cell.name] for cell in chosen_cells]


# ------------------------------------------------------------------------------
# Committed lists
# ------------------------------------------------------------------------------

def write(refinements, run, path=cells.GRIDS):
    """Merge refined lists into the committed grid file."""
    entries = {f"{cell.removeprefix(cells.PREFIX)}@{corner}": axes for (cell, corner), axes in cells.grids(path).items()}
    notes = {}
    for found in refinements:
        key = f"{found.cell.removeprefix(cells.PREFIX)}@{found.corner}"
        entries[key] = (found.slews, found.loads)
        notes[key] = (f"# {len(found.slews)} slews by {len(found.loads)} loads, worst midpoint error "
                      f"{found.worst:.2f} of the bound after {found.iterations} iterations"
                      + (" from the committed lists" if found.resumed else "")
                      + ("" if found.converged else ", not converged"))

    # Notes of entries not refined in this run are kept
    old, lines = {}, path.read_text().splitlines() if path.exists() else []
    for line, following in zip(lines, lines[1:]):
        if line.startswith("[\"") and following.startswith("# "):
            old[line[2:-2]] = following
    lines = ["# ==============================================================================",
             "# grids.toml",
             "# Refined index lists, generated by robustmargin refine",
             "# ==============================================================================",
             "#",
             "# Generated by robustmargin/methods/refine.py; the lists are measured outside CI and",
             f"# kept fixed. Last written by run {run}. Slews in ns, loads in pF.",
             ""]
    for key in sorted(entries):
        slews, loads = entries[key]
        lines += [f"[\"{key}\"]", notes.get(key, old.get(key, "# carried over")),
                  "slews = [" + ", ".join(f"{value:.7g}" for value in slews) + "]",
                  "loads = [" + ", ".join(f"{value:.7g}" for value in loads) + "]", ""]
    path.write_text("\n".join(lines))
    return path


# ------------------------------------------------------------------------------
# Noise grids
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class NoiseRefinement:
    cell:       str
    corner:     str
    pin:        str
    widths:     list
    loads:      list
    heights:    dict
    worst:      float
    iterations: int
    converged:  bool
    held:       str = ""
    resumed:    bool = False


def share_middles(shares):
    return [(low + high) / 2 for low, high in zip(shares, shares[1:])]


def errors_nd(axes, centres_of, value, allowed):
    """(worst midpoint ratio of each interval of each axis, {cell: ratio at its centre}) of a table.

    A value of None is a point that is not judged, and every midpoint or
    centre that reads it is left out.
    """
    intervals = [[0.0] * (len(axis) - 1) for axis in axes]
    for dimension, axis in enumerate(axes):
        others = [[None] if d == dimension else range(len(other)) for d, other in enumerate(axes)]
        for place in itertools.product(*others):
            def at(index, place=place, dimension=dimension):
                return tuple(index if d == dimension else axes[d][i] for d, i in enumerate(place))
            for k, middle in enumerate(centres_of[dimension]):
                low, high, found = value(at(axis[k])), value(at(axis[k + 1])), value(at(middle))
                if None not in (low, high, found):
                    intervals[dimension][k] = max(intervals[dimension][k], ratio(found, (low + high) / 2, allowed))
    centres = {}
    for cell in itertools.product(*(range(len(axis) - 1) for axis in axes)):
        corners = [value(tuple(axes[d][i + step] for d, (i, step) in enumerate(zip(cell, steps))))
                   for steps in itertools.product((0, 1), repeat=len(axes))]
        centre = value(tuple(centres_of[d][i] for d, i in enumerate(cell)))
        centres[cell] = 0.0 if None in (centre, *corners) else ratio(centre, sum(corners) / len(corners), allowed)
    return intervals, centres


def needed(axes, centres_of):
    """Every point that the midpoint check of a table reads, in a fixed order."""
    found = {}
    errors_nd(axes, centres_of, lambda point: found.setdefault(point, 1.0), lambda value: 1.0)
    return list(found)


def additions_nd(axes, centres_of, values, allowed):
    """Intervals to split on each axis, from every table given, and the worst ratio."""
    worst_intervals = [[0.0] * (len(axis) - 1) for axis in axes]
    worst_centres = {}
    for value in values:
        intervals, centres = errors_nd(axes, centres_of, value, allowed)
        for dimension, found in enumerate(intervals):
            for at, ratio_found in enumerate(found):
                worst_intervals[dimension][at] = max(worst_intervals[dimension][at], ratio_found)
        for cell, ratio_found in centres.items():
            worst_centres[cell] = max(worst_centres.get(cell, 0.0), ratio_found)
    chosen = [{at for at, found in enumerate(axis) if found > HALF_BOUND} for axis in worst_intervals]

    # A centre that misses while no axis through it is split gets its worst
    # axis split, or every axis where none shows a quarter of the bound
    for cell, found in worst_centres.items():
        if found <= HALF_BOUND or any(cell[d] in chosen[d] for d in range(len(axes))):
            continue
        edges = [worst_intervals[d][cell[d]] for d in range(len(axes))]
        if max(edges) < HALF_BOUND / 2:
            for d in range(len(axes)):
                chosen[d].add(cell[d])
        else:
            chosen[edges.index(max(edges))].add(cell[edges.index(max(edges))])
    worst = max([found for axis in worst_intervals for found in axis] + list(worst_centres.values()) + [0.0])
    return [sorted(axis) for axis in chosen], worst


def with_middles(axis, intervals):
    added = share_middles(axis)
    return sorted([*axis, *(added[at] for at in intervals)])


def refine_noise(corner, cell, pin, engine, resume=False):
    """Width, load and height-share lists of one pin at one corner.

    Every side state's immunity, propagated height and propagated width
    tables are judged, each on its own height axes. With resume, the
    refinement starts from the committed lists where they exist.
    """
    from robustmargin.methods import noise
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = noise.Bench(corner, header, engine.build)
    sets = noise.sets_of(cell, pin)
    committed = noise.grids().get((cell.name, corner.name, pin)) if resume else None
    if committed is not None:
        widths, loads = list(committed.widths), list(committed.loads)
        shares = {name: list(values) for name, values in committed.heights.items()}
        noise.load_offset(cell, [committed], bench, engine)
    else:
        start = start_noise(corner, cell, pin, engine, bench)
        widths, loads, shares = start.widths, start.loads, start.heights
    immunity, bumps = {}, {}

    for iteration in range(1, ITERATIONS + 1):
        # Immunity at grid points and midpoints
        width_axis = sorted({*widths, *middles(widths)})
        load_axis = sorted({*loads, *middles(loads)})
        keys = [(chosen, width, load) for chosen in sets for width in width_axis for load in load_axis
                if (chosen, width, load) not in immunity]
        immunity |= noise.search(keys, bench, engine, f"refine {iteration} immunity {cell.short} {pin}")

        # Height axis of each side state and region from its own immunity
        ends = {}
        for chosen in sets:
            lowest = min(immunity[chosen, width, load].height for width in widths for load in loads)
            ends[chosen] = (noise.AXIS_START * bench.vdd, noise.AXIS_END * lowest)

        def height(chosen, share):
            start, end = ends[chosen]
            return rounded(start + share * (end - start))

        # Propagated bumps at grid points, midpoints and centres
        work = {}
        for chosen in sets:
            for width, share, load in needed([widths, shares[chosen.region.name], loads],
                                             [middles(widths), share_middles(shares[chosen.region.name]),
                                              middles(loads)]):
                key = (width, height(chosen, share), load)
                if (chosen, key) not in bumps:
                    work.setdefault(chosen, []).append(key)
        bumps |= noise.simulate(list(work.items()), bench, engine, f"refine {iteration} propagated {cell.short} {pin}")

        # Every table of every side state, with the grid axis of each of its own
        tables = []
        for chosen in sets:
            def value(point, chosen=chosen):
                return immunity[chosen, point[0], point[1]].height
            tables.append((f"{chosen.region.immunity} {chosen.side.text}", value, noise.allowed_height,
                           [widths, loads], [middles(widths), middles(loads)], ("widths", "loads")))

            def bump(point, chosen=chosen):
                width, share, load = point
                found = bumps[chosen, (width, height(chosen, share), load)]
                if found.failed:
                    raise noise.NoiseError(f"{chosen.label} fails at {point} below its immunity")
                return found

            # No grid resolves a width at the onset, where it rises from 0 like
            # a square root of the excess peak, so points there are not judged
            # and grow no axis
            def width(point, bump=bump):
                found = bump(point)
                return found.width if found.height >= noise.ONSET * noise.FLOOR else None

            region = chosen.region.name
            for quantity, bound, table in (("height", noise.allowed_height, lambda point, bump=bump: bump(point).height),
                                           ("width", noise.allowed_width, width)):
                tables.append((f"{chosen.region.propagated(quantity)} {chosen.side.text}", table, bound,
                               [widths, shares[region], loads],
                               [middles(widths), share_middles(shares[region]), middles(loads)],
                               ("widths", region, "loads")))

        # Splits asked for by each table, scored by the worst ratio through them
        ratios, asked = {}, {}
        for name, table, bound, axes, centres_of, roles in tables:
            chosen_intervals, ratios[name] = additions_nd(axes, centres_of, [table], bound)
            if not any(chosen_intervals):
                continue
            interval_ratios, centres = errors_nd(axes, centres_of, table, bound)
            for dimension, role in enumerate(roles):
                for at in chosen_intervals[dimension]:
                    through = [found for cell, found in centres.items() if cell[dimension] == at]
                    score = max([interval_ratios[dimension][at], *through])
                    asked.setdefault(role, {})[at] = max(asked.get(role, {}).get(at, 0.0), score)
        worst = max(ratios.values())
        held = max(ratios, key=ratios.get)

        # Each axis takes the worst splits that fit within the axis limit
        current = {"widths": widths, "loads": loads, **shares}
        taken, cut = {}, False
        for role, found in asked.items():
            room = max(0, MOST_INDEX - len(current[role]))
            taken[role] = sorted(sorted(found, key=lambda at: (-found[at], at))[:room])
            cut |= len(taken[role]) < len(found)
        engine.echo(f"refine {iteration} {cell.short} {pin}: worst {worst:.2f} of the bound in {held}, splits "
                    + ", ".join(f"{role} {taken[role]}" + (f" of {sorted(asked[role])}" if len(taken[role]) <
                                                           len(asked[role]) else "") for role in asked))

        done = not asked
        stuck = not any(taken.values())
        if done or stuck or iteration == ITERATIONS:
            return NoiseRefinement(cell.name, corner.name, pin, widths, loads,
                                   {name: list(values) for name, values in shares.items()}, worst, iteration, done,
                                   held if cut and not done else "", committed is not None)
        widths = midpoints(widths, taken.get("widths", []))
        loads = midpoints(loads, taken.get("loads", []))
        shares = {name: with_middles(values, taken.get(name, [])) for name, values in shares.items()}


def start_noise(corner, cell, pin, engine, bench=None):
    """The starting lists of one pin at one corner: the plan's widths, the shipped loads and even height shares.

    A three-state output's loads are total capacitances, moved as its timing
    lists are, and its capacitance is measured here for that.
    """
    from robustmargin.methods import noise
    bench = bench or noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), engine.build)
    if pin not in cell.inputs:
        raise noise.NoiseError(f"{cell.name} has no input {pin}")
    loads = shipped_lists(cell, corner, noise.load_offset(cell, [], bench, engine))[1]
    return NoiseRefinement(cell.name, corner.name, pin, list(noise.WIDTHS), loads,
                           {region.name: [0.0, 0.25, 0.5, 0.75, 1.0] for region in noise.REGIONS}, math.nan, 0, False)


def write_noise(refinements, run, path=None):
    """Merge refined noise lists into the committed noise grid file."""
    from robustmargin.methods import noise
    path = path or noise.GRIDS
    entries = {}
    if path.exists():
        for (cell, corner, pin), grid in noise.grids(path).items():
            entries[f"{cell.removeprefix(cells.PREFIX)}@{corner}/{pin}"] = (
                grid.widths, grid.loads, grid.heights)
    notes = {}
    for found in refinements:
        key = f"{found.cell.removeprefix(cells.PREFIX)}@{found.corner}/{found.pin}"
        entries[key] = (found.widths, found.loads, found.heights)
        if not found.iterations:
            notes[key] = (f"# run {run}: starting lists of {len(found.widths)} widths by {len(found.loads)} loads, "
                          f"not refined")
            continue
        notes[key] = (f"# run {run}: {len(found.widths)} widths by {len(found.loads)} loads, worst midpoint "
                      f"error {found.worst:.2f} of the bound after {found.iterations} iterations"
                      + (" from the committed lists" if found.resumed else "")
                      + ("" if found.converged else ", not converged")
                      + (f", stopped at the axis limit of {MOST_INDEX} points by {found.held}" if found.held else ""))
    old, lines = {}, path.read_text().splitlines() if path.exists() else []
    for line, following in zip(lines, lines[1:]):
        if line.startswith("[\"") and following.startswith("# "):
            old[line[2:-2]] = following
    lines = ["# ==============================================================================",
             "# noise_grids.toml",
             "# Refined noise index lists, generated by robustmargin refine",
             "# ==============================================================================",
             "#",
             "# Generated by robustmargin/methods/refine.py; the lists are measured outside CI and",
             f"# kept fixed. Last written by run {run}.",
             "# Widths in ns, loads in pF, and heights as shares of each table's axis from",
             "# 0.1 vdd to 95 % of its lowest immunity.",
             ""]
    path.write_text("\n".join(lines + noise_entries(entries, {key: notes.get(key, old.get(key, "# carried over"))
                                                             for key in entries})))
    return path


def noise_entries(entries, notes):
    """Lines of the noise lists, one block a pin, in key order."""
    from robustmargin.methods import noise
    lines = []
    for key in sorted(entries):
        widths, loads, heights = entries[key]
        lines += [f"[\"{key}\"]", notes[key],
                  "widths = [" + ", ".join(f"{value:.7g}" for value in widths) + "]",
                  "loads = [" + ", ".join(f"{value:.7g}" for value in loads) + "]"]
        for region in noise.REGIONS:
            lines.append(f"heights_{region.name} = [" + ", ".join(f"{value:.7g}" for value in heights[region.name]) + "]")
        lines.append("")
    return lines


def write_ci_subset(keys, run, path=None):
    """The fixed CI subset of the committed noise lists of the given (cell, corner, pin), written anew."""
    from robustmargin.methods import noise
    path = path or noise.CI_GRIDS
    committed = noise.grids(noise.GRIDS)
    missing = [key for key in keys if key not in committed]
    if missing:
        raise noise.NoiseError(f"no committed noise grid for {', '.join(f'{cell} {pin} at {corner}' for cell, corner, pin in missing)}")
    entries, notes = {}, {}
    for cell, corner, pin in keys:
        subset = noise.ci_subset(committed[cell, corner, pin])
        key = f"{cell.removeprefix(cells.PREFIX)}@{corner}/{pin}"
        entries[key] = (subset.widths, subset.loads, subset.heights)
        notes[key] = (f"# {len(subset.widths)} of {len(committed[cell, corner, pin].widths)} widths, "
                      f"{len(subset.loads)} of {len(committed[cell, corner, pin].loads)} loads")
    lines = ["# ==============================================================================",
             "# noise_ci.toml",
             "# Fixed CI subset of the committed noise lists",
             "# ==============================================================================",
             "#",
             "# Generated by robustmargin/methods/refine.py from noise_grids.toml, the first",
             f"# {noise.CI_FIRST} and last {noise.CI_LAST} values of every axis. Last written by run {run}.",
             ""]
    path.write_text("\n".join(lines + noise_entries(entries, notes)))
    return path

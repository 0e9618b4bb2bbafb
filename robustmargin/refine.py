# ==============================================================================
# refine.py
# Index lists refined by the midpoint check
# ==============================================================================

import dataclasses

from robustmargin import arcs, cells, kit, timing, unseen
from robustmargin.timing import middles, rounded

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


# ------------------------------------------------------------------------------
# Midpoint errors
# ------------------------------------------------------------------------------

def ratio(simulated, interpolated):
    """Linear error as a share of the unseen-point bound."""
    return abs(interpolated - simulated) / unseen.allowed(simulated)


def interval_errors(axis, others, value, along_slew):
    """The worst midpoint ratio of each interval of one axis, over the other axis."""
    worst = []
    for at, middle in enumerate(middles(axis)):
        found = 0.0
        for other in others:
            if along_slew:
                low, high, mid = value(axis[at], other), value(axis[at + 1], other), value(middle, other)
            else:
                low, high, mid = value(other, axis[at]), value(other, axis[at + 1]), value(other, middle)
            found = max(found, ratio(mid, (low + high) / 2))
        worst.append(found)
    return worst


def centre_errors(slews, loads, value):
    """{(i, j): bilinear ratio at each cell centre}."""
    found = {}
    for i, slew in enumerate(middles(slews)):
        for j, load in enumerate(middles(loads)):
            corners = [value(a, b) for a in slews[i:i + 2] for b in loads[j:j + 2]]
            found[i, j] = ratio(value(slew, load), sum(corners) / 4)
    return found


def additions(slews, loads, values):
    """Slews and loads to add, from every table of every arc."""
    slew_worst, load_worst = [0.0] * (len(slews) - 1), [0.0] * (len(loads) - 1)
    centre_worst = {}
    for value in values:
        for at, found in enumerate(interval_errors(slews, loads, value, True)):
            slew_worst[at] = max(slew_worst[at], found)
        for at, found in enumerate(interval_errors(loads, slews, value, False)):
            load_worst[at] = max(load_worst[at], found)
        for key, found in centre_errors(slews, loads, value).items():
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


def refine(corner, names, engine):
    """Refined lists of each named cell at one corner."""
    header = kit.header(kit.nearest_shipped(corner).name)
    bench = timing.Bench(corner, header, engine.build)
    chosen_cells = [cells.cell(name) for name in names]
    grid = {cell.name: [[rounded(value) for value in axis] for axis in kit.index_values(cell.name, kit.nearest_shipped(corner).name)]
            for cell in chosen_cells}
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
            for arc in arcs.arcs(cell):
                for table in timing.TABLES:
                    def value(slew, load, arc=arc, table=table):
                        return timing.worst([timing.table_entry(known[timing.Set(arc, side), (slew, load)], table, header.time_unit)
                                             for side in arc.side_states])[0]
                    values.append(value)
            add_slews, add_loads, worst = additions(slews, loads, values)
            full = len(slews) + len(add_slews) > MOST_INDEX or len(loads) + len(add_loads) > MOST_INDEX
            done = not add_slews and not add_loads
            if done or full or iteration == ITERATIONS:
                results[cell.name] = Refinement(cell.name, corner.name, slews, loads, worst, iteration, done)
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
             "# Generated by robustmargin/refine.py; the lists are measured outside CI and",
             f"# kept fixed. Last written by run {run}. Slews in ns, loads in pF.",
             ""]
    for key in sorted(entries):
        slews, loads = entries[key]
        lines += [f"[\"{key}\"]", notes.get(key, old.get(key, "# carried over")),
                  "slews = [" + ", ".join(f"{value:.7g}" for value in slews) + "]",
                  "loads = [" + ", ".join(f"{value:.7g}" for value in loads) + "]", ""]
    path.write_text("\n".join(lines))
    return path

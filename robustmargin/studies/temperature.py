# ==============================================================================
# temperature.py
# Hot-corner tables against a linear extrapolation in temperature
# ==============================================================================

import dataclasses
import json
import math

import numpy as np

from robustmargin import cells, kit
from robustmargin.methods import noise, timing
from robustmargin.studies import reference

COLD      = "ss_n40C_1v60"
REFERENCE = "ss_100C_1v60"
HOT       = ("ss_125C_1v60", "ss_150C_1v60")
REGIONS   = ("low", "high")

# Relative slack on an index axis's ends, for values printed to seven digits
AXIS_SLACK = 1e-6


class TemperatureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Extrapolation
# ------------------------------------------------------------------------------

def extrapolate(cold, warm, cold_temp, warm_temp, temp):
    """The value at temp on the line through (cold_temp, cold) and (warm_temp, warm)."""
    values = (cold, warm, cold_temp, warm_temp, temp)
    if not all(math.isfinite(value) for value in values):
        raise TemperatureError(f"extrapolation from {values} holds a value that is not finite")
    if warm_temp == cold_temp:
        raise TemperatureError(f"two tables at the same temperature {cold_temp:g} C give no line")
    return warm + (temp - warm_temp) * (warm - cold) / (warm_temp - cold_temp)


def inside(axis, value):
    """Whether a value lies within an index axis, ends included."""
    low, high = axis[0], axis[-1]
    return low * (1 - AXIS_SLACK) <= value <= high * (1 + AXIS_SLACK)


# ------------------------------------------------------------------------------
# Points and figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    """One entry of a hot table against its extrapolation, in the table's unit."""
    corner:       str
    arc_class:    str
    cell:         str
    arc:          str
    first:        float
    second:       float
    simulated:    float
    extrapolated: float
    allowed:      float

    @property
    def error(self):
        return self.extrapolated - self.simulated

    @property
    def ratio(self):
        """The error as a share of the bound that the tables are built to."""
        if not self.allowed > 0:
            raise TemperatureError(f"{self.cell} {self.arc}: bound {self.allowed!r} is not a positive number")
        return abs(self.error) / self.allowed

    @property
    def percent(self):
        if self.simulated == 0:
            raise TemperatureError(f"{self.cell} {self.arc} at {self.first:g}, {self.second:g}: the simulated value "
                                   f"is 0 and gives no percentage")
        return 100 * self.error / abs(self.simulated)


@dataclasses.dataclass(frozen=True)
class Figures:
    """Extrapolation error of one class at one hot corner, in percent of the simulated value."""
    corner:    str
    arc_class: str
    count:     int
    median:    float
    signed:    float
    worst:     Point
    below:     float


def worst(points):
    """The point of the greatest error as a share of its bound, the first of equal ones.

    The share and not the percentage picks it, since a delay that passes
    through zero at slow slews gives percentages of thousands.
    """
    if not points:
        raise TemperatureError("no point to take the worst of")
    found = points[0]
    for point in points[1:]:
        if point.ratio > found.ratio:
            found = point
    return found


ORDER = [entry.name for entry in reference.CLASSES] + ["noise_immunity_low", "noise_immunity_high"]


def summarise(points):
    """[Figures] of every hot corner and class that has points, sorted by corner and class."""
    groups = {}
    for point in points:
        groups.setdefault((point.corner, point.arc_class), []).append(point)
    found = []
    for (corner, arc_class), chosen in sorted(groups.items(), key=lambda item: (item[0][0], ORDER.index(item[0][1]))):
        errors = np.asarray([point.percent for point in chosen])
        found.append(Figures(corner, arc_class, len(chosen), reference.percentile(np.abs(errors), 0.5),
                             reference.percentile(errors, 0.5), worst(chosen), float(np.mean(errors < 0))))
    return found


# ------------------------------------------------------------------------------
# Timing tables
# ------------------------------------------------------------------------------

def arc_key(arc):
    return (arc["related"], arc["output"], arc["sense"], arc["when"])


def timing_points(hot, cold, warm, temps):
    """(points, outside, left) of one cell's hot tables against the extrapolation from two colder ones.

    temps holds the cold, warm and hot temperatures. Each cold table is
    read at the hot grid points by bilinear interpolation, as an STA tool
    reads it. A hot point beyond either cold table's index range is counted
    in outside and not compared. left names the arcs that a result left out.
    """
    cell = hot["cell"]
    if not cell == cold["cell"] == warm["cell"]:
        raise TemperatureError(f"tables of {hot['cell']}, {cold['cell']} and {warm['cell']} cannot be compared")
    by_key = [{arc_key(arc): arc for arc in result["arcs"]} for result in (cold, warm)]
    points, outside, left = [], 0, []
    for arc in hot["arcs"]:
        name = reference.arc_name(arc)
        others = [found.get(arc_key(arc)) for found in by_key]
        for result, other in zip((cold, warm), others):
            if other is None:
                raise TemperatureError(f"{cell} {name} has no group at {result['corner']}")
        if not all(entry["kept"] for entry in (arc, *others)):
            left += [f"{cell} {name} at {entry_corner}" for entry, entry_corner in
                     zip((arc, *others), (hot["corner"], cold["corner"], warm["corner"])) if not entry["kept"]]
            continue
        for table in timing.TABLES:
            arc_class = reference.class_of(arc.get("timing_type", "combinational"), table).name
            for i, slew in enumerate(hot["slews"]):
                for j, load in enumerate(hot["loads"]):
                    if not all(inside(result["slews"], slew) and inside(result["loads"], load)
                               for result in (cold, warm)):
                        outside += 1
                        continue
                    values = [timing.interpolate(result["slews"], result["loads"], other["tables"][table], slew, load)
                              for result, other in zip((cold, warm), others)]
                    simulated = arc["tables"][table][i][j]
                    points.append(Point(hot["corner"], arc_class, cell, name, slew, load, simulated,
                                        extrapolate(*values, *temps), timing.allowed(simulated)))
    return points, outside, left


def tables_file(folder, corner, cell):
    path = folder / "tables" / corner / f"{cell}.json"
    if not path.is_file():
        raise TemperatureError(f"{path} is missing; characterise {cell} at {corner} first")
    return json.loads(path.read_text())


def timing_study(names, cold_folder, hot_folder):
    """(points, outside, left, runs) of the named cells at both hot corners."""
    temps = [kit.corner(name).temp for name in (COLD, REFERENCE)]
    points, outside, left, runs = [], 0, [], set()
    for name in names:
        cold, warm = (tables_file(cold_folder, corner, name) for corner in (COLD, REFERENCE))
        runs |= {cold["run"], warm["run"]}
        for corner in HOT:
            hot = tables_file(hot_folder, corner, name)
            runs.add(hot["run"])
            found, beyond, dropped = timing_points(hot, cold, warm, (*temps, kit.corner(corner).temp))
            points += found
            outside += beyond
            left += dropped
    return points, outside, left, sorted(runs)


# ------------------------------------------------------------------------------
# Noise immunity
# ------------------------------------------------------------------------------

def immunity_sets(result):
    """[(pin, state, noise.Set)] of the in-rail regions of each side state of a noise result."""
    cell = cells.cell(result["cell"])
    found = []
    for pin, entry in result["pins"].items():
        sets = noise.sets_of(cell, pin, [noise.REGION[name] for name in REGIONS])
        for state in entry["states"]:
            chosen = [item for item in sets if item.side.text == state["side_state"]]
            if len(chosen) != len(REGIONS):
                raise TemperatureError(f"{cell.name} {pin}: side state {state['side_state']!r} of the result is "
                                       f"not a side state of the cell")
            found += [(pin, state, item) for item in chosen]
    return found


def immunity_keys(results):
    """Every (set, width, load) of the in-rail immunity tables of the hot results."""
    keys = []
    for result in results:
        for pin, _, chosen in immunity_sets(result):
            entry = result["pins"][pin]
            keys += [(chosen, width, load) for width in entry["widths"] for load in entry["loads"]]
    return list(dict.fromkeys(keys))


def immunity_points(hot, cold_found, warm_found, temps):
    """(points, bound) of one hot noise result against the extrapolation of two searches.

    A point whose entry lies at the search limit in any of the three is a
    bound, not a measured immunity, and is counted in bound.
    """
    points, bound = [], 0
    for pin, state, chosen in immunity_sets(hot):
        entry = hot["pins"][pin]
        table = state["immunity"][chosen.region.name]
        name = noise.state_key(pin, state)
        for i, width in enumerate(entry["widths"]):
            for j, load in enumerate(entry["loads"]):
                key = (chosen, width, load)
                if key not in cold_found or key not in warm_found:
                    raise TemperatureError(f"{hot['cell']} {name} {chosen.region.name} at {width:g} ns and "
                                           f"{load:g} pF has no search at a colder corner")
                cold, warm = cold_found[key], warm_found[key]
                if table["bound"][i][j] or cold.bound or warm.bound:
                    bound += 1
                    continue
                simulated = table["values"][i][j]
                points.append(Point(hot["corner"], chosen.region.immunity, hot["cell"], name, width, load,
                                    simulated, extrapolate(cold.height, warm.height, *temps),
                                    noise.allowed_height(simulated)))
    return points, bound


def noise_results(names, corner):
    found = []
    for name in names:
        path = cells.BUILD / "noise" / corner / f"{name}.json"
        if not path.is_file():
            raise TemperatureError(f"{path} is missing; run robustmargin noise at {corner} first")
        found.append(json.loads(path.read_text()))
    return found


def noise_study(names, engine):
    """(points, bound, runs) of the in-rail immunity of the named noise cells at both hot corners.

    Neither colder corner has noise tables of its own, so their immunity is
    searched here at the grid points of each hot table.
    """
    hot = {corner: noise_results(names, corner) for corner in HOT}
    temps = [kit.corner(name).temp for name in (COLD, REFERENCE)]
    searched = {}
    for name in (COLD, REFERENCE):
        corner = kit.corner(name)
        bench = noise.Bench(corner, kit.header(name), engine.build)
        keys = list(dict.fromkeys(key for results in hot.values() for key in immunity_keys(results)))
        searched[name] = noise.search(keys, bench, engine, f"temperature study immunity {name}")
    points, bound, runs = [], 0, set()
    for corner, results in hot.items():
        for result in results:
            runs |= {entry["run"] for entry in result["pins"].values()}
            found, limited = immunity_points(result, searched[COLD], searched[REFERENCE],
                                             (*temps, kit.corner(corner).temp))
            points += found
            bound += limited
    return points, bound, sorted(runs)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

CLASS_TITLES = {entry.name: entry.title for entry in reference.CLASSES} | {
    "noise_immunity_low":  "noise immunity, input low",
    "noise_immunity_high": "noise immunity, input high",
}


def figure_lines(figures, scale, unit):
    lines = [f"| corner | class | points | median (%) | signed median (%) | below the simulated | worst ({unit}) | "
             f"worst (%) | worst (share of bound) | worst at |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in figures:
        point = entry.worst
        lines.append(f"| {entry.corner} | {CLASS_TITLES[entry.arc_class]} | {entry.count} | {entry.median:.2f} | "
                     f"{entry.signed:+.2f} | {100 * entry.below:.0f} % | {scale * point.error:+.2f} | "
                     f"{point.percent:+.2f} | {point.ratio:.2f} | "
                     f"{point.cell.removeprefix(cells.PREFIX)} {point.arc} at {point.first:g}, {point.second:g} |")
    return lines


def render(timing_found, noise_found, command, time_unit):
    """The study's report from (points, outside, left, runs) of timing and (points, bound, runs) of noise or None."""
    points, outside, left, runs = timing_found
    if not points:
        raise TemperatureError("the timing study compared no point")
    lines = ["# Temperature study",
             "",
             f"Written by robustmargin/studies/temperature.py, run as `{command}`. Each table of the hot corners is "
             f"compared with the line through the project's own tables at {COLD} and {REFERENCE}, extended to the "
             f"hot corner's temperature. The tables compared come from runs {' and '.join(runs)}.",
             "",
             "## 1 Timing tables",
             "",
             f"The colder tables are read at each grid point of the hot table by bilinear interpolation, as an STA "
             f"tool reads them. {outside} hot grid points lie beyond the index range of a colder table and are not "
             f"compared. The error is the extrapolated value less the simulated one, in percent of the simulated "
             f"value, and the worst point is the one furthest from the simulated value as a share of the tables' "
             f"bound, 5 % or 2 ps. The table below gives it by corner and arc class.",
             "",
             *figure_lines(summarise(points), time_unit * 1e12, "ps")]
    if left:
        lines += ["", "The arcs below were left out of a library and are not compared: " + ", ".join(left) + "."]
    lines += ["", "## 2 Noise immunity tables", ""]
    if noise_found is None:
        lines.append("The noise immunity tables were not compared in this run.")
    else:
        found, bound, noise_runs = noise_found
        if not found:
            raise TemperatureError("the noise study compared no point")
        lines += [f"The in-rail immunity of each hot table is compared at its grid points with the line through "
                  f"fresh immunity searches at {COLD} and {REFERENCE} at the same points, since neither colder "
                  f"corner has noise tables of its own. The hot tables come from noise runs "
                  f"{' and '.join(noise_runs)}. {bound} points lie at the search limit at one corner or more, and are "
                  f"not compared. The worst point is the one furthest from the simulated immunity as a share of the "
                  f"playback bound, 5 % or 15 mV. The table below gives the error by corner and region.",
                  "",
                  *figure_lines(summarise(found), 1000, "mV")]
    return "\n".join(lines) + "\n"

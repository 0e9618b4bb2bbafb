# ==============================================================================
# reference.py
# Error of the written tables against the kit's
# ==============================================================================

import csv
import dataclasses
import json
import math
import pathlib
import tomllib

import numpy as np

from robustmargin import cells, kit

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# A kit entry this close to zero gives no meaningful percentage, so such
# rows are counted apart and left out of the percentages
NEAR_ZERO_PS = 1.0

# Histogram range and bin width in percent. Values beyond the range are
# counted in the outermost bins and named on the panel.
SPAN_PERCENT = 100.0
BIN_PERCENT  = 2.5


class ReferenceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Arc classes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ArcClass:
    name:        str
    title:       str
    timing_type: str
    tables:      tuple


CLASSES = (
    ArcClass("delay_rise",      "combinational rise delay",      "combinational",       ("cell_rise",)),
    ArcClass("delay_fall",      "combinational fall delay",      "combinational",       ("cell_fall",)),
    ArcClass("transition_rise", "combinational rise transition", "combinational",       ("rise_transition",)),
    ArcClass("transition_fall", "combinational fall transition", "combinational",       ("fall_transition",)),
    ArcClass("enable",          "three-state enable",            "three_state_enable",  TABLES),
    ArcClass("disable",         "three-state disable",           "three_state_disable", TABLES),
)
CLASS = {entry.name: entry for entry in CLASSES}


def class_of(timing_type, table):
    """The arc class of a table of a timing type, where an unknown pair is an error."""
    for entry in CLASSES:
        if entry.timing_type == timing_type and table in entry.tables:
            return entry
    raise ReferenceError(f"no arc class holds table {table!r} of timing type {timing_type!r}")


def expected_classes(names):
    """The classes that a library of these cells must hold rows of."""
    expected = list(CLASSES[:4])
    if any(cells.cell(name).enable for name in names):
        expected.append(CLASS["enable"])
    return expected


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Entry:
    """One table entry of the written library and the kit's entry at the same point, in ps."""
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    index:       tuple
    own:         float
    kit:         float

    @property
    def arc_class(self):
        return class_of(self.timing_type, self.table)

    @property
    def near_zero(self):
        return abs(self.kit) < NEAR_ZERO_PS

    @property
    def percent(self):
        """The written entry's error in percent of the kit's magnitude."""
        if self.near_zero:
            raise ReferenceError(f"{self.cell} {self.arc} {self.table} {self.index}: the kit's {self.kit:g} ps "
                                 f"lies within {NEAR_ZERO_PS:g} ps of zero and gives no percentage")
        return 100 * (self.own - self.kit) / abs(self.kit)


def finite(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReferenceError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReferenceError(f"{where}: {what} {text!r} is not finite")
    return value


def entry_of(row, where):
    """One row as an Entry, where a field it cannot read is an error."""
    if len(row) != len(COLUMNS):
        raise ReferenceError(f"{where}: {len(row)} fields, not {len(COLUMNS)}")
    cell, arc, timing_type, table, index, own, kit_value = (field.strip() for field in row)
    if cell not in cells.CELLS:
        raise ReferenceError(f"{where}: {cell!r} is not a cell of the plan")
    if not arc:
        raise ReferenceError(f"{where}: the arc is empty")
    try:
        class_of(timing_type, table)
    except ReferenceError as error:
        raise ReferenceError(f"{where}: {error}") from None
    place = index.split()
    if len(place) != 2 or not all(word.isdigit() for word in place):
        raise ReferenceError(f"{where}: index {index!r} is not two grid positions")
    return Entry(cell, arc, timing_type, table, tuple(int(word) for word in place),
                 finite(own, "own_ps", where), finite(kit_value, "kit_ps", where))


def read(path):
    """Every row of one reference.CORNER.csv that signoff wrote, where a row it cannot read is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path} is missing")
    entries = []
    with path.open(newline="") as stream:
        rows = csv.reader(stream, strict=True)
        try:
            header = next(rows, None)
            if header is None or tuple(header) != COLUMNS:
                raise ReferenceError(f"{path.name}: line 1: the columns are {header}, not {', '.join(COLUMNS)}")
            for row in rows:
                entries.append(entry_of(row, f"{path.name}: line {rows.line_num}"))
        except csv.Error as error:
            raise ReferenceError(f"{path.name}: line {rows.line_num}: {error}") from None
    if not entries:
        raise ReferenceError(f"{path} holds no rows")
    return entries


def arc_name(arc):
    """An arc of a tables file as signoff names it: pins, and the condition of its group."""
    return f"{arc['related']}-{arc['output']}" + (f"@{arc['when']}" if arc["when"] else "")


def completeness(corner, entries, results):
    """Why the rows of a corner do not hold every entry of every kept table of the cells, as messages.

    results holds the tables file of each cell, whose grid sizes the rows
    must fill, each position once.
    """
    problems, found = [], {}
    for entry in entries:
        found.setdefault((entry.cell, entry.arc, entry.table), []).append(entry.index)
    expected = set()
    for result in results:
        shape = (len(result["slews"]), len(result["loads"]))
        grid = sorted((i, j) for i in range(shape[0]) for j in range(shape[1]))
        for arc in result["arcs"]:
            if not arc["kept"]:
                continue
            for table in TABLES:
                key = (result["cell"], arc_name(arc), table)
                expected.add(key)
                held = sorted(found.get(key, []))
                if held != grid:
                    missing = len(set(grid) - set(held))
                    extra = len(held) - len(set(held) & set(grid))
                    problems.append(f"{corner}: {key[0]} {key[1]} {table} has {len(held)} rows for a "
                                    f"{shape[0]} x {shape[1]} grid ({missing} missing, {extra} repeated or off "
                                    f"the grid)")
    for key in sorted(set(found) - expected):
        problems.append(f"{corner}: rows of {key[0]} {key[1]} {key[2]} name no kept table of the library")
    return problems


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Summary:
    """Error figures of one arc class at one corner, in percent of the kit."""
    corner:    str
    arc_class: str
    count:     int
    near_zero: int
    median:    float
    ninetieth: float
    signed:    float
    below:     float


def percentile(values, share):
    """A percentile by linear interpolation between the sorted values."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ReferenceError("no value to take a percentile of")
    if not np.all(np.isfinite(values)):
        raise ReferenceError("a value is not finite")
    return float(np.percentile(values, 100 * share, method="linear"))


def summarise(corner, entries):
    """[Summary] of every arc class that has rows at a corner, in the order of CLASSES."""
    found = []
    for entry_class in CLASSES:
        chosen = [entry for entry in entries if entry.arc_class == entry_class]
        if not chosen:
            continue
        errors = [entry.percent for entry in chosen if not entry.near_zero]
        near = len(chosen) - len(errors)
        if not errors:
            raise ReferenceError(f"{corner} {entry_class.title}: every kit entry lies within {NEAR_ZERO_PS:g} ps "
                                 f"of zero")
        magnitudes = np.abs(errors)
        found.append(Summary(corner, entry_class.name, len(errors), near, percentile(magnitudes, 0.5),
                             percentile(magnitudes, 0.9), percentile(errors, 0.5),
                             float(np.mean(np.asarray(errors) < 0))))
    return found


def missing_classes(corner, entries):
    """The expected classes that hold no row at a corner, as messages."""
    names = {entry.cell for entry in entries}
    held = {entry.arc_class.name for entry in entries}
    return [f"{corner}: no row of {entry.title}, which {', '.join(sorted(names))} must give"
            for entry in expected_classes(names) if entry.name not in held]


# ------------------------------------------------------------------------------
# Configuration and signoff's report
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Configuration:
    name:    str
    path:    pathlib.Path
    judged:  tuple
    dropped: tuple
    cells:   tuple
    libs:    dict
    root:    pathlib.Path = cells.ROOT

    @property
    def folder(self):
        """The folder that signoff writes the configuration's report into."""
        return self.root / "build" / "signoff" / self.name

    def tables(self, corner, cell):
        """The tables file of a cell, beside the Liberty file that the configuration names at a corner."""
        lib = self.root / self.libs[corner]
        return lib.parent.parent / "tables" / corner / f"{cell}.json"


def configuration(path, root=cells.ROOT):
    """The name, the corners with and without a Liberty file, and the cells of a signoff configuration."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReferenceError(f"the configuration {path} is missing")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReferenceError(f"{path}: {error}") from None
    corners = {}
    includes = text.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        included = pathlib.Path(root) / other
        if not included.is_file():
            raise ReferenceError(f"{path}: the included file {other} is missing")
        for entry in tomllib.loads(included.read_text()).get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
    for entry in text.get("corner", []):
        corners.setdefault(entry["name"], {}).update(entry)
    if not corners:
        raise ReferenceError(f"{path} names no corner")
    judged = tuple(name for name, entry in corners.items() if entry.get("lib"))
    libs = {}
    for name in judged:
        paths = corners[name]["lib"]
        if len(paths) != 1 or "*" in paths[0]:
            raise ReferenceError(f"{path}: corner {name} must name one Liberty file, not {paths}")
        libs[name] = paths[0]
    dropped = tuple(name for name, entry in corners.items() if not entry.get("lib"))
    names = tuple(text.get("library", {}).get("cells", ()))
    if not names:
        raise ReferenceError(f"{path} names no cell in [library]")
    return Configuration(text.get("name", path.stem), path, judged, dropped, names, libs, pathlib.Path(root))


@dataclasses.dataclass(frozen=True)
class Verdict:
    """signoff's reference item of one corner."""
    corner: str
    passed: bool
    median: float
    text:   str


def signoff_report(folder):
    """signoff's report.json of a configuration's run."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise ReferenceError(f"{path} is missing; run signoff on the configuration first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReferenceError(f"{path}: {error}") from None
    if "reference" not in report.get("checks", {}):
        raise ReferenceError(f"{path} holds no reference check")
    return report


def verdicts(report):
    """{corner: Verdict} of signoff's reference items."""
    check = report["checks"]["reference"]
    found = {}
    for item in check.get("items", []):
        corner, _, kind = item["name"].partition("/")
        figure = check.get("figures", {}).get(f"kit_median_error_{corner}_{kind}_pct")
        if figure is None:
            raise ReferenceError(f"signoff's reference item {item['name']} has no median figure")
        found[corner] = Verdict(corner, item["status"] == "pass", float(figure["value"]), item.get("text", ""))
    return found


def gather(setting):
    """{corner: [Entry]} of every shipped corner that a configuration judges, and signoff's verdicts."""
    report = signoff_report(setting.folder)
    judged = verdicts(report)
    shipped = {corner.name for corner in kit.shipped_corners()}
    found = {}
    for corner in setting.judged:
        if corner not in shipped:
            continue
        if corner not in judged:
            raise ReferenceError(f"signoff's report of {setting.name} holds no reference item of {corner}")
        entries = read(setting.folder / "models" / f"reference.{corner}.csv")
        results = []
        for cell in setting.cells:
            path = setting.tables(corner, cell)
            if not path.is_file():
                raise ReferenceError(f"{path} is missing; the rows of {cell} at {corner} cannot be checked")
            results.append(json.loads(path.read_text()))
        problems = completeness(corner, entries, results) + missing_classes(corner, entries)
        if problems:
            raise ReferenceError("; ".join(problems[:5]) + (f"; and {len(problems) - 5} more" if len(problems) > 5 else ""))
        found[corner] = entries
    return found, judged


# ------------------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------------------

def bins():
    count = int(round(2 * SPAN_PERCENT / BIN_PERCENT))
    return np.linspace(-SPAN_PERCENT, SPAN_PERCENT, count + 1)


def draw(by_corner, folder):
    """The paths of one histogram figure for each arc class, with a panel for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for entry_class in CLASSES:
        panels = [(corner, [entry.percent for entry in entries if entry.arc_class == entry_class and not entry.near_zero])
                  for corner, entries in sorted(by_corner.items())]
        panels = [(corner, values) for corner, values in panels if values]
        if not panels:
            continue
        columns = min(4, len(panels))
        rows = math.ceil(len(panels) / columns)
        figure, axes = pyplot.subplots(rows, columns, figsize=(max(3.2 * columns, 5.0), 2.6 * rows), squeeze=False,
                                       sharex=True)
        for axis, (corner, values) in zip(axes.flat, panels):
            values = np.asarray(values)
            beyond = int(np.sum(np.abs(values) > SPAN_PERCENT))
            axis.hist(np.clip(values, -SPAN_PERCENT, SPAN_PERCENT), bins=bins(), color="0.45")
            middle = percentile(values, 0.5)
            axis.axvline(middle, color="black", linewidth=0.8)
            axis.set_title(f"{corner}, {len(values)} entries", fontsize=8)
            note = f"median {middle:+.1f} %" + (f"\n{beyond} beyond ±{SPAN_PERCENT:g} %" if beyond else "")
            axis.text(0.02, 0.95, note, transform=axis.transAxes, fontsize=7, va="top")
            axis.tick_params(labelsize=7)
        for axis in list(axes.flat)[len(panels):]:
            axis.set_visible(False)
        for axis in axes[-1]:
            axis.set_xlabel("error against the kit (%)", fontsize=8)
        figure.suptitle(f"{entry_class.title}: written table against the kit's", fontsize=9)
        figure.tight_layout()
        path = folder / f"histogram_{entry_class.name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Summary files
# ------------------------------------------------------------------------------

def table_lines(summaries):
    lines = ["| corner | arc class | entries | median (%) | 90th percentile (%) | signed median (%) | "
             "below the kit | near zero |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in summaries:
        lines.append(f"| {entry.corner} | {CLASS[entry.arc_class].title} | {entry.count} | {entry.median:.2f} | "
                     f"{entry.ninetieth:.2f} | {entry.signed:+.2f} | {100 * entry.below:.0f} % | {entry.near_zero} |")
    return lines


def corner_lines(judged, setting):
    """signoff's verdict at each shipped corner of a configuration, and the corners left out."""
    lines = ["| corner | signoff median (%) | reference item |", "|---|---|---|"]
    for corner in sorted(judged):
        verdict = judged[corner]
        lines.append(f"| {corner} | {verdict.median:.2f} | {'pass' if verdict.passed else 'miss'} |")
    for corner in setting.dropped:
        lines.append(f"| {corner} | | left out |")
    return lines


def write_summary(summaries, judged, setting, folder):
    """The paths of errors.md and errors.csv, written from the summaries into a folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = ["# Error against the kit's tables",
            "",
            f"Written by robustmargin/studies/reference.py from the reference rows of signoff run "
            f"`{setting.name}` in `{setting.folder.relative_to(setting.root)}`. The error of an entry is the written "
            f"value less the kit's, in percent of the kit's magnitude. Entries whose kit value lies within "
            f"{NEAR_ZERO_PS:g} ps of zero are counted apart.",
            "",
            *table_lines(summaries),
            "",
            "The reference item of each corner, as signoff gave it, is given below.",
            "",
            *corner_lines(judged, setting)]
    markdown = folder / "errors.md"
    markdown.write_text("\n".join(text) + "\n")
    table = folder / "errors.csv"
    with table.open("w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(("corner", "arc_class", "entries", "median_pct", "p90_pct", "signed_median_pct", "below_share",
                      "near_zero"))
        for entry in summaries:
            out.writerow((entry.corner, entry.arc_class, entry.count, f"{entry.median:.4f}", f"{entry.ninetieth:.4f}",
                          f"{entry.signed:.4f}", f"{entry.below:.4f}", entry.near_zero))
    return [markdown, table]

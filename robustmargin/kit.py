# ==============================================================================
# kit.py
# Reader of the PDK's shipped cell views
# ==============================================================================

import dataclasses
import functools
import os
import pathlib
import re
import statistics

from robustmargin.cells import KIT_LIBRARY


class KitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit folders
# ------------------------------------------------------------------------------

def _library_folder(library, root):
    """The folder of one library below libs.ref."""
    if root is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        root = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref"
    folder = pathlib.Path(root) / library
    if not folder.is_dir():
        raise KitError(f"{folder}: library folder does not exist")
    return folder


@functools.cache
def _read_text(path):
    """The whole text of a kit file, read once."""
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read the file ({error})") from error


def _full_name(cell, library):
    prefix = library + "__"
    return cell if cell.startswith(prefix) else prefix + cell


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

EXTRAPOLATION    = "model extrapolation"
HEADER_TOLERANCE = 1e-6
RAMP_TOLERANCE   = 1e-6


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    shipped: bool
    note:    str

    @property
    def extrapolated(self):
        return self.note == EXTRAPOLATION


NEW_CORNERS = (
    Corner("ss_125C_1v60", "ss", 1.60, 125.0, False, "hot low-voltage corner"),
    Corner("ss_150C_1v60", "ss", 1.60, 150.0, False, EXTRAPOLATION),
)


def _corner_pattern(library):
    return re.compile(re.escape(library) + r"__((tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d))(_ccsnoise)?\.lib")


def _check_corner_header(settings, path, library, name, vdd, temp):
    """Compare a header with the values its file name gives."""
    if settings.library != f"{library}__{name}":
        raise KitError(f"{path}: library group is named {settings.library}, not {library}__{name}")

    conditions = settings.operating_conditions
    group = f"operating_conditions {conditions['name']}"
    pairs = (
        ("nom_voltage",               settings.nominal["voltage"],     vdd),
        ("nom_temperature",           settings.nominal["temperature"], temp),
        (f"voltage of {group}",       conditions["voltage"],           vdd),
        (f"temperature of {group}",   conditions["temperature"],       temp),
    )
    for label, found, expected in pairs:
        if abs(found - expected) > HEADER_TOLERANCE:
            raise KitError(f"{path}: {label} is {found:g}, but the file name gives {expected:g}")


def _shipped_header(path):
    """The header of a shipped Liberty file, parsed once a process for each text its head holds."""
    return _header_of(str(path), _head(path))


@functools.cache
def _header_of(path, head):
    return _conventions(_parse(head, pathlib.Path(path), header=True), pathlib.Path(path))


def _shipped(library, root):
    """Shipped corners by name, each with its Liberty files."""
    folder = _library_folder(library, root) / "lib"
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise KitError(f"{folder}: no Liberty files")

    # Read each file name
    pattern = _corner_pattern(library)
    found = {}
    for path in files:
        match = pattern.fullmatch(path.name)
        if match is None:
            raise KitError(f"{path}: file name does not give a corner of {library}")
        name, process, minus, degrees, volts, hundredths, noise = match.groups()
        vdd = float(f"{volts}.{hundredths}")
        temp = -float(degrees) if minus else float(degrees)

        # Cross-check its header
        _check_corner_header(_shipped_header(path), path, library, name, vdd, temp)
        entry = found.setdefault(name, {"values": (process, vdd, temp), "files": []})
        entry["files"].append((noise is not None, path))

    # Fold in the ccsnoise copies
    shipped = {}
    for name, entry in found.items():
        files = [path for noise, path in sorted(entry["files"])]
        noise = any(noise for noise, path in entry["files"])
        note = "ccsnoise view also shipped" if noise else ""
        shipped[name] = (Corner(name, *entry["values"], True, note), files)
    return shipped


def _shipped_file(corner_name, library, root):
    shipped = _shipped(library, root)
    if corner_name not in shipped:
        raise KitError(f"{corner_name} is not a shipped corner of {library}")
    return shipped[corner_name][1][0]


def shipped_corners(library=KIT_LIBRARY, root=None):
    """Shipped corners, sorted by name."""
    shipped = _shipped(library, root)
    return [shipped[name][0] for name in sorted(shipped)]


def corners(library=KIT_LIBRARY, root=None):
    """Shipped corners, then the project's new ones."""
    shipped = shipped_corners(library, root)
    names = {entry.name for entry in shipped}
    for entry in NEW_CORNERS:
        if entry.name in names:
            raise KitError(f"new corner {entry.name} is also shipped by the kit")
    return shipped + list(NEW_CORNERS)


def _named_corner(name, library, root):
    for entry in corners(library, root):
        if entry.name == name:
            return entry
    raise KitError(f"{name} is not a corner of {library}")


def corner(name, library=KIT_LIBRARY, root=None):
    """One corner, shipped or new, by name."""
    return _named_corner(name, library, root)


def nearest_shipped(corner, library=KIT_LIBRARY, root=None):
    """The shipped corner whose header conventions a corner takes."""
    target = _named_corner(corner, library, root) if isinstance(corner, str) else corner
    shipped = shipped_corners(library, root)
    for entry in shipped:
        if entry.name == target.name:
            return entry

    # Same process and vdd, nearest temperature
    candidates = [entry for entry in shipped
                  if entry.process == target.process and abs(entry.vdd - target.vdd) <= HEADER_TOLERANCE]
    if not candidates:
        raise KitError(f"no shipped corner of {library} has process {target.process} at {target.vdd:.2f} V")
    candidates.sort(key=lambda entry: abs(entry.temp - target.temp))
    if len(candidates) > 1 and abs(candidates[0].temp - target.temp) == abs(candidates[1].temp - target.temp):
        raise KitError(f"{candidates[0].name} and {candidates[1].name} are equally near to {target.name}")
    return candidates[0]


# ------------------------------------------------------------------------------
# Liberty syntax
# ------------------------------------------------------------------------------

_TOKEN = re.compile(r"""
      (?P<blank>   [ \t\r\f]+ | \\\r?\n )
    | (?P<newline> \n )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  "(?:[^"\\\n]|\\.)*" )
    | (?P<word>    [A-Za-z0-9_.+\-!&|^*'\[\]$%<>=#@~]+ )
    | (?P<mark>    [(){}:;,] )
""", re.VERBOSE | re.DOTALL)

_CELL_LINE = re.compile(r"\s*cell\s*\(")


@dataclasses.dataclass
class Attribute:
    name:   str
    kind:   str
    values: tuple
    line:   int
    lines:  tuple


@dataclasses.dataclass
class Group:
    name:      str
    arguments: tuple
    line:      int
    children:  list = dataclasses.field(default_factory=list)

    def attributes(self, name, kind="simple"):
        return [item for item in self.children
                if isinstance(item, Attribute) and item.name == name and item.kind == kind]

    def groups(self, name):
        return [item for item in self.children if isinstance(item, Group) and item.name == name]


def _tokens(text, path, offset, line):
    """Words, strings and marks with their line numbers."""
    position = offset
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            shown = text[position:position + 24].split("\n")[0]
            raise KitError(f"{path}: line {line}: cannot parse {shown!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            yield kind, re.sub(r"\\\r?\n", "", value[1:-1]), line
        elif kind in ("word", "mark"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


class _Reader:
    def __init__(self, text, path, offset, line):
        self.path   = path
        self.stream = _tokens(text, path, offset, line)
        self.line   = line

    def take(self, start=None):
        """The next token; the end of the text is an error after start."""
        token = next(self.stream, None)
        if token is not None:
            self.line = token[2]
        elif start is not None:
            raise KitError(f"{self.path}: line {start}: text ends inside a statement")
        return token

    def error(self, line, message):
        return KitError(f"{self.path}: line {line}: {message}")


def _is_mark(token, mark):
    return token[0] == "mark" and token[1] == mark


def _statement(reader, token):
    """One attribute, or the head of a group."""
    kind, name, line = token
    if kind != "word":
        raise reader.error(line, f"expected an attribute or group name, found {name!r}")
    mark = reader.take(line)

    # Simple attribute
    if _is_mark(mark, ":"):
        value = reader.take(line)
        if value[0] not in ("word", "string"):
            raise reader.error(line, f"{name} has no value")
        if not _is_mark(reader.take(line), ";"):
            raise reader.error(line, f"{name} does not end with a semicolon")
        return Attribute(name, "simple", (value[1],), line, (value[2],))
    if not _is_mark(mark, "("):
        raise reader.error(line, f"expected ':' or '(' after {name}, found {mark[1]!r}")

    # Argument list
    values = []
    lines = []
    token = reader.take(line)
    while not _is_mark(token, ")"):
        if token[0] not in ("word", "string"):
            raise reader.error(token[2], f"unexpected {token[1]!r} in the arguments of {name}")
        values.append(token[1])
        lines.append(token[2])
        token = reader.take(line)
        if _is_mark(token, ","):
            token = reader.take(line)
        elif not _is_mark(token, ")"):
            raise reader.error(token[2], f"arguments of {name} must be separated by commas")

    # Complex attribute or group
    after = reader.take(line)
    if _is_mark(after, ";"):
        return Attribute(name, "complex", tuple(values), line, tuple(lines))
    if _is_mark(after, "{"):
        return Group(name, tuple(values), line)
    raise reader.error(line, f"{name}(...) must be followed by ';' or '{{'")


def _parse(text, path, offset=0, line=1, header=False):
    """One group from offset on, or a library header up to its first cell."""
    reader = _Reader(text, path, offset, line)
    stack = []
    while True:
        token = reader.take()

        # End of text
        if token is None:
            if header:
                raise KitError(f"{path}: line {reader.line}: header ends before the first cell group")
            if not stack:
                raise KitError(f"{path}: line {line}: no group found")
            raise KitError(f"{path}: line {stack[0].line}: group {stack[0].name} is not closed")

        # Closing brace
        if _is_mark(token, "}"):
            if not stack:
                raise KitError(f"{path}: line {token[2]}: closing brace has no open group")
            if header and len(stack) == 1:
                raise KitError(f"{path}: line {token[2]}: library group closes before the first cell")
            group = stack.pop()
            if not stack:
                return group
            continue

        # Attribute or group
        item = _statement(reader, token)
        if not stack:
            if not isinstance(item, Group) or (header and item.name != "library"):
                expected = "a library group" if header else "a group"
                raise KitError(f"{path}: line {item.line}: expected {expected}, found {item.name}")
            stack.append(item)
            continue
        if header and isinstance(item, Group) and item.name == "cell":
            if len(stack) > 1:
                raise KitError(f"{path}: line {stack[-1].line}: group {stack[-1].name} "
                               f"is not closed before the first cell at line {item.line}")
            return stack[0]
        stack[-1].children.append(item)
        if isinstance(item, Group):
            stack.append(item)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

_UNIT_SCALES = {
    "time_unit":               {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0},
    "voltage_unit":            {"mV": 1e-3,  "V":  1.0},
    "current_unit":            {"uA": 1e-6,  "mA": 1e-3, "A":  1.0},
    "pulling_resistance_unit": {"ohm": 1.0,  "kohm": 1e3},
    "leakage_power_unit":      {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0},
}
_CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}

_THRESHOLDS = (
    "input_threshold_pct_rise",      "input_threshold_pct_fall",
    "output_threshold_pct_rise",     "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

_NOMINAL = {"process": "nom_process", "voltage": "nom_voltage", "temperature": "nom_temperature"}

_FIELD_ATTRIBUTES = {"delay_model", "slew_derate_from_library", "default_max_transition",
                     "default_operating_conditions", *_UNIT_SCALES, *_THRESHOLDS, *_NOMINAL.values()}

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclasses.dataclass(frozen=True)
class Header:
    library:                      str
    path:                         pathlib.Path
    delay_model:                  str
    time_unit:                    float
    voltage_unit:                 float
    current_unit:                 float
    resistance_unit:              float
    capacitance_unit:             float
    leakage_power_unit:           float
    units:                        dict
    thresholds:                   dict
    slew_derate:                  float
    default_max_transition:       float
    voltage_map:                  dict
    operating_conditions:         dict
    nominal:                      dict
    default_operating_conditions: str
    driver_waveform_name:         str
    ramp_per_slew:                float
    templates:                    dict
    attributes:                   dict


def _number(text, path, line, what):
    if not _NUMBER.fullmatch(text):
        raise KitError(f"{path}: line {line}: {what} is not a number: {text!r}")
    return float(text)


def _numbers(attribute, path):
    """The float list of a one-string complex attribute."""
    if len(attribute.values) != 1:
        raise KitError(f"{path}: line {attribute.line}: {attribute.name} must hold one quoted list")
    return tuple(_number(text.strip(), path, attribute.line, attribute.name)
                 for text in attribute.values[0].split(","))


def _increasing(values, path, attribute):
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{path}: line {attribute.line}: {attribute.name} must rise through two or more values")
    return values


def _single(group, name, path, kind="simple"):
    """The single attribute of that name in a group."""
    found = group.attributes(name, kind)
    if len(found) != 1:
        count = "no" if not found else "more than one"
        raise KitError(f"{path}: line {group.line}: {group.name} ({', '.join(group.arguments)}) has {count} {name}")
    return found[0]


def _simple_number(group, name, path):
    attribute = _single(group, name, path)
    return _number(attribute.values[0], path, attribute.line, name)


def _unit(attribute, path):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)([A-Za-z]+)", attribute.values[0])
    scales = _UNIT_SCALES[attribute.name]
    if match is None or match.group(2) not in scales:
        raise KitError(f"{path}: line {attribute.line}: {attribute.name} {attribute.values[0]!r} is not a known unit")
    return float(match.group(1)) * scales[match.group(2)]


def _capacitance_unit(library, path):
    attribute = _single(library, "capacitive_load_unit", path, "complex")
    if len(attribute.values) != 2 or attribute.values[1].lower() not in _CAPACITANCE_SCALES:
        raise KitError(f"{path}: line {attribute.line}: capacitive_load_unit must be a number and ff or pf")
    value = _number(attribute.values[0], path, attribute.line, "capacitive_load_unit")
    return value, attribute.values[1], value * _CAPACITANCE_SCALES[attribute.values[1].lower()]


def _voltage_map(library, path):
    voltages = {}
    for attribute in library.attributes("voltage_map", "complex"):
        if len(attribute.values) != 2 or attribute.values[0] in voltages:
            raise KitError(f"{path}: line {attribute.line}: voltage_map needs one new name and a voltage")
        voltages[attribute.values[0]] = _number(attribute.values[1], path, attribute.line, "voltage_map")
    return voltages


def _templates(library, path):
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.groups(kind):
            if len(group.arguments) != 1 or group.arguments[0] in templates:
                raise KitError(f"{path}: line {group.line}: {kind} needs one new name")

            # Variables in order
            variables = []
            while group.attributes(f"variable_{len(variables) + 1}"):
                variables.append(_single(group, f"variable_{len(variables) + 1}", path).values[0])
            templates[group.arguments[0]] = {"kind": kind, "variables": tuple(variables)}
    return templates


def _operating_conditions(library, name, path):
    groups = [group for group in library.groups("operating_conditions") if group.arguments == (name,)]
    if len(groups) != 1:
        raise KitError(f"{path}: line {library.line}: default operating_conditions {name} "
                       f"must be defined once, found {len(groups)}")
    group = groups[0]
    return {
        "name":        name,
        "voltage":     _simple_number(group, "voltage", path),
        "process":     _simple_number(group, "process", path),
        "temperature": _simple_number(group, "temperature", path),
        "tree_type":   _single(group, "tree_type", path).values[0],
    }


def _driver_waveform(library, path):
    """The waveform name and the ramp time per slew."""
    groups = library.groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise KitError(f"{path}: line {library.line}: header must hold one normalized_driver_waveform, "
                       f"found {len(groups)}")
    group = groups[0]
    first = _single(group, "index_1", path, "complex")
    second = _single(group, "index_2", path, "complex")
    slews = _increasing(_numbers(first, path), path, first)
    voltages = _increasing(_numbers(second, path), path, second)
    if slews[0] <= 0.0:
        raise KitError(f"{path}: line {first.line}: driver waveform slews must be positive")
    if voltages[0] != 0.0 or voltages[-1] != 1.0:
        raise KitError(f"{path}: line {second.line}: normalized voltages must run from 0 to 1")

    # One row of times per slew
    table = _single(group, "values", path, "complex")
    if len(table.values) != len(slews):
        raise KitError(f"{path}: line {table.line}: driver waveform has {len(table.values)} rows "
                       f"for {len(slews)} slews")
    rows = []
    for text, line in zip(table.values, table.lines):
        row = tuple(_number(value.strip(), path, line, "driver waveform time") for value in text.split(","))
        if len(row) != len(voltages):
            raise KitError(f"{path}: line {line}: driver waveform row has {len(row)} times "
                           f"for {len(voltages)} voltages")
        rows.append(row)

    # Straight ramps, proportional to the slew
    # The reference is the median row, so that one bad row is named instead of
    # shifting the reference. The kit rounds its slews to seven decimals, which
    # leaves some rows up to 0.9e-6 off the common ratio.
    ramp_per_slew = statistics.median(row[-1] / slew for row, slew in zip(rows, slews))
    for row, slew, line in zip(rows, slews, table.lines):
        full = ramp_per_slew * slew
        if any(abs(time - full * voltage) > RAMP_TOLERANCE * full for time, voltage in zip(row, voltages)):
            raise KitError(f"{path}: line {line}: driver waveform row of slew {slew:g} "
                           f"is not a straight ramp of {ramp_per_slew:.9g} times the slew")
    return _single(group, "driver_waveform_name", path).values[0], ramp_per_slew


def _head(path):
    """The lines of a Liberty file up to its first cell line."""
    lines = []
    try:
        with open(path, encoding="utf-8") as stream:
            for text in stream:
                lines.append(text)
                if _CELL_LINE.match(text):
                    break
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read the file ({error})") from error
    return "".join(lines)


def read_header(path):
    """The conventions of a Liberty file, read up to its first cell."""
    path = pathlib.Path(path)
    return _conventions(_parse(_head(path), path, header=True), path)


def _conventions(library, path):
    """The Header of a parsed library group."""
    if len(library.arguments) != 1:
        raise KitError(f"{path}: line {library.line}: library group needs one name")

    # Simple attributes
    simple = {}
    for item in library.children:
        if isinstance(item, Attribute) and item.kind == "simple":
            if item.name in simple:
                raise KitError(f"{path}: line {item.line}: {item.name} is given twice")
            simple[item.name] = item

    # Units
    units = {name: _single(library, name, path).values[0] for name in _UNIT_SCALES}
    scales = {name: _unit(_single(library, name, path), path) for name in _UNIT_SCALES}
    load_value, load_unit, capacitance_unit = _capacitance_unit(library, path)
    units["capacitive_load_unit"] = (load_value, load_unit)

    default_name = _single(library, "default_operating_conditions", path).values[0]
    waveform_name, ramp_per_slew = _driver_waveform(library, path)
    return Header(
        library                      = library.arguments[0],
        path                         = path,
        delay_model                  = _single(library, "delay_model", path).values[0],
        time_unit                    = scales["time_unit"],
        voltage_unit                 = scales["voltage_unit"],
        current_unit                 = scales["current_unit"],
        resistance_unit              = scales["pulling_resistance_unit"],
        capacitance_unit             = capacitance_unit,
        leakage_power_unit           = scales["leakage_power_unit"],
        units                        = units,
        thresholds                   = {name: _simple_number(library, name, path) for name in _THRESHOLDS},
        slew_derate                  = _simple_number(library, "slew_derate_from_library", path),
        default_max_transition       = _simple_number(library, "default_max_transition", path),
        voltage_map                  = _voltage_map(library, path),
        operating_conditions         = _operating_conditions(library, default_name, path),
        nominal                      = {key: _simple_number(library, name, path) for key, name in _NOMINAL.items()},
        default_operating_conditions = default_name,
        driver_waveform_name         = waveform_name,
        ramp_per_slew                = ramp_per_slew,
        templates                    = _templates(library, path),
        attributes                   = {name: item.values[0] for name, item in simple.items()
                                        if name not in _FIELD_ATTRIBUTES},
    )


def header(corner_name, library=KIT_LIBRARY, root=None):
    """The header of a shipped corner."""
    return _shipped_header(_shipped_file(corner_name, library, root))


# ------------------------------------------------------------------------------
# Index values
# ------------------------------------------------------------------------------

_DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_DELAY_AXES   = ("input_net_transition", "total_output_net_capacitance")


def _cell_group(path, name):
    """The parsed group of one cell in a Liberty file."""
    text = _read_text(str(path))
    key = f'cell ("{name}")'
    start = text.find(key)
    if start < 0:
        raise KitError(f"{path}: cell {name} is not in the file")
    if text.find(key, start + 1) >= 0:
        raise KitError(f"{path}: cell {name} is defined more than once")
    return _parse(text, path, start, text.count("\n", 0, start) + 1)


def _timing_groups(group):
    for item in group.children:
        if isinstance(item, Group):
            if item.name == "timing":
                yield item
            else:
                yield from _timing_groups(item)


def _slew_load_tables(group, path, name, settings, kinds):
    """(table, axes) of each slew-by-load table of these kinds, three-state disable left out.

    Every table of a group must share one grid.
    """
    found = None
    for timing in _timing_groups(group):
        types = timing.attributes("timing_type")
        if len(types) > 1:
            raise KitError(f"{path}: line {timing.line}: timing group of {name} has more than one timing_type")
        if types and types[0].values[0] == "three_state_disable":
            continue
        for table in (item for kind in kinds for item in timing.groups(kind)):
            template = table.arguments[0] if table.arguments else ""
            if template not in settings.templates or settings.templates[template]["variables"] != _DELAY_AXES:
                raise KitError(f"{path}: line {table.line}: {table.name} of {name} uses template {template!r}, "
                               f"not one of slew by load")
            first = _single(table, "index_1", path, "complex")
            second = _single(table, "index_2", path, "complex")
            axes = (_increasing(_numbers(first, path), path, first),
                    _increasing(_numbers(second, path), path, second))

            # One grid for the cell
            if found is None:
                found = (axes, table.line)
            elif axes != found[0]:
                raise KitError(f"{path}: line {table.line}: {table.name} of {name} has index values "
                               f"unlike the table at line {found[1]}")
            yield table, axes


def index_values(cell, corner_name, library=KIT_LIBRARY, root=None):
    """Slew and load index values of a cell's delay tables, in library units."""
    path = _shipped_file(corner_name, library, root)
    settings = read_header(path)
    name = _full_name(cell, library)
    group = _cell_group(path, name)

    # Delay tables of every arc
    tables = list(_slew_load_tables(group, path, name, settings, _DELAY_TABLES))
    if not tables:
        raise KitError(f"{path}: line {group.line}: cell {name} has no delay tables")
    return tables[0][1]


# ------------------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------------------

def cell_area(cell, library=KIT_LIBRARY, root=None):
    """Area of a cell in um^2, from its LEF macro size."""
    path = _library_folder(library, root) / "lef" / f"{library}.lef"
    text = _read_text(str(path))
    name = _full_name(cell, library)

    # Macro block
    start = re.search(rf"^MACRO[ \t]+{re.escape(name)}[ \t]*$", text, re.MULTILINE)
    if start is None:
        raise KitError(f"{path}: macro {name} is not in the file")
    line = text.count("\n", 0, start.start()) + 1
    end = re.compile(rf"^END[ \t]+{re.escape(name)}[ \t]*$", re.MULTILINE).search(text, start.end())
    if end is None:
        raise KitError(f"{path}: line {line}: macro {name} has no END line")

    # Size statement
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", text[start.end():end.start()], re.MULTILINE)
    if len(sizes) != 1:
        raise KitError(f"{path}: line {line}: macro {name} must hold one SIZE statement, found {len(sizes)}")
    width, height = (_number(value, path, line, f"SIZE of {name}") for value in sizes[0])
    return width * height


# ------------------------------------------------------------------------------
# One-section model files
# ------------------------------------------------------------------------------

SECTION = re.compile(r"[a-z][a-z0-9_]*")
_INCLUDE_LINE = re.compile(r"(?i)^(\s*\.include\s+)(\"[^\"]+\"|'[^']+'|\S+)\s*$")


def combined_models(root=None):
    """The combined device model library of the kit."""
    if root is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        root = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
    path = pathlib.Path(root) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path}: model library does not exist")
    return path


def model_section(section, combined):
    """The lines of one .lib section, with every include made absolute."""
    if not isinstance(section, str) or not SECTION.fullmatch(section):
        raise KitError(f"model section name {section!r} is not a plain word")
    text = _read_text(str(combined))
    starts = [match for match in re.finditer(rf"(?im)^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*$", text)]
    if len(starts) != 1:
        count = "no" if not starts else f"{len(starts)}"
        raise KitError(f"{combined}: {count} section named {section}")
    end = re.compile(rf"(?im)^[ \t]*\.endl(?:[ \t]+(\S+))?[ \t]*$").search(text, starts[0].end())
    if end is None or (end.group(1) or section).lower() != section:
        raise KitError(f"{combined}: section {section} does not end with .endl {section}")

    # Includes point at the kit's own files
    lines = []
    for line in text[starts[0].end():end.start()].strip("\n").splitlines():
        if re.match(r"(?i)^\s*\.(lib|inc)\b", line):
            raise KitError(f"{combined}: section {section} holds a line the model file cannot carry: {line.strip()!r}")
        match = _INCLUDE_LINE.match(line)
        if match:
            target = (combined.parent / match.group(2).strip("\"'")).resolve()
            if not target.is_file():
                raise KitError(f"{combined}: section {section} includes {target}, which does not exist")
            line = f"{match.group(1)}\"{target}\""
        elif re.match(r"(?i)^\s*\.include\b", line):
            raise KitError(f"{combined}: cannot read the include line {line.strip()!r}")
        lines.append(line)
    return lines


def model_file(section, build, root=None):
    """A file in build/models holding one section of the combined library.

    ngspice reads a .lib call into the combined library, with its many
    sections, in several seconds, and the same section alone in a fraction of
    one. Only the include paths differ from the kit's text.
    """
    combined = combined_models(root)
    lines = model_section(section, combined)
    text = (f"* Generated by robustmargin/kit.py from section {section} of\n* {combined}\n"
            f".lib {section}\n" + "\n".join(lines) + f"\n.endl {section}\n")
    path = pathlib.Path(build) / "models" / f"sky130.{section}.lib.spice"
    if path.is_file() and path.read_text() == text:
        return path

    # Written under a temporary name and renamed, so that runs side by side
    # never read half a file
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(f"{path.name}.{os.getpid()}.partial")
    staging.write_text(text)
    os.replace(staging, path)
    return path


# ------------------------------------------------------------------------------
# Output limits
# ------------------------------------------------------------------------------

TRANSITION_LIMIT = "transition limit"
LAST_LOAD        = "last load"
OUTPUT_RULES     = (TRANSITION_LIMIT, LAST_LOAD)

# Applied to the kit's own tables, one of the two rules reproduces the
# max_capacitance of each of the plan's eight cells within 3.04 % at
# tt_025C_1v80 and ss_100C_1v60, the worst being inv_1 at ss_100C_1v60. The
# kit's figures at ss_100C_1v60 do not follow from its tables exactly, so the
# tolerance is wider than the printed rounding.
RULE_TOLERANCE = 0.035

# The kit rounds max_capacitance to six decimals of its unit and load indices
# to seven, so a last load index of 0.0494485 is written as 0.049448.
LAST_LOAD_ROUNDING = 1e-6

_TRANSITION_TABLES = ("rise_transition", "fall_transition")


@dataclasses.dataclass(frozen=True)
class ShippedOutput:
    cell:                   str
    pin:                    str
    path:                   pathlib.Path
    slews:                  tuple
    loads:                  tuple
    tables:                 tuple
    slew_limit:             float
    default_max_transition: float
    own_capacitance:        float
    max_capacitance:        float
    max_transition:         float


@dataclasses.dataclass(frozen=True)
class OutputRule:
    cell:                   str
    pin:                    str
    kind:                   str
    slew_limit:             float
    default_max_transition: float


def _pin_number(pin, name, path, cell):
    found = pin.attributes(name)
    if len(found) != 1:
        count = "no" if not found else "more than one"
        raise KitError(f"{path}: line {pin.line}: pin {', '.join(pin.arguments)} of {cell} has {count} {name}")
    return _number(found[0].values[0], path, found[0].line, f"{name} of {cell}")


def _table_values(table, path, rows, columns):
    """The values of a slew-by-load table, one tuple a row."""
    attribute = _single(table, "values", path, "complex")
    if len(attribute.values) != rows:
        raise KitError(f"{path}: line {attribute.line}: {table.name} has {len(attribute.values)} rows "
                       f"for {rows} slews")
    found = []
    for text, line in zip(attribute.values, attribute.lines):
        row = tuple(_number(value.strip(), path, line, f"{table.name} value") for value in text.split(","))
        if len(row) != columns:
            raise KitError(f"{path}: line {line}: {table.name} row has {len(row)} values for {columns} loads")
        found.append(row)
    return tuple(found)


def _slew_limit(group, path, name):
    """The max_transition that every input pin of a cell carries."""
    inputs = [pin for pin in group.groups("pin") if _single(pin, "direction", path).values[0] == "input"]
    if not inputs:
        raise KitError(f"{path}: line {group.line}: cell {name} has no input pin")
    limits = {pin.arguments: _pin_number(pin, "max_transition", path, name) for pin in inputs}
    if len(set(limits.values())) != 1:
        shown = ", ".join(f"{pins[0]} {value:g}" for pins, value in limits.items())
        raise KitError(f"{path}: line {group.line}: input pins of {name} carry unlike max_transition ({shown})")
    return next(iter(limits.values()))


def _output_tables(pin, path, name, settings):
    """Axes and transition tables of an output pin's arcs, three-state disable left out."""
    tables = list(_slew_load_tables(pin, path, name, settings, _TRANSITION_TABLES))
    if not tables:
        raise KitError(f"{path}: line {pin.line}: output {', '.join(pin.arguments)} of {name} "
                       f"has no transition tables")
    slews, loads = tables[0][1]
    return (slews, loads), tuple(_table_values(table, path, len(slews), len(loads)) for table, _ in tables)


def shipped_outputs(cell, corner_name, library=KIT_LIBRARY, root=None):
    """{pin: ShippedOutput} of a cell's output pins at a shipped corner, in library units."""
    path = _shipped_file(corner_name, library, root)
    settings = read_header(path)
    name = _full_name(cell, library)
    group = _cell_group(path, name)
    slew_limit = _slew_limit(group, path, name)

    outputs = {}
    for pin in group.groups("pin"):
        if _single(pin, "direction", path).values[0] != "output":
            continue
        if len(pin.arguments) != 1:
            raise KitError(f"{path}: line {pin.line}: pin group of {name} needs one name")
        (slews, loads), tables = _output_tables(pin, path, name, settings)
        own = _pin_number(pin, "capacitance", path, name) if pin.attributes("capacitance") else 0.0
        outputs[pin.arguments[0]] = ShippedOutput(
            cell                   = name,
            pin                    = pin.arguments[0],
            path                   = path,
            slews                  = slews,
            loads                  = loads,
            tables                 = tables,
            slew_limit             = slew_limit,
            default_max_transition = settings.default_max_transition,
            own_capacitance        = own,
            max_capacitance        = _pin_number(pin, "max_capacitance", path, name),
            max_transition         = _pin_number(pin, "max_transition", path, name),
        )
    if not outputs:
        raise KitError(f"{path}: line {group.line}: cell {name} has no output pin")
    return outputs


def rule_kind(output):
    """The rule that a shipped output pin's max_capacitance follows."""
    # Imported here, since the writer imports this module
    from robustmargin import liberty

    where = f"{output.path}: output {output.pin} of {output.cell}"
    try:
        limits = {kind: liberty.output_limits(output.slews, output.loads, output.tables, output.slew_limit,
                                              output.default_max_transition, kind)
                  for kind in OUTPUT_RULES}
    except liberty.LibertyError as error:
        raise KitError(f"{where}: {error}") from None

    # The kit's load axes hold the pin's own capacitance, and its
    # max_capacitance does not
    total = output.max_capacitance + output.own_capacitance
    last, worst = limits[LAST_LOAD]
    if (worst > output.default_max_transition and abs(total - last) <= LAST_LOAD_ROUNDING
            and abs(output.max_transition - worst) <= RULE_TOLERANCE * output.max_transition):
        return LAST_LOAD
    crossing, _ = limits[TRANSITION_LIMIT]
    if abs(crossing - total) <= RULE_TOLERANCE * total:
        return TRANSITION_LIMIT
    raise KitError(f"{where}: max_capacitance {output.max_capacitance:g} and max_transition "
                   f"{output.max_transition:g} follow no known rule (the transition limit gives "
                   f"{crossing - output.own_capacitance:g}, the last load gives {last - output.own_capacitance:g} "
                   f"at a worst transition of {worst:g})")


def output_rules(cell, corner_name, library=KIT_LIBRARY, root=None):
    """{pin: OutputRule} of a cell's output pins at a shipped corner."""
    return {pin: OutputRule(output.cell, pin, rule_kind(output), output.slew_limit, output.default_max_transition)
            for pin, output in shipped_outputs(cell, corner_name, library, root).items()}

# ==============================================================================
# reader.py
# Reader of the noise and timing groups of a written Liberty
# ==============================================================================

import dataclasses
import math
import pathlib

import numpy as np

from robustmargin import arcs, cells, kit
from robustmargin.kit import syntax
from robustmargin.methods import noise

IMMUNITY_GROUPS   = tuple(region.immunity for region in noise.REGIONS)
PROPAGATED_GROUPS = tuple(region.propagated(quantity) for region in noise.REGIONS for quantity in ("height", "width"))
INDEXES           = {2: ("index_1", "index_2"), 3: ("index_1", "index_2", "index_3")}


class ReaderError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Noise groups
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, eq=False)
class Table:
    """One noise group as read: axes in ns, V and pF, values in V or ns."""
    cell:        str
    pin:         str
    when:        str
    group:       str
    axes:        tuple
    values:      np.ndarray
    line:        int
    timing_type: str = arcs.COMBINATIONAL

    @property
    def key(self):
        """The pin and the condition of its timing group, or of its data state in a three-state group."""
        if self.timing_type != arcs.COMBINATIONAL:
            return noise.pin_key(self.pin, self.side.when)
        return noise.pin_key(self.pin, self.when)

    @property
    def side(self):
        """The side state that the timing group's condition, or its three-state type, names."""
        try:
            cell = cells.cell(self.cell)
            if self.timing_type != arcs.COMBINATIONAL or noise.enables(cell, self.pin):
                if self.when or not noise.enables(cell, self.pin):
                    raise ReaderError(f"line {self.line}: a {self.timing_type} group of {self.pin} holds noise, "
                                      f"which only an enable pin's three-state groups with no when hold")
                return noise.state_of(cell, self.pin, "", self.timing_type)
            return arcs.state_of(cell, self.pin, self.when)
        except (arcs.FunctionError, cells.CellError, noise.NoiseError) as error:
            raise ReaderError(f"line {self.line}: {error}") from None

    @property
    def region(self):
        return noise.REGION[next(name for name in sorted(noise.REGION, key=len, reverse=True)
                                 if self.group.endswith("_" + name))]

    @property
    def quantity(self):
        if self.group.startswith("noise_immunity_"):
            return "immunity"
        return "height" if self.group.startswith("propagated_noise_height_") else "width"


def _numbers(attribute, path, what):
    """Every number of a complex attribute's quoted lists."""
    found = []
    for text in attribute.values:
        for item in text.split(","):
            item = item.strip()
            if not syntax._NUMBER.fullmatch(item):
                raise ReaderError(f"{path}: line {attribute.line}: {what} holds {item!r}, which is not a number")
            found.append(float(item))
    return found


def read_group(group, path, scales):
    """(axes, values) of one noise group, failing on anything it cannot read."""
    dimensions = 2 if group.name.startswith("noise_immunity_") else 3
    names = INDEXES[dimensions]
    width_scale, volt_scale, load_scale = scales
    axis_scales = (width_scale, load_scale) if dimensions == 2 else (width_scale, volt_scale, load_scale)
    value_scale = width_scale if group.name.startswith("propagated_noise_width_") else volt_scale
    for item in group.children:
        if isinstance(item, syntax.Group) or item.kind != "complex" or item.name not in (*names, "values"):
            raise ReaderError(f"{path}: line {item.line}: {group.name} holds {item.name}, which it cannot read")
    axes = []
    for name, scale in zip(names, axis_scales):
        found = group.attributes(name, "complex")
        if len(found) != 1:
            raise ReaderError(f"{path}: line {group.line}: {group.name} needs one {name}, has {len(found)}")
        axis = [value * scale for value in _numbers(found[0], path, name)]
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ReaderError(f"{path}: line {found[0].line}: {name} of {group.name} must rise through two or more values")
        axes.append(tuple(axis))
    found = group.attributes("values", "complex")
    if len(found) != 1:
        raise ReaderError(f"{path}: line {group.line}: {group.name} needs one values, has {len(found)}")
    shape = tuple(len(axis) for axis in axes)
    rows = found[0].values
    if len(rows) != math.prod(shape[:-1]):
        raise ReaderError(f"{path}: line {found[0].line}: {group.name} has {len(rows)} value rows, "
                            f"{math.prod(shape[:-1])} expected")
    values = []
    for row in rows:
        numbers = _numbers(syntax.Attribute("values", "complex", (row,), found[0].line, ()), path, "values")
        if len(numbers) != shape[-1]:
            raise ReaderError(f"{path}: line {found[0].line}: a row of {group.name} holds {len(numbers)} values, "
                                f"{shape[-1]} expected")
        values += numbers
    return tuple(axes), np.array(values).reshape(shape) * value_scale


def noisy(name):
    """Whether a group name is that of a noise table, known or not."""
    return name.startswith(("noise_immunity", "propagated_noise", "propagation_noise"))


def groups_of(group, parent=None):
    """Every group below a group, with its parent."""
    for item in group.children:
        if isinstance(item, syntax.Group):
            yield item, group
            yield from groups_of(item, group)


def _opened(path):
    """(library group, header, corner) of a written Liberty file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReaderError(f"{path}: cannot read the file ({error})") from None
    try:
        library = syntax._parse(text, path)
        header = kit.read_header(path)
    except kit.KitError as error:
        raise ReaderError(str(error)) from None
    return library, header, kit.corner(header.operating_conditions["name"])


def read(path):
    """(corner, [Table]) of a written Liberty file."""
    library, header, corner = _opened(path)
    scales = (header.time_unit / 1e-9, header.voltage_unit, header.capacitance_unit / 1e-12)
    tables = []
    for cell in library.groups("cell"):
        name = cell.arguments[0]
        for pin in cell.groups("pin"):
            for timing_group in pin.groups("timing"):
                related = timing_group.attributes("related_pin")
                conditions = timing_group.attributes("when")
                types = timing_group.attributes("timing_type")
                for group in timing_group.children:
                    if not isinstance(group, syntax.Group) or not noisy(group.name):
                        continue
                    if group.name not in (*IMMUNITY_GROUPS, *PROPAGATED_GROUPS):
                        raise ReaderError(f"{path}: line {group.line}: unknown noise group {group.name}")
                    if len(related) != 1:
                        raise ReaderError(f"{path}: line {timing_group.line}: a timing group with noise needs one related_pin")
                    if len(conditions) > 1:
                        raise ReaderError(f"{path}: line {timing_group.line}: a timing group with noise has "
                                            f"{len(conditions)} when attributes")
                    when = conditions[0].values[0] if conditions else ""
                    if len(types) > 1 or (types and types[0].values[0] not in TIMING_TYPES):
                        raise ReaderError(f"{path}: line {timing_group.line}: a timing group with noise needs one "
                                          f"timing_type of {', '.join(TIMING_TYPES)}, or none")
                    kind = types[0].values[0] if types else arcs.COMBINATIONAL
                    axes, values = read_group(group, path, scales)
                    tables.append(Table(name, related[0].values[0], when, group.name, axes, values, group.line, kind))

    # A noise group anywhere but in a timing group would go unread
    for group, parent in groups_of(library):
        if noisy(group.name) and not (parent is not None and parent.name == "timing"):
            raise ReaderError(f"{path}: line {group.line}: {group.name} stands outside a timing group")

    # Each table names a side state of its pin
    for table in tables:
        try:
            table.side
        except ReaderError as error:
            raise ReaderError(f"{path}: {error}") from None
    keys = [(table.cell, table.key, table.group) for table in tables]
    if len(set(keys)) != len(keys):
        raise ReaderError(f"{path}: a noise group is given twice for one timing group")
    return corner, tables


# ------------------------------------------------------------------------------
# Output pins and timing groups
# ------------------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_TYPES  = (arcs.COMBINATIONAL, arcs.ENABLE, arcs.DISABLE)
SENSES        = ("positive_unate", "negative_unate", "non_unate")


@dataclasses.dataclass(frozen=True)
class OutputPin:
    """One output pin as read: capacitances in pF, transition in ns, an attribute not written as NaN or ''."""
    cell:            str
    pin:             str
    function:        str
    three_state:     str
    capacitance:     float
    max_capacitance: float
    max_transition:  float
    line:            int


@dataclasses.dataclass(frozen=True, eq=False)
class TimingGroup:
    """One timing group as read: each table as (slews, loads, values) in ns and pF, or a scalar in ns."""
    cell:        str
    pin:         str
    related:     str
    timing_type: str
    sense:       str
    when:        str
    tables:      dict
    line:        int


def _simple(group, name, path, required=True):
    """The value of a simple attribute that a group holds once, or an empty text when it may be missing."""
    found = group.attributes(name)
    if len(found) > 1 or (required and not found):
        raise ReaderError(f"{path}: line {group.line}: {group.name} needs one {name}, has {len(found)}")
    return found[0].values[0] if found else ""


def _float(group, name, path, required=True):
    text = _simple(group, name, path, required)
    if not text:
        return math.nan
    if not syntax._NUMBER.fullmatch(text):
        raise ReaderError(f"{path}: line {group.line}: {name} of {group.name} is {text!r}, not a number")
    return float(text)


def read_timing_table(group, path, time_scale, load_scale):
    """(slews, loads, values) of a slew-by-load table, or the one value of a scalar table, in ns and pF."""
    for item in group.children:
        if isinstance(item, syntax.Group) or item.kind != "complex" or item.name not in ("index_1", "index_2", "values"):
            raise ReaderError(f"{path}: line {item.line}: {group.name} holds {item.name}, which it cannot read")
    found = group.attributes("values", "complex")
    if len(found) != 1:
        raise ReaderError(f"{path}: line {group.line}: {group.name} needs one values, has {len(found)}")
    if group.arguments == ("scalar",):
        numbers = _numbers(found[0], path, "values")
        if len(numbers) != 1 or group.attributes("index_1", "complex") or group.attributes("index_2", "complex"):
            raise ReaderError(f"{path}: line {group.line}: a scalar {group.name} holds one value and no index")
        return numbers[0] * time_scale
    axes = []
    for name, scale in (("index_1", time_scale), ("index_2", load_scale)):
        index = group.attributes(name, "complex")
        if len(index) != 1:
            raise ReaderError(f"{path}: line {group.line}: {group.name} needs one {name}, has {len(index)}")
        axis = [value * scale for value in _numbers(index[0], path, name)]
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ReaderError(f"{path}: line {index[0].line}: {name} of {group.name} must rise through two or more values")
        axes.append(tuple(axis))
    rows = found[0].values
    if len(rows) != len(axes[0]):
        raise ReaderError(f"{path}: line {found[0].line}: {group.name} has {len(rows)} value rows, {len(axes[0])} expected")
    values = []
    for row in rows:
        numbers = _numbers(syntax.Attribute("values", "complex", (row,), found[0].line, ()), path, "values")
        if len(numbers) != len(axes[1]):
            raise ReaderError(f"{path}: line {found[0].line}: a row of {group.name} holds {len(numbers)} values, "
                              f"{len(axes[1])} expected")
        values.append(numbers)
    return axes[0], axes[1], np.array(values) * time_scale


def read_timing(path):
    """(corner, [OutputPin], [TimingGroup]) of a written Liberty file.

    A three-state group needs an output with three_state and a capacitance,
    and a disable group's transitions must be scalar. Anything else that the
    groups hold and this reader does not know is an error.
    """
    library, header, corner = _opened(path)
    time_scale, load_scale = header.time_unit / 1e-9, header.capacitance_unit / 1e-12
    outputs, groups = [], []
    for cell in library.groups("cell"):
        name = cell.arguments[0]
        for pin in cell.groups("pin"):
            if _simple(pin, "direction", path) != "output":
                if pin.groups("timing"):
                    raise ReaderError(f"{path}: line {pin.line}: input {pin.arguments[0]} of {name} holds a timing group")
                continue
            three_state = _simple(pin, "three_state", path, required=False)
            capacitance = _float(pin, "capacitance", path, required=bool(three_state)) * load_scale
            outputs.append(OutputPin(name, pin.arguments[0], _simple(pin, "function", path), three_state, capacitance,
                                     _float(pin, "max_capacitance", path, required=False) * load_scale,
                                     _float(pin, "max_transition", path, required=False) * time_scale, pin.line))
            for timing_group in pin.groups("timing"):
                timing_type = _simple(timing_group, "timing_type", path)
                sense = _simple(timing_group, "timing_sense", path)
                if timing_type not in TIMING_TYPES or sense not in SENSES:
                    raise ReaderError(f"{path}: line {timing_group.line}: timing type {timing_type!r} with sense "
                                      f"{sense!r} is not one this reader knows")
                if timing_type != arcs.COMBINATIONAL and not three_state:
                    raise ReaderError(f"{path}: line {timing_group.line}: a {timing_type} group on "
                                      f"{pin.arguments[0]} of {name}, which has no three_state")
                tables = {}
                for table in TIMING_TABLES:
                    found = timing_group.groups(table)
                    if len(found) != 1:
                        raise ReaderError(f"{path}: line {timing_group.line}: a timing group needs one {table}, "
                                          f"has {len(found)}")
                    tables[table] = read_timing_table(found[0], path, time_scale, load_scale)
                    scalar = not isinstance(tables[table], tuple)
                    if scalar != (timing_type == arcs.DISABLE and table.endswith("_transition")):
                        raise ReaderError(f"{path}: line {found[0].line}: {table} of a {timing_type} group "
                                          + ("must not be scalar" if scalar else "must be scalar"))
                groups.append(TimingGroup(name, pin.arguments[0], _simple(timing_group, "related_pin", path),
                                          timing_type, sense, _simple(timing_group, "when", path, required=False),
                                          tables, timing_group.line))
    return corner, outputs, groups

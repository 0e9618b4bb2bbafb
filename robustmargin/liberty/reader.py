# ==============================================================================
# reader.py
# Reader of the noise groups of a written Liberty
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
    cell:   str
    pin:    str
    when:   str
    group:  str
    axes:   tuple
    values: np.ndarray
    line:   int

    @property
    def key(self):
        """The pin and the condition of its timing group."""
        return noise.pin_key(self.pin, self.when)

    @property
    def side(self):
        """The side state that the timing group's condition names."""
        try:
            return arcs.state_of(cells.cell(self.cell), self.pin, self.when)
        except (arcs.FunctionError, cells.CellError) as error:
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


def read(path):
    """(corner, [Table]) of a written Liberty file."""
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
    corner = kit.corner(header.operating_conditions["name"])
    scales = (header.time_unit / 1e-9, header.voltage_unit, header.capacitance_unit / 1e-12)
    tables = []
    for cell in library.groups("cell"):
        name = cell.arguments[0]
        for pin in cell.groups("pin"):
            for timing_group in pin.groups("timing"):
                related = timing_group.attributes("related_pin")
                conditions = timing_group.attributes("when")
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
                    axes, values = read_group(group, path, scales)
                    tables.append(Table(name, related[0].values[0], when, group.name, axes, values, group.line))

    # A noise group anywhere but in a timing group would go unread
    for group, parent in groups_of(library):
        if noisy(group.name) and not (parent is not None and parent.name == "timing"):
            raise ReaderError(f"{path}: line {group.line}: {group.name} stands outside a timing group")
    keys = [(table.cell, table.key, table.group) for table in tables]
    if len(set(keys)) != len(keys):
        raise ReaderError(f"{path}: a noise group is given twice for one timing group")

    # Each table names a side state of its pin
    for table in tables:
        try:
            table.side
        except ReaderError as error:
            raise ReaderError(f"{path}: {error}") from None
    return corner, tables

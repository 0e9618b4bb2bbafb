# ==============================================================================
# tables.py
# Index values of the shipped delay tables
# ==============================================================================

from robustmargin.cells import KIT_LIBRARY
from robustmargin.kit.conditions import _shipped_file
from robustmargin.kit.folders import KitError, _full_name, _read_text
from robustmargin.kit.headers import read_header
from robustmargin.kit.syntax import Group, _increasing, _numbers, _parse, _single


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

# ==============================================================================
# limits.py
# Output pin limits, by the shipped rules
# ==============================================================================

import bisect
import dataclasses
import math
import pathlib

from robustmargin import arcs
from robustmargin.cells import KIT_LIBRARY
from robustmargin.kit.conditions import _shipped_file
from robustmargin.kit.folders import KitError, _full_name
from robustmargin.kit.headers import read_header
from robustmargin.kit.syntax import _number, _single
from robustmargin.kit.tables import _cell_group, _slew_load_tables


class LimitError(KitError):
    pass


# ------------------------------------------------------------------------------
# Shipped output rules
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
    where = f"{output.path}: output {output.pin} of {output.cell}"
    try:
        limits = {kind: output_limits(output.slews, output.loads, output.tables, output.slew_limit,
                                      output.default_max_transition, kind)
                  for kind in OUTPUT_RULES}
    except LimitError as error:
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


# ------------------------------------------------------------------------------
# Output limits
# ------------------------------------------------------------------------------

def _rising(values, name):
    values = [float(value) for value in values]
    if len(values) < 2 or not all(map(math.isfinite, values)) or any(b <= a for a, b in zip(values, values[1:])):
        raise LimitError(f"{name} must rise through two or more finite values")
    return values


def _rows_to_limit(slews, loads, tables, slew_limit):
    """Rows of every table at the slews up to the limit, with the limit's own row."""
    if not tables:
        raise LimitError("no transition tables")
    if not slews[0] <= slew_limit <= slews[-1]:
        raise LimitError(f"slew limit {slew_limit:g} lies outside the slew axis {slews[0]:g} to {slews[-1]:g}")
    above = bisect.bisect_left(slews, slew_limit)
    rows = []
    for table in tables:
        if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
            raise LimitError(f"transition table is not {len(slews)} slews by {len(loads)} loads")
        table = [[float(value) for value in row] for row in table]
        if not all(math.isfinite(value) and value > 0.0 for row in table for value in row):
            raise LimitError("transition table holds a value that is not a positive number")
        rows += table[:above]

        # Limit between two rows, interpolated as STA does
        if slews[above] == slew_limit:
            rows.append(table[above])
        else:
            fraction = (slew_limit - slews[above - 1]) / (slews[above] - slews[above - 1])
            rows.append([low + fraction * (high - low) for low, high in zip(table[above - 1], table[above])])
    return rows


def _at_load(loads, row, load):
    upper = min(max(bisect.bisect_left(loads, load), 1), len(loads) - 1)
    fraction = (load - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    return row[upper - 1] + fraction * (row[upper] - row[upper - 1])


def output_limits(slews, loads, tables, slew_limit, transition_limit, kind):
    """(max_capacitance, max_transition) of an output pin, in the units of its tables."""
    slews = _rising(slews, "slew axis")
    loads = _rising(loads, "load axis")
    if kind not in OUTPUT_RULES:
        raise LimitError(f"output rule {kind!r} is not one of {', '.join(OUTPUT_RULES)}")
    if not (math.isfinite(transition_limit) and transition_limit > 0.0):
        raise LimitError(f"transition limit {transition_limit!r} is not a positive number")
    rows = _rows_to_limit(slews, loads, tables, float(slew_limit))
    if kind == LAST_LOAD:
        return loads[-1], max(row[-1] for row in rows)

    # The worst of straight pieces first reaches the limit where the earliest
    # single row does
    crossing = loads[-1]
    for row in rows:
        reached = next((index for index, value in enumerate(row) if value >= transition_limit), None)
        if reached == 0:
            raise LimitError(f"transition {row[0]:g} already exceeds the limit {transition_limit:g} "
                               f"at the first load {loads[0]:g}")
        if reached is not None:
            low, high = row[reached - 1], row[reached]
            load = loads[reached - 1] + (transition_limit - low) * (loads[reached] - loads[reached - 1]) / (high - low)
            crossing = min(crossing, load)
    return crossing, max(_at_load(loads, row, crossing) for row in rows)



# ------------------------------------------------------------------------------
# Voltage map
# ------------------------------------------------------------------------------

def voltage_map(header, corner):
    """The shipped map's names, at this corner's supply."""
    mapped = {}
    for name, volts in header.voltage_map.items():
        if abs(volts) < 1e-9:
            mapped[name] = 0.0
        elif abs(volts - header.nominal["voltage"]) < 1e-6:
            mapped[name] = corner.vdd
        else:
            raise LimitError(f"{header.path}: voltage_map {name} is {volts} V, neither 0 nor the nominal supply")
    return mapped


# ------------------------------------------------------------------------------
# Limits of a characterised cell
# ------------------------------------------------------------------------------

def result_limits(result, rule):
    """(max_capacitance, max_transition) of a result's output, or None without an arc kept.

    A disable arc's transitions are 0 and take no part.
    """
    tables = [arc["tables"][kind] for arc in result["arcs"]
              if arc["kept"] and arc.get("timing_type", arcs.COMBINATIONAL) != arcs.DISABLE
              for kind in ("rise_transition", "fall_transition")]
    if not tables:
        return None
    return output_limits(result["slews"], result["loads"], tables, rule.slew_limit, rule.default_max_transition,
                         rule.kind)

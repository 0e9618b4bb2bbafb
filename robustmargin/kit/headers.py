# ==============================================================================
# headers.py
# Conventions of a Liberty header
# ==============================================================================

import dataclasses
import pathlib
import re
import statistics

from robustmargin.kit.folders import KitError
from robustmargin.kit.syntax import Attribute, _increasing, _number, _numbers, _parse, _simple_number, _single

RAMP_TOLERANCE = 1e-6

_CELL_LINE = re.compile(r"\s*cell\s*\(")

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


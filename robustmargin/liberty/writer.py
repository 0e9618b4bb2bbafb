# ==============================================================================
# writer.py
# Liberty writer, one library per corner
# ==============================================================================

import os

from robustmargin import arcs, cells, kit
from robustmargin.kit import limits
from robustmargin.methods import noise, timing

TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
NOISE_VARIABLES    = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
TIMING_TYPES       = (arcs.COMBINATIONAL, arcs.ENABLE, arcs.DISABLE)
PG_PINS = (
    ("VGND", "primary_ground", "related_bias_pin : \"VNB\""),
    ("VNB",  "pwell",          "physical_connection : \"device_layer\""),
    ("VPB",  "nwell",          "physical_connection : \"device_layer\""),
    ("VPWR", "primary_power",  "related_bias_pin : \"VPB\""),
)


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.7g}"


def listed(values):
    return ", ".join(number(value) for value in values)


def template_name(slews, loads):
    return f"del_1_{len(slews)}_{len(loads)}"


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text=""):
        self.lines.append(("    " * self.depth + text) if text else "")

    def attribute(self, name, value, quoted=False):
        self.line(f"{name} : \"{value}\";" if quoted else f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# ------------------------------------------------------------------------------
# Library header
# ------------------------------------------------------------------------------

def write_header(out, corner, header, results, run, noise_results=()):
    library = f"{cells.KIT_LIBRARY}__{corner.name}"
    out.open(f"library (\"{library}\")")
    out.line(f"technology(\"cmos\");")
    out.attribute("delay_model", "table_lookup", True)
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        out.attribute(name, header.units[name], True)
    scale, unit = header.units["capacitive_load_unit"]
    out.line(f"capacitive_load_unit({number(scale)}, \"{unit}\");")
    out.attribute("default_max_transition", number(header.default_max_transition))
    out.attribute("default_operating_conditions", corner.name, True)

    out.open(f"operating_conditions (\"{corner.name}\")")
    out.attribute("voltage", number(corner.vdd))
    out.attribute("process", number(header.operating_conditions["process"]))
    out.attribute("temperature", number(corner.temp))
    out.attribute("tree_type", header.operating_conditions["tree_type"], True)
    out.close()
    out.attribute("nom_process", number(header.nominal["process"]))
    out.attribute("nom_voltage", number(corner.vdd))
    out.attribute("nom_temperature", number(corner.temp))

    for name, value in header.thresholds.items():
        out.attribute(name, number(value))
    out.attribute("slew_derate_from_library", number(header.slew_derate))
    try:
        voltages = limits.voltage_map(header, corner)
    except limits.LimitError as error:
        raise LibertyError(str(error)) from None
    for name, volts in voltages.items():
        out.line(f"voltage_map(\"{name}\", {number(volts)});")

    # Templates and the straight-ramp driver
    sizes = sorted({(len(result["slews"]), len(result["loads"])) for result in results})
    for rows, columns in sizes:
        out.open(f"lu_table_template (\"del_1_{rows}_{columns}\")")
        out.attribute("variable_1", TEMPLATE_VARIABLES[0], True)
        out.attribute("variable_2", TEMPLATE_VARIABLES[1], True)
        out.line(f"index_1(\"{listed(range(1, rows + 1))}\");")
        out.line(f"index_2(\"{listed(range(1, columns + 1))}\");")
        out.close()
    for widths, loads in sorted({(len(pin["widths"]), len(pin["loads"])) for result in noise_results
                                 for pin in result["pins"].values()}):
        out.open(f"noise_lut_template (\"noise_{widths}_{loads}\")")
        out.attribute("variable_1", NOISE_VARIABLES[0], True)
        out.attribute("variable_2", NOISE_VARIABLES[2], True)
        out.line(f"index_1(\"{listed(range(1, widths + 1))}\");")
        out.line(f"index_2(\"{listed(range(1, loads + 1))}\");")
        out.close()
    sizes = {(len(pin["widths"]), len(table["heights"]), len(pin["loads"])) for result in noise_results
             for pin in result["pins"].values() for state in pin["states"] for table in state["propagated"].values()}
    for widths, heights, loads in sorted(sizes):
        out.open(f"propagation_lut_template (\"propagation_{widths}_{heights}_{loads}\")")
        for at, variable in enumerate(NOISE_VARIABLES, 1):
            out.attribute(f"variable_{at}", variable, True)
        for at, count in enumerate((widths, heights, loads), 1):
            out.line(f"index_{at}(\"{listed(range(1, count + 1))}\");")
        out.close()
    slews = sorted({slew for result in results for slew in result["slews"]})
    out.open("lu_table_template (\"driver_waveform_template\")")
    out.attribute("variable_1", "input_net_transition", True)
    out.attribute("variable_2", "normalized_voltage", True)
    out.line("index_1(\"1, 2\");")
    out.line("index_2(\"1, 2\");")
    out.close()
    out.open("normalized_driver_waveform (\"driver_waveform_template\")")
    out.line(f"index_1(\"{listed(slews)}\");")
    out.line("index_2(\"0, 0.5, 1\");")
    out.attribute("driver_waveform_name", header.driver_waveform_name, True)
    rows = [f"\"{listed([0, 0.5 * slew * header.ramp_per_slew, slew * header.ramp_per_slew])}\"" for slew in slews]
    out.line("values(" + ", \\\n".join(rows) + ");")
    out.close()


# ------------------------------------------------------------------------------
# Output limits
# ------------------------------------------------------------------------------

def pin_limits(result, rule):
    """(max_capacitance, max_transition) of a result's output, or None without an arc kept."""
    try:
        return limits.result_limits(result, rule)
    except limits.LimitError as error:
        raise LibertyError(f"{result['cell']} at {result['corner']}: {error}") from None


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def write_table(out, kind, slews, loads, values):
    out.open(f"{kind} (\"{template_name(slews, loads)}\")")
    out.line(f"index_1(\"{listed(slews)}\");")
    out.line(f"index_2(\"{listed(loads)}\");")
    rows = [f"\"{listed(row)}\"" for row in values]
    out.line("values(" + ", \\\n".join(rows) + ");")
    out.close()


def write_scalar(out, kind, value):
    out.open(f"{kind} (\"scalar\")")
    out.line(f"values(\"{number(value)}\");")
    out.close()


def noise_scales(header):
    """Library units of noise widths (from ns), heights (from V) and loads (from pF)."""
    return 1e-9 / header.time_unit, 1.0 / header.voltage_unit, 1e-12 / header.capacitance_unit


def write_noise(out, cell, name, pin, state, header, leave_out=()):
    """The immunity and propagated noise groups of one input pin under one side state, inside its timing group."""
    width_scale, volt_scale, load_scale = noise_scales(header)
    widths = [value * width_scale for value in pin["widths"]]
    loads = [value * load_scale for value in pin["loads"]]
    key = noise.state_key(name, state)

    # Immunity groups
    for region in noise.REGIONS:
        table = state["immunity"][region.name]
        if (cell, key, region.immunity) in leave_out:
            continue
        out.open(f"{region.immunity} (\"noise_{len(widths)}_{len(loads)}\")")
        out.line(f"index_1(\"{listed(widths)}\");")
        out.line(f"index_2(\"{listed(loads)}\");")
        rows = [f"\"{listed([value * volt_scale for value in row])}\"" for row in table["values"]]
        out.line("values(" + ", \\\n".join(rows) + ");")
        out.close()

    # Propagated groups
    for region in noise.REGIONS:
        table = state["propagated"][region.name]
        heights = [value * volt_scale for value in table["heights"]]
        for quantity, scale in (("height", volt_scale), ("width", width_scale)):
            if (cell, key, region.propagated(quantity)) in leave_out:
                continue
            out.open(f"{region.propagated(quantity)} (\"propagation_{len(widths)}_{len(heights)}_{len(loads)}\")")
            out.line(f"index_1(\"{listed(widths)}\");")
            out.line(f"index_2(\"{listed(heights)}\");")
            out.line(f"index_3(\"{listed(loads)}\");")
            rows = [f"\"{listed([value * scale for value in row])}\"" for plane in table[quantity] for row in plane]
            out.line("values(" + ", \\\n".join(rows) + ");")
            out.close()


def noise_notes(noise_results):
    """Comment lines on the noise groups: the method and every entry at the search limit."""
    if not noise_results:
        return []
    floors = sorted({result["floor"] for result in noise_results})
    notes = ["Noise groups: a symmetric triangular glitch, height from the resting rail and width at half height;",
             "the output fails where it crosses 50 % of vdd. Each timing group holds the noise tables of its own",
             "side state. Immunity is found by bisection to 1 mV. Propagated noise is the bump taken toward the",
             "other rail of the output. A peak below the floor of "
             + " and ".join(f"{1000 * floor:g} mV" for floor in floors) + " is no bump (height 0, width 0);",
             "a width is the time above half the peak or above the floor, whichever is higher."]
    for result in sorted(noise_results, key=lambda result: result["cell"]):
        notes.append(f"{result['cell']}: noise search limit {result['limit']:g} V.")
        notes += keeper_notes(result)
        for name, pin in result["pins"].items():
            notes.append(f"  {name}: noise of run {pin['run']}"
                         + (", on the fixed CI subset of its committed lists." if pin["grid"].get("subset") == "ci"
                            else "."))
            for state in pin["states"]:
                key = noise.state_key(name, state)
                for region in noise.REGIONS:
                    table = state["immunity"][region.name]
                    marked = [(width, load) for width, row in zip(pin["widths"], table["bound"])
                              for load, bound in zip(pin["loads"], row) if bound]
                    total = len(pin["widths"]) * len(pin["loads"])
                    if not marked:
                        continue
                    if len(marked) == total:
                        notes.append(f"  {key} {region.immunity}: every entry is the search limit, a measured bound "
                                     f"(the output did not fail there).")
                        continue
                    notes.append(f"  {key} {region.immunity}: {len(marked)} of {total} entries are the search "
                                 f"limit, a measured bound (the output did not fail there), at width (ns) and "
                                 f"load (pF):")
                    by_width = {}
                    for width, load in marked:
                        by_width.setdefault(width, []).append(load)
                    for width, found in by_width.items():
                        notes.append(f"    {width:g}: {listed(found)}")
    return notes


def keeper_notes(noise_result):
    """Comment lines on the noise runs of a three-state cell: the load offset, the keeper and the groups."""
    cell = cells.cell(noise_result["cell"])
    if not cell.enable:
        return []
    offsets = sorted({pin["offset"] for pin in noise_result["pins"].values()})
    notes = [f"  Every noise table is indexed by the total capacitance on {cell.output}; each run's load capacitor is "
             f"the index less the",
             f"  {' and '.join(number(offset) for offset in offsets)} pF of {cell.output} with its driver off. "
             f"A run whose input rests where {cell.output} is disabled holds",
             f"  {cell.output} at the rail opposite its data through a keeper of {noise.KEEPER_OHMS / 1e3:g} kOhm to "
             f"that rail, and its window after the glitch is",
             f"  at least the keeper's time constant at the run's load."]
    for arc in arcs.three_state_arcs(cell):
        side = arc.side_states[0].rise
        notes.append(f"  The noise of {arc.related} under {side.text} ({noise.pin_key(arc.related, side.when)}) "
                     f"stands in its {arc.kind} group.")
    return notes


def holds(arc, state):
    """Whether a timing group is the one that holds a side state's noise tables."""
    kind = arc.get("timing_type", arcs.COMBINATIONAL)
    if kind != state.get("timing_type", arcs.COMBINATIONAL):
        return False
    return kind != arcs.COMBINATIONAL or state["side_state"] == arc["side_state"]


def check_offset(cell, output, noise_result):
    """Refuse three-state noise whose loads were reduced by another capacitance than the timing's."""
    if not cell.enable or not noise_result or not output:
        return
    for name, pin in noise_result["pins"].items():
        offset = pin.get("offset")
        if offset is None or not abs(offset - output["capacitance"]) <= 1e-9 * abs(output["capacitance"]):
            raise LibertyError(f"{cell.name} {name}: the noise loads were reduced by {offset!r} pF, the timing "
                               f"loads by the {output['capacitance']:g} pF of {cell.output}")


def write_cell(out, result, header, rules, noise_result=None, leave_out=()):
    cell = cells.cell(result["cell"])
    out.line()
    out.open(f"cell (\"{cell.name}\")")
    out.attribute("area", number(kit.cell_area(cell.name)))
    out.attribute("driver_waveform_fall", header.driver_waveform_name, True)
    out.attribute("driver_waveform_rise", header.driver_waveform_name, True)
    for name, kind, extra in PG_PINS:
        out.open(f"pg_pin (\"{name}\")")
        out.attribute("pg_type", kind, True)
        out.line(extra + ";")
        out.attribute("voltage_name", name, True)
        out.close()

    # Input slew limit of the shipped cell, within the characterised slews
    if cell.output not in rules:
        raise LibertyError(f"{cell.name}: the kit has no output {cell.output} to read the max_capacitance rule from")
    slew_limit = rules[cell.output].slew_limit
    if not result["slews"][0] <= slew_limit <= result["slews"][-1]:
        raise LibertyError(f"{cell.name} at {result['corner']}: input max_transition {slew_limit:g} lies outside "
                           f"the slew axis {result['slews'][0]:g} to {result['slews'][-1]:g}")

    for pin in cell.inputs:
        capacitance = result["capacitance"].get(pin)
        if capacitance is None:
            raise LibertyError(f"{cell.name}: no capacitance measured on {pin}")
        out.open(f"pin (\"{pin}\")")
        out.attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2))
        out.attribute("direction", "input", True)
        out.attribute("fall_capacitance", number(capacitance["fall"]))
        out.attribute("max_transition", number(slew_limit))
        out.attribute("related_ground_pin", "VGND", True)
        out.attribute("related_power_pin", "VPWR", True)
        out.attribute("rise_capacitance", number(capacitance["rise"]))
        out.close()

    # A three-state output carries the capacitance it shows with the driver
    # off, which the deck's load was reduced by
    output = result.get("output")
    if bool(cell.enable) != bool(output):
        raise LibertyError(f"{cell.name} at {result['corner']}: "
                           + (f"the three-state output {cell.output} has no measured capacitance" if cell.enable
                              else f"{cell.output} always drives, yet the result holds an output capacitance"))
    out.open(f"pin (\"{cell.output}\")")
    if output:
        if output["pin"] != cell.output or output["three_state"] != cell.three_state:
            raise LibertyError(f"{cell.name}: the output capacitance was measured on {output['pin']} "
                               f"with three_state {output['three_state']!r}")
        out.attribute("capacitance", number(output["capacitance"]))
    out.attribute("direction", "output", True)
    out.attribute("function", f"({cell.function})", True)
    limits = pin_limits(result, rules[cell.output])
    if limits is not None:
        out.attribute("max_capacitance", number(limits[0]))
        out.attribute("max_transition", number(limits[1]))
    out.attribute("related_ground_pin", "VGND", True)
    out.attribute("related_power_pin", "VPWR", True)
    if output:
        out.attribute("three_state", cell.three_state, True)
    noise_pins = dict(noise_result["pins"]) if noise_result else {}
    placed = set()
    for arc in result["arcs"]:
        if not arc["kept"]:
            continue
        out.open("timing ()")
        out.attribute("related_pin", arc["related"], True)
        if arc["when"]:
            out.attribute("when", arc["when"], True)
        out.attribute("timing_sense", arc["sense"], True)
        timing_type = arc.get("timing_type", arcs.COMBINATIONAL)
        if timing_type not in TIMING_TYPES or (timing_type != arcs.COMBINATIONAL and not cell.enable):
            raise LibertyError(f"{cell.name} {arc['related']}: timing type {timing_type!r} is not one of this cell")
        out.attribute("timing_type", timing_type, True)

        # A disable arc's transitions are 0, since the driver leaves the
        # output with no edge of its own
        for kind in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
            if timing_type == arcs.DISABLE and kind.endswith("_transition"):
                if kind in arc["tables"]:
                    raise LibertyError(f"{cell.name} {arc['related']}: a disable arc holds a {kind} table")
                write_scalar(out, kind, 0)
                continue
            write_table(out, kind, result["slews"], result["loads"], arc["tables"][kind])

        # Noise of the group's own side state
        pin = noise_pins.get(arc["related"])
        state = next((state for state in pin["states"] if holds(arc, state)), None) if pin else None
        if state is not None:
            if state["when"] != arc["when"]:
                raise LibertyError(f"{cell.name} {arc['related']}: noise of side state {arc['side_state']} has "
                                   f"when {state['when']!r}, its timing group {arc['when']!r}")
            write_noise(out, cell.name, arc["related"], pin, state, header, leave_out)
            placed.add((arc["related"], state["side_state"]))
        out.close()
    unplaced = [f"{name} {state['side_state']}" for name, pin in noise_pins.items() for state in pin["states"]
                if (name, state["side_state"]) not in placed]
    if unplaced:
        raise LibertyError(f"{cell.name}: noise of {', '.join(unplaced)} has no timing group to go in")
    out.close()
    out.close()


def arc_key(result, arc):
    """CELL/CORNER/ARC of a group, the arc named by its sense, or by its type for a three-state arc."""
    kind = arc.get("timing_type", arcs.COMBINATIONAL)
    key = f"{result['cell']}/{result['corner']}/{arc['related']}-{arc['output']}~"
    key += arc["sense"] if kind == arcs.COMBINATIONAL else kind
    return key + (f"[{arc['when']}]" if arc["when"] else "")


def left_out(result):
    return [arc_key(result, arc) for arc in result["arcs"] if not arc["kept"]]


def left_out_rows(result):
    """Pending-list rows of the arcs left out, with their measured error."""
    rows = []
    for arc in result["arcs"]:
        if arc["kept"]:
            continue
        if arc.get("failure"):
            rows.append(f"arc:{arc_key(result, arc)}  Left out. {arc['failure']}")
            continue
        if "with" in arc:
            rows.append(f"arc:{arc_key(result, arc)}  Left out with the group of {arc['with']}, a group of the same "
                        f"pin and sense that is left out, so that STA cannot take a faster group in its place.")
            continue
        table, miss = max(arc["unseen"].items(), key=lambda item: abs(item[1]["error"]) / item[1]["allowed"])
        rows.append(f"arc:{arc_key(result, arc)}  Left out. The {table} table misses a fresh run by "
                    f"{1000 * miss['error']:+.1f} ps ({100 * miss['error'] / abs(miss['simulated']):+.1f} %) against "
                    f"{1000 * miss['allowed']:.1f} ps allowed at slew {miss['slew']:g} ns and load {miss['load']:g} pF.")
    return rows


def three_state_notes(results):
    """Comment lines on the three-state outputs: the load index and the enable and disable runs."""
    notes = []
    for result in sorted(results, key=lambda result: result["cell"]):
        output = result.get("output")
        if not output:
            continue
        notes += [f"{result['cell']}: every table is indexed by the total capacitance on {output['pin']}; each run's "
                  f"load capacitor is the index less the",
                  f"  {number(output['capacitance'])} pF that {output['pin']} shows with its driver off, charge over swing "
                  f"at {output['slew']:g} ns. An enable run starts with",
                  f"  {output['pin']} held at the rail opposite its enabled level by a switch that opens before "
                  f"the edge. A disable delay runs from",
                  f"  the input's threshold to where the driver's current into an ideal mid-supply source on "
                  f"{output['pin']} has fallen to",
                  f"  {100 * timing.CURRENT_SHARE:g} % of its enabled value; negative delays are kept, and its "
                  f"transitions are written as 0."]
    return notes


GENERATED = "/*\n * Generated by robustmargin/liberty/writer.py"


def require_written(path):
    """Refuse a Liberty file that this writer did not write, such as the kit's own of the same name."""
    try:
        with open(path) as stream:
            start = stream.read(len(GENERATED))
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    if start != GENERATED:
        raise LibertyError(f"{path} was not written by robustmargin/liberty/writer.py")


def write(path, corner, header, results, run, noise_results=(), leave_out=None):
    """One Liberty file of the given cells' results at one corner, with their noise tables.

    leave_out maps (cell, pin, group) of a noise table to the reason it is
    left out, which the file's comment gives.
    """
    leave_out = leave_out or {}
    if not results:
        raise LibertyError(f"no cell results for {corner.name}")
    by_cell = {result["cell"]: result for result in noise_results}
    timed = {result["cell"] for result in results}

    # Noise of a side state whose timing group is left out has no group to go in
    orphans = []
    for result in results:
        if result["cell"] not in by_cell:
            continue
        check_offset(cells.cell(result["cell"]), result.get("output"), by_cell[result["cell"]])
        pins = {}
        for name, pin in by_cell[result["cell"]]["pins"].items():
            states = []
            for state in pin["states"]:
                groups = [arc for arc in result["arcs"] if arc["related"] == name and holds(arc, state)]
                if not groups:
                    raise LibertyError(f"{result['cell']}: noise of {name} under {state['side_state']}, which has "
                                       f"no arc")
                if groups[0]["kept"]:
                    states.append(state)
                else:
                    orphans.append(f"Left out: the noise of {result['cell']} pin "
                                   f"{noise.state_key(name, state)}, whose timing group is left out.")
            if states:
                pins[name] = pin | {"states": states}
        by_cell[result["cell"]] = by_cell[result["cell"]] | {"pins": pins}
    if set(by_cell) - timed:
        raise LibertyError(f"noise of {', '.join(sorted(set(by_cell) - timed))} at {corner.name} has no timing")
    if any(result["corner"] != corner.name for result in noise_results):
        raise LibertyError(f"noise results of another corner given for {corner.name}")
    written_noise = [result for result in by_cell.values() if result["pins"]]
    out = Writer()
    notes = [f"Generated by robustmargin/liberty/writer.py in run {run}, from the tables of the runs named below.",
             f"Corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"header conventions of {header.library}."]
    if corner.extrapolated:
        notes.append(f"Corner {corner.name} is a model extrapolation.")
    checks = {"full": "at every grid cell", "ci": "at the fixed CI subset of grid cells", "none": "not run"}
    for result in sorted(results, key=lambda result: result["cell"]):
        notes.append(f"{result['cell']}: {result['grid']} index lists, unseen-point check "
                     f"{checks[result['unseen_check']]}, run {result['run']}.")
    notes += three_state_notes(results)
    missing = [name for result in results for name in left_out(result)]
    notes += [f"Left out: {name}" for name in missing]
    notes += [f"{result['cell']}: no arc kept, so its output carries no max_capacitance or max_transition."
              for result in results if not any(arc["kept"] for arc in result["arcs"])]

    # Output rules of the corner whose header is written
    shipped = kit.nearest_shipped(corner)
    if header.library != f"{cells.KIT_LIBRARY}__{shipped.name}":
        raise LibertyError(f"header of {header.library} is not that of {shipped.name}, "
                           f"the nearest shipped corner to {corner.name}")
    rules = {result["cell"]: limits.output_rules(result["cell"], shipped.name) for result in results}
    for result in results:
        for rule in rules[result["cell"]].values():
            if rule.default_max_transition != header.default_max_transition:
                raise LibertyError(f"{result['cell']}: default_max_transition of the rule is "
                                   f"{rule.default_max_transition:g}, of the header {header.default_max_transition:g}")
    notes += noise_notes(written_noise)
    notes += orphans
    notes += [f"Left out: {group} of {cell} pin {pin}. {reason}" for (cell, pin, group), reason in sorted(leave_out.items())]
    out.line("/*")
    for note in notes:
        out.line(f" * {note}")
    out.line(" */")
    write_header(out, corner, header, results, run, written_noise)
    for result in sorted(results, key=lambda result: result["cell"]):
        write_cell(out, result, header, rules[result["cell"]], by_cell.get(result["cell"]), leave_out)
    out.close()

    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + ".partial")
    staging.write_text(out.text())
    os.replace(staging, path)
    return path

# ==============================================================================
# test_kit.py
# Tests of the reader of shipped cell views
# ==============================================================================

import dataclasses

import pytest

from robustmargin import cells, kit
from robustmargin.kit import syntax

LIBRARY = cells.KIT_LIBRARY
SHIPPED = (
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65",
    "ff_n40C_1v76", "ff_n40C_1v95", "ss_100C_1v40", "ss_100C_1v60",
    "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
    "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80",
)


# ------------------------------------------------------------------------------
# Copies of the kit's text
# ------------------------------------------------------------------------------

def kit_lines(corner="ss_100C_1v60"):
    """Header lines of a shipped file, up to and with its first cell line."""
    lines = []
    with open(kit.header(corner).path, encoding="utf-8") as stream:
        for line in stream:
            lines.append(line)
            if line.lstrip().startswith("cell ("):
                return lines
    raise AssertionError("kit file has no cell group")


def kit_cell(cell, corner="ss_100C_1v60"):
    """Text of one cell group of a shipped file."""
    text = kit.header(corner).path.read_text(encoding="utf-8")
    start = text.index(f'    cell ("{LIBRARY}__{cell}")')
    return text[start:text.index("\n    cell (", start + 1) + 1]


def line_of(lines, text, after=0):
    """Index of the first line holding text."""
    return next(index for index, line in enumerate(lines) if text in line and index >= after)


def write_kit(root, lines, corner="ss_100C_1v60", name=None, cells=""):
    """A library folder holding one Liberty file."""
    folder = root / LIBRARY / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name or f"{LIBRARY}__{corner}.lib")
    path.write_text("".join(lines[:-1]) + (cells or lines[-1] + "    }\n") + "}\n", encoding="utf-8")
    return path


def scaled_row(slew, ramp, scale):
    return '"' + ", ".join(f"{ramp * slew * voltage * scale:.10f}" for voltage in (0.0, 0.5, 1.0)) + '"'


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_shipped_corners():
    found = kit.shipped_corners()
    assert tuple(corner.name for corner in found) == SHIPPED
    assert all(corner.shipped and not corner.extrapolated for corner in found)
    noise = {corner.name for corner in found if corner.note}
    assert noise == {"ff_n40C_1v95", "ss_n40C_1v60"}
    assert found[2] == kit.Corner("ff_n40C_1v56", "ff", 1.56, -40.0, True, "")


def test_new_corners():
    found = kit.corners()
    assert tuple(corner.name for corner in found[:16]) == SHIPPED
    hot, hotter = found[16:]
    assert (hot.name, hot.process, hot.vdd, hot.temp, hot.shipped) == ("ss_125C_1v60", "ss", 1.6, 125.0, False)
    assert (hotter.name, hotter.temp, hotter.note) == ("ss_150C_1v60", 150.0, "model extrapolation")
    assert hotter.extrapolated and not hot.extrapolated
    assert kit.corner("ss_150C_1v60") == hotter
    with pytest.raises(kit.KitError, match="ss_175C_1v60"):
        kit.corner("ss_175C_1v60")


def test_nearest_shipped():
    assert kit.nearest_shipped(kit.corner("ss_125C_1v60")).name == "ss_100C_1v60"
    assert kit.nearest_shipped("ss_150C_1v60").name == "ss_100C_1v60"
    assert kit.nearest_shipped("tt_025C_1v80") == kit.corner("tt_025C_1v80")

    # Nearer below, then nearer above
    cold = kit.Corner("ss_000C_1v60", "ss", 1.6, 0.0, False, "")
    warm = kit.Corner("ss_060C_1v60", "ss", 1.6, 60.0, False, "")
    assert kit.nearest_shipped(cold).name == "ss_n40C_1v60"
    assert kit.nearest_shipped(warm).name == "ss_100C_1v60"

    # Equal distance and no candidate
    with pytest.raises(kit.KitError, match="equally near"):
        kit.nearest_shipped(kit.Corner("ss_030C_1v60", "ss", 1.6, 30.0, False, ""))
    with pytest.raises(kit.KitError, match="1.50 V"):
        kit.nearest_shipped(kit.Corner("ss_125C_1v50", "ss", 1.5, 125.0, False, ""))


def test_cross_check_limit(tmp_path):
    lines = kit_lines()
    index = line_of(lines, "temperature :", line_of(lines, "operating_conditions ("))
    lines[index] = "        temperature : 100.00000090;\n"
    write_kit(tmp_path, lines)
    assert kit.shipped_corners(root=tmp_path)[0].temp == 100.0

    lines[index] = "        temperature : 100.00000110;\n"
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match=f"{path.name}.*temperature of operating_conditions"):
        kit.shipped_corners(root=tmp_path)


@pytest.mark.parametrize("old, new, reason", [
    ("nom_voltage : 1.6000000000;", "nom_voltage : 1.8000000000;", "nom_voltage"),
    ("nom_temperature : 100.00000000;", "nom_temperature : 25.000000000;", "nom_temperature"),
    ("voltage : 1.6000000000;", "voltage : 1.4000000000;", "voltage of operating_conditions"),
    ('default_operating_conditions : "ss_100C_1v60";', 'default_operating_conditions : "ss_100C";',
     "operating_conditions ss_100C must be defined once"),
    ('library ("sky130_fd_sc_hd__ss_100C_1v60")', 'library ("sky130_fd_sc_hd__ss_125C_1v60")',
     "library group is named"),
])
def test_cross_check_mismatch(tmp_path, old, new, reason):
    lines = kit_lines()
    index = line_of(lines, old)
    lines[index] = lines[index].replace(old, new)
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match=f"{path.name}.*{reason}"):
        kit.shipped_corners(root=tmp_path)


@pytest.mark.parametrize("name", [f"{LIBRARY}__ss_100C_1v6.lib", f"{LIBRARY}__xx_100C_1v60.lib",
                                  f"{LIBRARY}__ss_100C_1v60_noise.lib"])
def test_file_name_not_a_corner(tmp_path, name):
    write_kit(tmp_path, kit_lines(), name=name)
    with pytest.raises(kit.KitError, match=name):
        kit.shipped_corners(root=tmp_path)


def test_ccsnoise_folded_in(tmp_path):
    lines = kit_lines("ss_n40C_1v60")
    write_kit(tmp_path, lines, "ss_n40C_1v60")
    write_kit(tmp_path, lines, name=f"{LIBRARY}__ss_n40C_1v60_ccsnoise.lib")
    found = kit.shipped_corners(root=tmp_path)
    assert [(corner.name, corner.note) for corner in found] == [("ss_n40C_1v60", "ccsnoise view also shipped")]
    assert kit.header("ss_n40C_1v60", root=tmp_path).path.name == f"{LIBRARY}__ss_n40C_1v60.lib"
    with pytest.raises(kit.KitError, match="not a shipped corner"):
        kit.header("ss_125C_1v60", root=tmp_path)


# ------------------------------------------------------------------------------
# Missing kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: kit.shipped_corners("nokit"),
    lambda: kit.corners("nokit"),
    lambda: kit.header("ss_100C_1v60", "nokit"),
    lambda: kit.index_values("inv_1", "ss_100C_1v60", "nokit"),
    lambda: kit.cell_area("inv_1", "nokit"),
    lambda: kit.output_rules("inv_1", "ss_100C_1v60", "nokit"),
])
def test_nokit(call):
    with pytest.raises(kit.KitError, match="nokit: library folder does not exist"):
        call()


def test_pdk_root_missing(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.shipped_corners()


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def test_header():
    found = kit.header("ss_100C_1v60")
    assert found.library == f"{LIBRARY}__ss_100C_1v60"
    assert found.delay_model == "table_lookup"
    for edge in ("rise", "fall"):
        assert found.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert found.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert found.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert found.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert found.slew_derate == 1.0
    assert found.ramp_per_slew == pytest.approx(1 / 0.6, rel=1e-6)
    assert found.driver_waveform_name == "ramp"
    assert found.voltage_map["VPWR"] == 1.6 and found.voltage_map["VGND"] == 0.0
    assert (found.time_unit, found.capacitance_unit) == (1e-9, 1e-12)
    assert (found.voltage_unit, found.current_unit, found.resistance_unit, found.leakage_power_unit) == \
        (1.0, 1e-3, 1e3, 1e-9)
    assert found.units["time_unit"] == "1ns" and found.units["capacitive_load_unit"] == (1.0, "pf")
    assert found.operating_conditions == {"name": "ss_100C_1v60", "voltage": 1.6, "process": 1.0,
                                          "temperature": 100.0, "tree_type": "balanced_tree"}
    assert found.nominal == {"process": 1.0, "voltage": 1.6, "temperature": 100.0}
    assert found.default_max_transition == 1.5
    assert found.templates["del_1_7_7"] == {"kind": "lu_table_template",
                                            "variables": ("input_net_transition", "total_output_net_capacitance")}
    assert found.templates["power_inputs_1"]["kind"] == "power_lut_template"
    assert found.attributes["default_wire_load_mode"] == "top"
    assert "time_unit" not in found.attributes


@pytest.mark.parametrize("old, new", [
    ('delay_model : "table_lookup";', 'delay_model "table_lookup";'),
    ('bus_naming_style : "%s[%d]";', 'bus_naming_style : "%s[%d];'),
    ('voltage_map("VSS", 0.0000000000);', 'voltage_map("VSS" 0.0000000000);'),
    ('time_unit : "1ns";', 'time_unit : "1nx";'),
    ("nom_voltage : 1.6000000000;", "nom_voltage : 1.6O00000000;"),
    ("slope : 8.3631;", "slope : 8.3631"),
    ("revision : 1.0000000000;", "revision : 1.0000000000; ?"),
])
def test_garbled_line(tmp_path, old, new):
    lines = kit_lines()
    index = line_of(lines, old)
    lines[index] = lines[index].replace(old, new)
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match=f"{path.name}: line {index + 1}:"):
        kit.read_header(path)


def test_unbalanced_brace(tmp_path):
    lines = kit_lines()
    opening = line_of(lines, "operating_conditions (")
    del lines[line_of(lines, "}", opening)]
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match=f"line {opening + 1}: group operating_conditions is not closed"):
        kit.read_header(path)

    lines = kit_lines()
    lines.insert(line_of(lines, "revision :") + 1, "}\n")
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match="library group closes before the first cell"):
        kit.read_header(path)


def test_header_without_cell(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text("".join(kit_lines()[:-1]), encoding="utf-8")
    with pytest.raises(kit.KitError, match="short.lib: .*header ends before the first cell group"):
        kit.read_header(path)


def test_missing_attribute(tmp_path):
    lines = kit_lines()
    del lines[line_of(lines, "slew_derate_from_library")]
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match="has no slew_derate_from_library"):
        kit.read_header(path)


@pytest.mark.parametrize("scale, fails", [(1 + 0.5e-6, False), (1 + 1.2e-6, True), (1 - 1.2e-6, True)])
def test_driver_waveform_limit(tmp_path, scale, fails):
    lines = kit_lines()
    index = line_of(lines, '8.333333300")')
    lines[index] = f"            {scaled_row(5.0, 1 / 0.6, scale)});\n"
    path = write_kit(tmp_path, lines)
    if not fails:
        assert kit.read_header(path).ramp_per_slew == pytest.approx(1 / 0.6, rel=1e-7)
        return
    with pytest.raises(kit.KitError, match=f"line {index + 1}: driver waveform row of slew 5 "):
        kit.read_header(path)


def test_driver_waveform_bent(tmp_path):
    lines = kit_lines()
    index = line_of(lines, "0.5249671000, 1.0499342000")
    lines[index] = lines[index].replace("0.5249671000", "0.4000000000")
    path = write_kit(tmp_path, lines)
    with pytest.raises(kit.KitError, match=f"line {index + 1}: .*not a straight ramp"):
        kit.read_header(path)


# ------------------------------------------------------------------------------
# Index values
# ------------------------------------------------------------------------------

def test_index_values():
    slews, loads = kit.index_values("inv_1", "ss_100C_1v60")
    assert len(slews) == 7 and (slews[0], slews[-1]) == (0.01, 5.0)
    assert len(loads) == 7 and loads[0] == 0.0005
    slews, loads = kit.index_values(f"{LIBRARY}__buf_8", "ss_100C_1v60")
    assert len(slews) == 7 and (slews[0], slews[-1]) == (0.01, 5.0)
    assert len(loads) == 7 and (loads[0], loads[-1]) == (0.0005, 5.0)
    with pytest.raises(kit.KitError, match="cell sky130_fd_sc_hd__inv_0 is not in the file"):
        kit.index_values("inv_0", "ss_100C_1v60")
    with pytest.raises(kit.KitError, match="not a shipped corner"):
        kit.index_values("inv_1", "ss_125C_1v60")


def test_index_values_disagree(tmp_path):
    cell = kit_cell("inv_1")
    start = cell.index("rise_transition (")
    old = "index_2(\"0.0005000000, "
    cell = cell[:start] + cell[start:].replace(old, "index_2(\"0.0006000000, ", 1)
    write_kit(tmp_path, kit_lines(), cells=cell)
    with pytest.raises(kit.KitError, match="rise_transition of sky130_fd_sc_hd__inv_1 has index values unlike"):
        kit.index_values("inv_1", "ss_100C_1v60", root=tmp_path)


def test_index_values_missing_index(tmp_path):
    cell = kit_cell("inv_1")
    start = cell.index("cell_rise (")
    end = cell.index("\n", cell.index("index_2(", start))
    cell = cell[:cell.index("index_2(", start)] + cell[end + 1:]
    write_kit(tmp_path, kit_lines(), cells=cell)
    with pytest.raises(kit.KitError, match="cell_rise .*has no index_2"):
        kit.index_values("inv_1", "ss_100C_1v60", root=tmp_path)


def test_index_values_skip_disable(tmp_path):
    cell = kit_cell("ebufn_2")
    start = cell.rindex("cell_rise (", 0, cell.index('timing_type : "three_state_disable"'))
    cell = cell[:start] + cell[start:].replace("index_1(\"0.0100000000, ", "index_1(\"0.0200000000, ", 1)
    write_kit(tmp_path, kit_lines(), cells=cell)
    assert kit.index_values("ebufn_2", "ss_100C_1v60", root=tmp_path) == \
        kit.index_values("ebufn_2", "ss_100C_1v60")


# ------------------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------------------

def test_cell_area(tmp_path):
    assert kit.cell_area("inv_1") == pytest.approx(1.38 * 2.72, abs=1e-9)
    with pytest.raises(kit.KitError, match="macro sky130_fd_sc_hd__inv_0 is not in the file"):
        kit.cell_area("inv_0")

    # Macro without a size
    folder = tmp_path / LIBRARY / "lef"
    folder.mkdir(parents=True)
    (folder / f"{LIBRARY}.lef").write_text(f"MACRO {LIBRARY}__inv_1\n  CLASS CORE ;\nEND {LIBRARY}__inv_1\n")
    with pytest.raises(kit.KitError, match="line 1: macro sky130_fd_sc_hd__inv_1 must hold one SIZE"):
        kit.cell_area("inv_1", root=tmp_path)


# ------------------------------------------------------------------------------
# Output limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("cell, pin, kind, slew_limit", [
    ("inv_1",   "Y", kit.TRANSITION_LIMIT, 1.5),
    ("nand2_1", "Y", kit.TRANSITION_LIMIT, 1.5),
    ("o21ai_2", "Y", kit.TRANSITION_LIMIT, 1.5),
    ("buf_8",   "X", kit.LAST_LOAD,        5.0),
])
def test_output_rules_of_the_built_cells(corner, cell, pin, kind, slew_limit):
    rules = kit.output_rules(cell, corner)
    assert list(rules) == [pin]
    assert rules[pin] == kit.OutputRule(f"{LIBRARY}__{cell}", pin, kind, slew_limit, 1.5)


@pytest.mark.parametrize("corner, cell, pin, kind", [
    ("tt_025C_1v80", "a2111oi_1", "Y", kit.TRANSITION_LIMIT),
    ("tt_025C_1v80", "mux2i_2",   "Y", kit.TRANSITION_LIMIT),
    ("tt_025C_1v80", "xnor2_1",   "Y", kit.TRANSITION_LIMIT),
    ("tt_025C_1v80", "ebufn_2",   "Z", kit.LAST_LOAD),
    ("ss_100C_1v60", "a2111oi_1", "Y", kit.TRANSITION_LIMIT),
    ("ss_100C_1v60", "mux2i_2",   "Y", kit.TRANSITION_LIMIT),
    ("ss_100C_1v60", "xnor2_1",   "Y", kit.TRANSITION_LIMIT),
    ("ss_100C_1v60", "ebufn_2",   "Z", kit.TRANSITION_LIMIT),
])
def test_output_rules_of_the_later_cells(corner, cell, pin, kind):
    assert kit.output_rules(cell, corner)[pin].kind == kind


def kit_limits(output, kind=kit.TRANSITION_LIMIT):
    return kit.output_limits(output.slews, output.loads, output.tables, output.slew_limit,
                             output.default_max_transition, kind)


def test_rule_on_the_kits_own_tables():
    # Measured: the rule gives 0.118874 pF for inv_1 at ss_100C_1v60, 3.04 %
    # above the kit's 0.115366 pF, and the kit's own figure at tt_025C_1v80
    output = kit.shipped_outputs("inv_1", "ss_100C_1v60")["Y"]
    assert (output.max_capacitance, output.slew_limit, output.own_capacitance) == (0.115366, 1.5, 0.0)
    load, transition = kit_limits(output)
    assert load == pytest.approx(0.115366, rel=0.031) and load == pytest.approx(0.118874, abs=1e-6)
    assert transition == pytest.approx(1.5)

    output = kit.shipped_outputs("inv_1", "tt_025C_1v80")["Y"]
    assert kit_limits(output) == pytest.approx((0.181284, 1.49835), rel=1e-6)
    assert output.loads[-1] == 0.181284


@pytest.mark.parametrize("error, kind", [(0.0345, kit.TRANSITION_LIMIT), (-0.0345, kit.TRANSITION_LIMIT),
                                         (0.0355, None), (-0.0355, None)])
def test_transition_limit_tolerance(error, kind):
    output = kit.shipped_outputs("inv_1", "ss_100C_1v60")["Y"]
    crossing, _ = kit_limits(output)
    moved = dataclasses.replace(output, max_capacitance=crossing / (1 + error))
    if kind:
        assert kit.rule_kind(moved) == kind
        return
    with pytest.raises(kit.KitError, match="output Y of sky130_fd_sc_hd__inv_1: max_capacitance .* follow no known rule"):
        kit.rule_kind(moved)


@pytest.mark.parametrize("load, transition, kind", [
    (-0.9e-6, 1 / (1 - 0.0345), kit.LAST_LOAD),
    (-1.1e-6, 1,                 None),
    (0,       1 / (1 - 0.0355), None),
    (0,       1 / (1 + 0.0355), None),
])
def test_last_load_tolerance(load, transition, kind):
    output = kit.shipped_outputs("buf_8", "ss_100C_1v60")["X"]
    last, worst = kit_limits(output, kit.LAST_LOAD)
    moved = dataclasses.replace(output, max_capacitance=last + load, max_transition=worst * transition)
    if kind:
        assert kit.rule_kind(moved) == kind
        return
    with pytest.raises(kit.KitError, match="follow no known rule"):
        kit.rule_kind(moved)


@pytest.mark.parametrize("scale, kind", [(1 - 1e-6, kit.LAST_LOAD), (1 + 1e-6, kit.TRANSITION_LIMIT)])
def test_last_load_needs_the_worst_past_the_limit(scale, kind):
    # At tt_025C_1v80 the kit's inv_1 ends its load axis at 1.49835 ns
    output = kit.shipped_outputs("inv_1", "tt_025C_1v80")["Y"]
    assert kit.rule_kind(dataclasses.replace(output, default_max_transition=1.49835 * scale)) == kind


def test_last_load_within_the_kits_rounding():
    # nor3b_1 at tt_025C_1v80 ends its load axis at 0.0494485 pF
    output = kit.shipped_outputs("nor3b_1", "tt_025C_1v80")["Y"]
    assert (output.max_capacitance, output.loads[-1]) == (0.049448, 0.0494485)
    assert kit.rule_kind(dataclasses.replace(output, default_max_transition=1.0)) == kit.LAST_LOAD


def test_own_capacitance_of_a_three_state_output():
    # The kit's load axes of ebufn_2 hold the 2.754 fF of Z, and its
    # max_capacitance does not
    output = kit.shipped_outputs("ebufn_2", "tt_025C_1v80")["Z"]
    assert output.own_capacitance == 0.002754
    assert output.max_capacitance + output.own_capacitance == pytest.approx(output.loads[-1], abs=1e-9)
    assert kit.rule_kind(output) == kit.LAST_LOAD
    assert kit.rule_kind(dataclasses.replace(output, own_capacitance=0.0)) == kit.TRANSITION_LIMIT


@pytest.mark.parametrize("cell", ["a221oi_1", "a22oi_1", "o221ai_2"])
def test_cell_following_no_rule_raises(cell):
    with pytest.raises(kit.KitError, match=f"output Y of {LIBRARY}__{cell}: .*follow no known rule"):
        kit.output_rules(cell, "ss_100C_1v60")


def test_output_rules_need_a_shipped_corner():
    with pytest.raises(kit.KitError, match="ss_125C_1v60 is not a shipped corner"):
        kit.output_rules("inv_1", "ss_125C_1v60")


@pytest.mark.parametrize("cell, old, new, reason", [
    ("inv_1",   "max_transition : 1.5000000000;",  "",                                "pin A of .*inv_1 has no max_transition"),
    ("nand2_1", "max_transition : 1.5000000000;",  "max_transition : 1.4000000000;",  "input pins of .*nand2_1 carry unlike max_transition"),
    ("inv_1",   "max_capacitance : 0.1153660000;", "",                                "pin Y of .*inv_1 has no max_capacitance"),
    ("inv_1",   "max_capacitance : 0.1153660000;", "max_capacitance : 0.11536b0000;", "max_capacitance of .*inv_1 is not a number"),
    ("inv_1",   "max_transition : 1.5000540000;",  "max_transition : ;",              "max_transition has no value"),
    ("inv_1",   "0.4738548000, ",                  "nan, ",                           "rise_transition value is not a number"),
    ("inv_1",   "0.4738548000, ",                  "",                                "rise_transition row has 6 values for 7 loads"),
])
def test_garbled_output_limit_raises(tmp_path, cell, old, new, reason):
    # The last one, which in nand2_1 is the B pin's
    text = kit_cell(cell)
    start = text.rindex(old)
    write_kit(tmp_path, kit_lines(), cells=text[:start] + new + text[start + len(old):])
    with pytest.raises(kit.KitError, match=reason):
        kit.output_rules(cell, "ss_100C_1v60", root=tmp_path)


# ------------------------------------------------------------------------------
# Shipped headers read once a process
# ------------------------------------------------------------------------------

def test_shipped_headers_are_parsed_once_while_they_stay_the_same(tmp_path, monkeypatch):
    lines = kit_lines()
    path = write_kit(tmp_path, lines)
    parsed = []
    original = syntax._parse

    def counting(text, where, *arguments, **keywords):
        parsed.append(where)
        return original(text, where, *arguments, **keywords)

    monkeypatch.setattr(syntax, "_parse", counting)
    for _ in range(3):
        assert kit.shipped_corners(root=tmp_path)[0].name == "ss_100C_1v60"
        assert kit.header("ss_100C_1v60", root=tmp_path).path == path
    assert parsed == [path]

    # A changed head is parsed again
    index = line_of(lines, "temperature :", line_of(lines, "operating_conditions ("))
    lines[index] = "        temperature : 100.00000090;\n"
    write_kit(tmp_path, lines)
    kit.shipped_corners(root=tmp_path)
    assert parsed == [path, path]

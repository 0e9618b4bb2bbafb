# ==============================================================================
# test_liberty_noise.py
# Tests of the noise groups in the Liberty writer
# ==============================================================================

import re

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.liberty import reader, writer
from robustmargin.methods import noise
from robustmargin.liberty.writer import LibertyError

from test_liberty import XNOR2, conditional_result, result

WIDTHS = [0.02, 0.2, 1.0]
LOADS  = [0.0005, 0.01]


# ------------------------------------------------------------------------------
# Noise results
# ------------------------------------------------------------------------------

def immunity(offset, bound=False):
    """Immunity in V, every entry different, the last one at the limit."""
    values = [[0.6 + offset + 0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(WIDTHS))]
    bounds = [[False] * len(LOADS) for _ in WIDTHS]
    if bound:
        values[-1][-1], bounds[-1][-1] = 1.6, True
    return {"values": values, "bound": bounds}


def propagated(offset):
    heights = [0.16, 0.4, 0.55]
    height = [[[offset + 0.1 * i + 0.01 * j + 0.001 * k for k in range(len(LOADS))] for j in range(len(heights))]
              for i in range(len(WIDTHS))]
    width = [[[0.05 + offset + 0.2 * i + 0.02 * j + 0.002 * k for k in range(len(LOADS))] for j in range(len(heights))]
             for i in range(len(WIDTHS))]
    return {"heights": heights, "height": height, "width": width, "unresolved": [[0, 0, 1]]}


def state(cell, side, offset):
    """The tables of one side state, every region and state offset from the others."""
    return {"side_state": side.text, "when": noise.when_of(cell, "A", side),
            "immunity": {region.name: immunity(offset + 0.05 * at, bound=at == 0)
                         for at, region in enumerate(noise.REGIONS)},
            "propagated": {region.name: propagated(offset + 0.03 * at) for at, region in enumerate(noise.REGIONS)},
            "gap": {region.name: 0.5 for region in noise.REGIONS}}


def noise_result(corner="ss_125C_1v60", cell="sky130_fd_sc_hd__nand2_1"):
    """Noise of pin A, whose second side state, where it has one, lies 0.1 V above the first."""
    chosen = cells.cell(cell)
    states = [state(chosen, side, 0.1 * at) for at, side in enumerate(noise.side_states(chosen, "A"))]
    pin = {"widths": WIDTHS, "loads": LOADS, "states": states, "run": "test run",
           "grid": {"widths": len(WIDTHS), "loads": len(LOADS), "subset": "committed"}}
    return {"cell": cell, "corner": corner, "vdd": 1.6, "limit": 1.6, "resolution": 0.001, "floor": noise.FLOOR,
            "pins": {"A": pin}}


def written(tmp_path, noises, leave_out=None):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    return writer.write(tmp_path / "out.lib", corner, header, [result()], "test run", noises, leave_out)


# ------------------------------------------------------------------------------
# Groups and templates
# ------------------------------------------------------------------------------

def test_every_group_reads_back_with_its_values(tmp_path):
    path = written(tmp_path, [noise_result()])
    corner, tables = reader.read(path)
    assert corner.name == "ss_125C_1v60"
    assert sorted(table.group for table in tables) == sorted([*reader.IMMUNITY_GROUPS, *reader.PROPAGATED_GROUPS])
    found = {table.group: table for table in tables}
    source, = noise_result()["pins"]["A"]["states"]
    for region in noise.REGIONS:
        table = found[region.immunity]
        assert (table.cell, table.pin, table.when, table.key) == ("sky130_fd_sc_hd__nand2_1", "A", "", "A")
        assert table.axes == (tuple(WIDTHS), tuple(LOADS))
        assert np.allclose(table.values, source["immunity"][region.name]["values"], rtol=1e-6)
        for quantity in ("height", "width"):
            table = found[region.propagated(quantity)]
            assert table.axes[1] == tuple(source["propagated"][region.name]["heights"])
            assert np.allclose(table.values, source["propagated"][region.name][quantity], rtol=1e-6)


def test_templates_name_the_noise_variables(tmp_path):
    text = written(tmp_path, [noise_result()]).read_text()
    assert "noise_lut_template (\"noise_3_2\")" in text
    assert "propagation_lut_template (\"propagation_3_3_2\")" in text
    assert "variable_1 : \"input_noise_width\";" in text and "variable_2 : \"input_noise_height\";" in text
    assert "variable_3 : \"total_output_net_capacitance\";" in text


def test_groups_sit_in_the_pins_timing_group(tmp_path):
    text = written(tmp_path, [noise_result()]).read_text()
    timing_a = text.index("related_pin : \"A\";")
    timing_b = text.index("related_pin : \"B\";")
    assert timing_a < text.index("noise_immunity_low (") < timing_b
    assert text.count("noise_immunity_low (") == 1


def test_entries_at_the_limit_are_listed_in_the_comment(tmp_path):
    text = written(tmp_path, [noise_result()]).read_text()
    comment = text[:text.index("*/")]
    assert "A noise_immunity_low: 1 of 6 entries are the search limit" in comment
    assert "    1: 0.01" in comment
    assert "noise_immunity_high" not in comment


# ------------------------------------------------------------------------------
# Left out and refused
# ------------------------------------------------------------------------------

def test_a_table_left_out_is_absent_and_named(tmp_path):
    key = ("sky130_fd_sc_hd__nand2_1", "A", "propagated_noise_width_high")
    text = written(tmp_path, [noise_result()], {key: "misses by 3 ps"}).read_text()
    assert "propagated_noise_width_high (" not in text
    assert "propagated_noise_height_high (" in text
    assert "Left out: propagated_noise_width_high of sky130_fd_sc_hd__nand2_1 pin A. misses by 3 ps" in text


def test_noise_of_a_cell_without_timing_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="has no timing"):
        written(tmp_path, [noise_result(cell="sky130_fd_sc_hd__inv_1")])


def test_noise_of_another_corner_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="another corner"):
        written(tmp_path, [noise_result(corner="ss_150C_1v60")])


def test_noise_of_a_pin_without_an_arc_is_refused(tmp_path):
    orphan = noise_result()
    orphan["pins"]["C"] = orphan["pins"]["A"]
    with pytest.raises(LibertyError, match="noise of C under B=1, which has no arc"):
        written(tmp_path, [orphan])


def test_noise_of_a_pin_whose_arc_is_left_out_is_left_out_with_a_note(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    timed = result()
    timed["arcs"][0]["kept"] = False
    text = writer.write(tmp_path / "out.lib", corner, header, [timed], "test run", [noise_result()]).read_text()
    assert "noise_immunity_low (" not in text
    assert "Left out: the noise of sky130_fd_sc_hd__nand2_1 pin A, whose timing group is left out." in text

    # Neither its limit entries nor its templates remain
    assert "entries are the search limit" not in text
    assert "noise_lut_template" not in text and "propagation_lut_template" not in text


def test_heights_follow_the_voltage_unit(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    assert header.voltage_unit == 1.0
    width_scale, volt_scale, load_scale = writer.noise_scales(header)
    assert (width_scale, volt_scale, load_scale) == pytest.approx((1.0, 1.0, 1.0))


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def conditional(tmp_path, order=1, left=(), leave_out=None):
    """xnor2_1 with the noise of pin A's two side states, the states and groups in the given order.

    The timing groups of A under the conditions in left are left out.
    """
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    timed = conditional_result(order)
    for arc in timed["arcs"]:
        arc["kept"] = not (arc["related"] == "A" and arc["when"] in left)
    found = noise_result(cell=XNOR2)
    found["pins"]["A"]["states"] = found["pins"]["A"]["states"][::order]
    path = writer.write(tmp_path / "out.lib", corner, header, [timed], "test run", [found], leave_out)
    return path, {state["when"]: state for state in found["pins"]["A"]["states"]}


@pytest.mark.parametrize("order", [1, -1], ids=["states in order", "states reversed"])
def test_each_side_state_writes_its_own_tables_in_its_own_group(tmp_path, order):
    # The state B=1 lies 0.1 V above B=0 in every table, so a table written
    # in the other state's group would be seen in either order
    path, states = conditional(tmp_path, order)
    assert set(states) == {"B", "!B"} and states["B"]["side_state"] == "B=1"
    lower, upper = (states[when]["immunity"]["low"]["values"][0][0] for when in ("!B", "B"))
    assert upper == pytest.approx(lower + 0.1)
    _, tables = reader.read(path)
    assert len(tables) == 2 * 12
    assert {table.key for table in tables} == {"A[B]", "A[!B]"}
    for table in tables:
        source = states[table.when]
        assert table.side.text == source["side_state"]
        if table.quantity == "immunity":
            assert np.allclose(table.values, source["immunity"][table.region.name]["values"], rtol=1e-6)
        else:
            assert table.axes[1] == tuple(source["propagated"][table.region.name]["heights"])
            assert np.allclose(table.values, source["propagated"][table.region.name][table.quantity], rtol=1e-6)
    assert not np.allclose(tables[0].values, next(other.values for other in tables
                                                   if other.group == tables[0].group and other is not tables[0]))


def test_noise_of_a_side_state_whose_group_is_left_out_is_left_out_with_a_note(tmp_path):
    path, _ = conditional(tmp_path, left=("!B",))
    text = path.read_text()
    _, tables = reader.read(path)
    assert {table.key for table in tables} == {"A[B]"} and len(tables) == 12
    assert f"Left out: the noise of {XNOR2} pin A[!B], whose timing group is left out." in text
    assert f"Left out: {XNOR2}/ss_125C_1v60/A-Y~negative_unate[!B]" in text
    comment = text[:text.index("*/")]
    assert "A[B] noise_immunity_low: 1 of 6 entries" in comment and "A[!B] noise_immunity_low" not in comment


def test_a_table_left_out_of_one_side_state_stays_in_the_other(tmp_path):
    key = (XNOR2, "A[!B]", "propagated_noise_width_high")
    path, _ = conditional(tmp_path, leave_out={key: "misses by 3 ps"})
    _, tables = reader.read(path)
    found = {(table.key, table.group) for table in tables}
    assert ("A[!B]", "propagated_noise_width_high") not in found
    assert ("A[B]", "propagated_noise_width_high") in found and ("A[!B]", "propagated_noise_height_high") in found
    assert len(found) == 2 * 12 - 1
    assert f"Left out: propagated_noise_width_high of {XNOR2} pin A[!B]. misses by 3 ps" in path.read_text()


def test_entries_at_the_limit_are_listed_for_each_side_state(tmp_path):
    path, _ = conditional(tmp_path)
    comment = path.read_text()[:path.read_text().index("*/")]
    assert "A[B] noise_immunity_low: 1 of 6 entries are the search limit" in comment
    assert "A[!B] noise_immunity_low: 1 of 6 entries are the search limit" in comment


@pytest.mark.parametrize("cell, wrong, own", [(XNOR2, "!B", "B"), ("sky130_fd_sc_hd__nand2_1", "B", "")],
                         ids=["other-state's-when", "when-on-a-pin-of-one-state"])
def test_noise_whose_when_differs_from_its_group_is_refused(tmp_path, cell, wrong, own):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    found = noise_result(cell=cell)
    assert found["pins"]["A"]["states"][-1]["when"] == own
    found["pins"]["A"]["states"][-1]["when"] = wrong
    timed = conditional_result() if cell == XNOR2 else result()
    with pytest.raises(LibertyError, match=f"has when '{re.escape(wrong)}', its timing group '{own}'"):
        writer.write(tmp_path / "out.lib", corner, header, [timed], "test run", [found])


def test_comment_names_the_floor_and_no_least_over_side_states(tmp_path):
    text = written(tmp_path, [noise_result()]).read_text()
    comment = " ".join(line.removeprefix(" * ") for line in text[:text.index("*/")].splitlines())
    assert f"A peak below the floor of {1000 * noise.FLOOR:g} mV is no bump (height 0, width 0)" in comment
    assert "Each timing group holds the noise tables of its own side state." in comment
    assert "least over the side states" not in comment and "largest bump over" not in comment

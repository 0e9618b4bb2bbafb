# ==============================================================================
# test_liberty_noise.py
# Tests of the noise groups in the Liberty writer
# ==============================================================================

import numpy as np
import pytest

from robustmargin import kit, liberty, noise, playback
from robustmargin.liberty import LibertyError

from test_liberty import result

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
    return {"values": values, "side_state": [[0] * len(LOADS) for _ in WIDTHS], "bound": bounds}


def propagated(offset):
    heights = [0.16, 0.4, 0.55]
    height = [[[offset + 0.1 * i + 0.01 * j + 0.001 * k for k in range(len(LOADS))] for j in range(len(heights))]
              for i in range(len(WIDTHS))]
    width = [[[0.05 + offset + 0.2 * i + 0.02 * j + 0.002 * k for k in range(len(LOADS))] for j in range(len(heights))]
             for i in range(len(WIDTHS))]
    return {"heights": heights, "height": height, "width": width,
            "side_state": [[[0] * len(LOADS) for _ in heights] for _ in WIDTHS], "unresolved": [[0, 0, 1]]}


def noise_result(corner="ss_125C_1v60", cell="sky130_fd_sc_hd__nand2_1"):
    pin = {"widths": WIDTHS, "loads": LOADS, "side_states": {},
           "immunity": {region.name: immunity(0.05 * at, bound=at == 0) for at, region in enumerate(noise.REGIONS)},
           "propagated": {region.name: propagated(0.03 * at) for at, region in enumerate(noise.REGIONS)},
           "gap": {region.name: 0.5 for region in noise.REGIONS}, "run": "test run"}
    return {"cell": cell, "corner": corner, "vdd": 1.6, "limit": 1.6, "resolution": 0.001,
            "pins": {"A": pin}}


def written(tmp_path, noises, leave_out=None):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    return liberty.write(tmp_path / "out.lib", corner, header, [result()], "test run", noises, leave_out)


# ------------------------------------------------------------------------------
# Groups and templates
# ------------------------------------------------------------------------------

def test_every_group_reads_back_with_its_values(tmp_path):
    path = written(tmp_path, [noise_result()])
    corner, tables = playback.read(path)
    assert corner.name == "ss_125C_1v60"
    assert sorted(table.group for table in tables) == sorted([*playback.IMMUNITY_GROUPS, *playback.PROPAGATED_GROUPS])
    found = {table.group: table for table in tables}
    source = noise_result()["pins"]["A"]
    for region in noise.REGIONS:
        table = found[region.immunity]
        assert table.cell == "sky130_fd_sc_hd__nand2_1" and table.pin == "A"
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
        written(tmp_path, [noise_result(cell="sky130_fd_sc_hd__o21ai_2")])


def test_noise_of_another_corner_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="another corner"):
        written(tmp_path, [noise_result(corner="ss_150C_1v60")])


def test_noise_of_a_pin_without_an_arc_is_refused(tmp_path):
    orphan = noise_result()
    orphan["pins"]["C"] = orphan["pins"]["A"]
    with pytest.raises(LibertyError, match="C, which has no arc"):
        written(tmp_path, [orphan])


def test_noise_of_a_pin_whose_arc_is_left_out_is_left_out_with_a_note(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    timed = result()
    timed["arcs"][0]["kept"] = False
    text = liberty.write(tmp_path / "out.lib", corner, header, [timed], "test run", [noise_result()]).read_text()
    assert "noise_immunity_low (" not in text
    assert "Left out: the noise of sky130_fd_sc_hd__nand2_1 pin A, whose timing arcs are left out." in text

    # Neither its limit entries nor its templates remain
    assert "entries are the search limit" not in text
    assert "noise_lut_template" not in text and "propagation_lut_template" not in text


def test_heights_follow_the_voltage_unit(tmp_path):
    corner = kit.corner("ss_125C_1v60")
    header = kit.header(kit.nearest_shipped(corner).name)
    assert header.voltage_unit == 1.0
    width_scale, volt_scale, load_scale = liberty.noise_scales(header)
    assert (width_scale, volt_scale, load_scale) == pytest.approx((1.0, 1.0, 1.0))

# ==============================================================================
# test_mapping.py
# Tests of the Yosys mapping check
# ==============================================================================

import pathlib
import re

import pytest

from robustmargin import cells
from robustmargin.checks import mapping
from robustmargin.checks.mapping import MappingError, map_design

CASES    = pathlib.Path(__file__).resolve().parent / "cases" / "mapping"
TWO_CELL = CASES / "two_cells.lib"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND     = "sky130_fd_sc_hd__nand2_1"
SUPPORT  = {INVERTER, NAND}


# ------------------------------------------------------------------------------
# Liberty variants
# ------------------------------------------------------------------------------

def cell_group(text, name):
    """Text of one cell group, from its line to its closing brace."""
    start = text.index(f'    cell ("{name}")')
    end   = text.index("\n    }\n", start) + len("\n    }\n")
    return text[start:end]


def variant(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_buffer(tmp_path):
    """The two-cell Liberty with a buffer added, a third cell class."""
    text   = TWO_CELL.read_text()
    buffer = (cell_group(text, INVERTER)
              .replace(INVERTER, "sky130_fd_sc_hd__buf_8")
              .replace('"(!A)"', '"A"')
              .replace("negative_unate", "positive_unate"))
    end = text.rindex("}")
    return variant(tmp_path, "with_buffer.lib", text[:end] + "\n" + buffer + text[end:])


def scl_folder(log):
    """TMPDIR that abc read its merged Liberty from, as logged."""
    found = re.findall(r"read_scl (\S+)/yosys-liberty-scl-cache-\d+/", log.read_text())
    assert found, f"{log}: no read_scl line"
    return pathlib.Path(found[0])


# ------------------------------------------------------------------------------
# Mapping onto the support cells
# ------------------------------------------------------------------------------

def test_two_cell_liberty_is_refused_by_abc(tmp_path):
    # abc's read_lib refuses a library of fewer than three cell classes
    with pytest.raises(MappingError, match="cell classes"):
        map_design(TWO_CELL, folder=tmp_path)


def test_support_cells_with_a_buffer_map_the_design(tmp_path):
    liberty = with_buffer(tmp_path)
    result  = map_design(liberty, folder=tmp_path / "run")
    assert set(result.cells) == SUPPORT
    assert 20 <= sum(result.cells.values()) <= 60
    assert result.liberty == liberty.resolve()
    assert result.design == mapping.DESIGN
    assert result.log.is_file()


def test_default_folder_is_named_after_the_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "BUILD", tmp_path)
    result = map_design(with_buffer(tmp_path))
    assert result.log.parent == tmp_path / "mapping" / "with_buffer"


def test_two_runs_use_two_fresh_tmpdirs(tmp_path):
    liberty = with_buffer(tmp_path)
    first   = scl_folder(map_design(liberty, folder=tmp_path / "first").log)
    second  = scl_folder(map_design(liberty, folder=tmp_path / "second").log)
    assert first != second
    for folder in (first, second):
        assert folder.parent == mapping.TEMP_ROOT
        assert folder.name.startswith(mapping.TEMP_PREFIX)
        assert len(str(folder)) < 30
        assert not folder.exists()


# ------------------------------------------------------------------------------
# Failures of the run
# ------------------------------------------------------------------------------

def test_missing_liberty_raises(tmp_path):
    with pytest.raises(MappingError, match="nokit.lib"):
        map_design(tmp_path / "nokit.lib", folder=tmp_path)


def test_missing_design_raises(tmp_path):
    with pytest.raises(MappingError, match="absent.v"):
        map_design(with_buffer(tmp_path), design=tmp_path / "absent.v", folder=tmp_path / "run")


def test_folder_with_a_blank_raises(tmp_path):
    with pytest.raises(MappingError, match="cannot go into a Yosys script"):
        map_design(with_buffer(tmp_path), folder=tmp_path / "two words")


def test_garbled_liberty_line_raises(tmp_path):
    text    = with_buffer(tmp_path).read_text()
    garbled = text.replace("            capacitance : 0.0024;\n",
                           "            capacitance : 0.0024;\n            %% garbled &&\n", 1)
    assert garbled != text
    liberty = variant(tmp_path, "garbled.lib", garbled)
    with pytest.raises(MappingError, match="garbled.lib") as caught:
        map_design(liberty, folder=tmp_path / "run")
    assert str(tmp_path / "run" / mapping.LOG_NAME) in str(caught.value)


def test_inverter_only_liberty_raises(tmp_path):
    text    = TWO_CELL.read_text()
    liberty = variant(tmp_path, "inverter.lib", text.replace(cell_group(text, NAND), ""))
    assert NAND not in liberty.read_text()
    with pytest.raises(MappingError, match="inverter.lib"):
        map_design(liberty, folder=tmp_path / "run")


def test_liberty_without_a_nand_raises(tmp_path):
    # Inverter, buffer and XNOR make three cell classes but no complete set
    text = with_buffer(tmp_path).read_text()
    xnor = (cell_group(text, NAND)
            .replace(NAND, "sky130_fd_sc_hd__xnor2_1")
            .replace('"(!(A&B))"', '"(!(A^B))"')
            .replace("negative_unate", "non_unate"))
    liberty = variant(tmp_path, "affine.lib", text.replace(cell_group(text, NAND), xnor))
    with pytest.raises(MappingError, match="affine.lib"):
        map_design(liberty, folder=tmp_path / "run")


def test_warning_with_a_clean_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "HARMLESS_WARNINGS", ())
    with pytest.raises(MappingError, match="status 0.*network is combinational"):
        map_design(with_buffer(tmp_path), folder=tmp_path / "run")


def test_yosys_missing_from_path_raises(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(TWO_CELL, folder=tmp_path / "run")


def test_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT", 0.001)
    with pytest.raises(MappingError, match="timed out"):
        map_design(with_buffer(tmp_path), folder=tmp_path / "run")


def test_stale_netlist_is_not_read(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / mapping.NETLIST_NAME).write_text((CASES / "netlist_mapped.v").read_text())
    text = TWO_CELL.read_text()
    liberty = variant(tmp_path, "inverter.lib", text.replace(cell_group(text, NAND), ""))
    with pytest.raises(MappingError):
        map_design(liberty, folder=run)
    assert not (run / mapping.NETLIST_NAME).exists()


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def test_mapped_netlist_counts_cells():
    counts = mapping.netlist_cells(CASES / "netlist_mapped.v", SUPPORT)
    assert counts == {NAND: 2, INVERTER: 1}


@pytest.mark.parametrize("name, message", [
    ("netlist_generic.v",    r"generic Yosys cell \$_AND_"),
    ("netlist_foreign.v",    "sky130_fd_sc_hd__nor2_1 is not in the Liberty"),
    ("netlist_empty.v",      "no cell instance"),
    ("netlist_expression.v", "logic left in an assign"),
    ("netlist_garbled.v",    "statement not understood"),
])
def test_bad_netlist_raises(name, message):
    with pytest.raises(MappingError, match=message):
        mapping.netlist_cells(CASES / name, SUPPORT)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(MappingError, match="netlist.v"):
        mapping.netlist_cells(tmp_path / "netlist.v", SUPPORT)


def test_netlist_of_two_modules_raises(tmp_path):
    text    = (CASES / "netlist_mapped.v").read_text()
    netlist = variant(tmp_path, "two.v", text + text.replace("module comparator", "module other"))
    with pytest.raises(MappingError, match="2 modules"):
        mapping.netlist_cells(netlist, SUPPORT)


# ------------------------------------------------------------------------------
# Liberty cell names and log lines
# ------------------------------------------------------------------------------

def test_liberty_cells_are_read():
    assert mapping.liberty_cells(TWO_CELL) == SUPPORT


def test_liberty_without_cells_raises(tmp_path):
    text    = TWO_CELL.read_text()
    bare    = text.replace(cell_group(text, INVERTER), "").replace(cell_group(text, NAND), "")
    liberty = variant(tmp_path, "bare.lib", bare)
    with pytest.raises(MappingError, match="no cell group"):
        mapping.liberty_cells(liberty)


def test_missing_liberty_cells_raises(tmp_path):
    with pytest.raises(MappingError, match="nokit.lib"):
        mapping.liberty_cells(tmp_path / "nokit.lib")


def test_clean_log_has_no_problem():
    assert mapping.log_problems(CASES / "yosys_clean.txt") == []


@pytest.mark.parametrize("name, line", [
    ("yosys_warning.txt",     "Warning: ABC: Merged scl conversion failed, using liberty format"),
    ("yosys_abc_warning.txt", "ABC: Warning: Templates are not defined."),
    ("yosys_error.txt",       "ERROR: ABC script did not complete successfully"),
])
def test_log_problem_lines_are_found(name, line):
    assert line in mapping.log_problems(CASES / name)


def test_missing_log_raises(tmp_path):
    with pytest.raises(MappingError, match="mapping.log"):
        mapping.log_problems(tmp_path / "mapping.log")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_cells_and_returns_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    liberty = with_buffer(tmp_path)
    assert mapping.main([str(liberty)]) == 0
    output = capsys.readouterr().out
    assert output.startswith(f"{liberty}: ")
    assert INVERTER in output and NAND in output


def test_main_returns_one_when_any_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    liberty = with_buffer(tmp_path)
    missing = tmp_path / "nokit.lib"
    assert mapping.main([str(missing), str(liberty)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"{missing}: FAILED")
    assert lines[1].startswith(f"{liberty}: ") and "FAILED" not in lines[1]


def test_main_without_liberty_returns_two(capsys):
    assert mapping.main([]) == 2
    assert "usage" in capsys.readouterr().err

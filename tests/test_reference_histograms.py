# ==============================================================================
# test_reference_histograms.py
# Tests of the error against the kit's tables and its histograms
# ==============================================================================

import json
import pathlib
import shutil

import pytest

from robustmargin import cells, kit
from robustmargin.studies import library, reference

CASES    = pathlib.Path(__file__).resolve().parent / "cases" / "studies"
FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures" / "signoff"
GOOD     = CASES / "reference.good.csv"
INV      = "sky130_fd_sc_hd__inv_1"


def summary_of(entries, name):
    return next(entry for entry in reference.summarise("ss_100C_1v60", entries) if entry.arc_class == name)


def tables_result(cell=INV, corner="ss_100C_1v60", slews=(0.01, 0.1), loads=(0.001, 0.01), kept=True):
    arc = {"related": "A", "output": "Y", "sense": "negative_unate", "when": "", "side_state": "", "kept": kept}
    return {"cell": cell, "corner": corner, "run": "run r1", "slews": list(slews), "loads": list(loads), "arcs": [arc]}


def write_rows(path, rows):
    path.write_text(GOOD.read_text().splitlines()[0] + "\n" + "".join(row + "\n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_good_rows_read_with_their_classes():
    entries = reference.read(GOOD)
    assert len(entries) == 16
    assert entries[0] == reference.Entry(INV, "A-Y", "combinational", "cell_rise", (0, 0), 90.0, 100.0)
    assert [entry.arc_class.name for entry in entries[::4]] == ["delay_rise", "delay_fall", "transition_rise",
                                                                "transition_fall"]


def test_columns_of_a_real_signoff_run_are_read():
    # The header and first rows of a reference file that signoff wrote in a
    # run of the small example, kept as it was written
    entries = reference.read(FIXTURES / "reference.ss_100C_1v60.csv")
    assert entries and all(entry.cell in cells.CELLS for entry in entries)


@pytest.mark.parametrize("row, message", [
    (f"{INV},A-Y,combinational,cell_rise,0 0,90,not-a-number", "is not a number"),
    (f"{INV},A-Y,combinational,cell_rise,0 0,nan,100", "is not finite"),
    (f"{INV},A-Y,combinational,cell_rise,0 0,90", "6 fields, not 7"),
    (f"{INV},A-Y,combinational,cell_rise,0 0,90,100,7", "8 fields, not 7"),
    (f"{INV},A-Y,combinational,cell_rice,0 0,90,100", "no arc class"),
    (f"{INV},A-Y,setup_rising,cell_rise,0 0,90,100", "no arc class"),
    (f"{INV},A-Y,combinational,cell_rise,0,90,100", "is not two grid positions"),
    (f"{INV},A-Y,combinational,cell_rise,0 -1,90,100", "is not two grid positions"),
    ("sky130_fd_sc_hd__nokit_1,A-Y,combinational,cell_rise,0 0,90,100", "is not a cell of the plan"),
    (f"{INV},,combinational,cell_rise,0 0,90,100", "the arc is empty"),
])
def test_a_garbled_row_fails_with_its_line(tmp_path, row, message):
    path = write_rows(tmp_path / "reference.ss_100C_1v60.csv", [f"{INV},A-Y,combinational,cell_rise,0 1,90,100", row])
    with pytest.raises(reference.ReferenceError, match=message) as caught:
        reference.read(path)
    assert "line 3" in str(caught.value)


def test_a_wrong_header_an_empty_file_and_a_missing_file_fail(tmp_path):
    path = tmp_path / "reference.ss_100C_1v60.csv"
    path.write_text("cell,arc,timing_type,table,index,kit_ps,own_ps\n")
    with pytest.raises(reference.ReferenceError, match="line 1: the columns"):
        reference.read(path)
    path.write_text("")
    with pytest.raises(reference.ReferenceError, match="the columns are None"):
        reference.read(path)
    write_rows(path, [])
    with pytest.raises(reference.ReferenceError, match="holds no rows"):
        reference.read(path)
    with pytest.raises(reference.ReferenceError, match="is missing"):
        reference.read(tmp_path / "reference.tt_025C_1v80.csv")


def test_a_missing_row_and_a_repeated_row_fail_the_completeness():
    entries = reference.read(GOOD)
    result = tables_result()
    assert reference.completeness("ss_100C_1v60", entries, [result]) == []

    # The last entry of the cell_rise table dropped
    missing = [entry for entry in entries if not (entry.table == "cell_rise" and entry.index == (1, 1))]
    found = reference.completeness("ss_100C_1v60", missing, [result])
    assert found == [f"ss_100C_1v60: {INV} A-Y cell_rise has 3 rows for a 2 x 2 grid (1 missing, 0 repeated or "
                     f"off the grid)"]

    # A position given twice, with another one missing
    repeated = [entry if not (entry.table == "cell_fall" and entry.index == (1, 1)) else
                reference.Entry(INV, "A-Y", "combinational", "cell_fall", (0, 0), 1.0, 1.0) for entry in entries]
    assert len(reference.completeness("ss_100C_1v60", repeated, [result])) == 1

    # A grid one load larger than the rows
    wider = tables_result(loads=(0.001, 0.01, 0.1))
    assert len(reference.completeness("ss_100C_1v60", entries, [wider])) == 4


def test_rows_of_a_table_the_library_does_not_hold_fail():
    entries = reference.read(GOOD)
    assert reference.completeness("ss_100C_1v60", entries, [tables_result(kept=False)]) == [
        f"ss_100C_1v60: rows of {INV} A-Y {table} name no kept table of the library"
        for table in sorted(reference.TABLES)]


def test_arc_names_carry_the_condition_as_signoff_writes_them():
    assert reference.arc_name({"related": "B1", "output": "Y", "when": "A1&!A2"}) == "B1-Y@A1&!A2"
    assert reference.arc_name({"related": "A", "output": "Y", "when": ""}) == "A-Y"


def test_a_three_state_cell_must_give_enable_rows():
    entries = reference.read(GOOD)
    assert reference.missing_classes("ss_100C_1v60", entries) == []
    ebufn = [reference.Entry("sky130_fd_sc_hd__ebufn_2", "A-Z", "combinational", "cell_rise", (0, 0), 1.0, 1.0)]
    assert reference.missing_classes("ss_100C_1v60", ebufn) == [
        "ss_100C_1v60: no row of combinational fall delay, which sky130_fd_sc_hd__ebufn_2 must give",
        "ss_100C_1v60: no row of combinational rise transition, which sky130_fd_sc_hd__ebufn_2 must give",
        "ss_100C_1v60: no row of combinational fall transition, which sky130_fd_sc_hd__ebufn_2 must give",
        "ss_100C_1v60: no row of three-state enable, which sky130_fd_sc_hd__ebufn_2 must give"]
    assert reference.class_of("three_state_enable", "cell_fall").name == "enable"
    assert reference.class_of("three_state_disable", "cell_rise").name == "disable"


# ------------------------------------------------------------------------------
# Figures, checked by hand
# ------------------------------------------------------------------------------

def test_median_and_ninetieth_percentile_by_hand():
    entries = reference.read(GOOD)

    # cell_rise: -10, +20, +30 and -40 %
    rise = summary_of(entries, "delay_rise")
    assert rise.count == 4 and rise.near_zero == 0
    assert rise.median == pytest.approx(25.0)
    assert rise.ninetieth == pytest.approx(37.0)
    assert rise.signed == pytest.approx(5.0)
    assert rise.below == pytest.approx(0.5)

    # cell_fall: +5, +10 and -10 %, and a kit entry of 0.5 ps counted apart
    fall = summary_of(entries, "delay_fall")
    assert (fall.count, fall.near_zero) == (3, 1)
    assert fall.median == pytest.approx(10.0)
    assert fall.signed == pytest.approx(5.0)
    assert fall.below == pytest.approx(1 / 3)

    # Sign: a written table above the kit is a positive error
    assert summary_of(entries, "transition_rise").signed == pytest.approx(10.0)
    assert summary_of(entries, "transition_fall").signed == pytest.approx(-20.0)
    assert summary_of(entries, "transition_fall").below == 1.0


def test_figures_do_not_depend_on_the_order_of_the_rows():
    entries = reference.read(GOOD)
    assert reference.summarise("c", entries) == reference.summarise("c", entries[::-1])
    for values in ([3.0, 7.0, 1.0, 9.0], [9.0, 1.0, 7.0, 3.0]):
        assert reference.percentile(values, 0.5) == pytest.approx(5.0)
        assert reference.percentile(values, 0.9) == pytest.approx(7.0 + 0.7 * 2.0)


def test_a_kit_entry_just_past_the_near_zero_limit():
    inside = reference.Entry(INV, "A-Y", "combinational", "cell_rise", (0, 0), 1.5, 0.999)
    outside = reference.Entry(INV, "A-Y", "combinational", "cell_rise", (0, 0), 1.5, 1.0)
    negative = reference.Entry(INV, "A-Y", "combinational", "cell_rise", (0, 0), -1.5, -1.0)
    assert inside.near_zero and not outside.near_zero
    assert outside.percent == pytest.approx(50.0)
    assert negative.percent == pytest.approx(-50.0)
    with pytest.raises(reference.ReferenceError, match="gives no percentage"):
        inside.percent


def test_a_class_of_kit_entries_all_near_zero_fails():
    entries = [reference.Entry(INV, "A-Y", "combinational", "cell_rise", (0, 0), 0.2, 0.1)]
    with pytest.raises(reference.ReferenceError, match="every kit entry"):
        reference.summarise("c", entries)


def test_percentile_of_nothing_or_of_a_nan_fails():
    with pytest.raises(reference.ReferenceError):
        reference.percentile([], 0.5)
    with pytest.raises(reference.ReferenceError):
        reference.percentile([1.0, float("nan")], 0.5)


# ------------------------------------------------------------------------------
# Configuration, signoff's report and the drawn files
# ------------------------------------------------------------------------------

def test_configuration_adds_the_included_corners_and_finds_those_left_out(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\n')
    path = tmp_path / "signoff" / "example.toml"
    path.write_text('include = "signoff/locked.toml"\n'
                    '[[corner]]\nname = "tt_025C_1v80"\nlib = ["build/x/lib/a.lib"]\n'
                    '[[corner]]\nname = "ss_n40C_1v60"\n'
                    f'[library]\ncells = ["{INV}"]\n')
    setting = reference.configuration(path, tmp_path)
    assert (setting.name, setting.judged, setting.dropped, setting.cells) == (
        "example", ("tt_025C_1v80",), ("ss_n40C_1v60",), (INV,))
    assert setting.tables("tt_025C_1v80", INV) == tmp_path / "build/x/tables/tt_025C_1v80" / f"{INV}.json"

    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nlib = ["build/x/lib/*.lib"]\n'
                    f'[library]\ncells = ["{INV}"]\n')
    with pytest.raises(reference.ReferenceError, match="must name one Liberty file"):
        reference.configuration(path, tmp_path)
    path.write_text('include = "signoff/nokit.toml"\n')
    with pytest.raises(reference.ReferenceError, match="is missing"):
        reference.configuration(path, tmp_path)


def test_signoff_verdicts_are_read_with_their_figures(tmp_path):
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    judged = reference.verdicts(reference.signoff_report(tmp_path))
    assert judged["ss_100C_1v60"].passed and judged["ss_100C_1v60"].median == 12.0
    assert not judged["ss_n40C_1v60"].passed and judged["ss_n40C_1v60"].median == 25.1

    report = json.loads((CASES / "report.json").read_text())
    del report["checks"]["reference"]["figures"]["kit_median_error_ss_n40C_1v60_plain_pct"]
    with pytest.raises(reference.ReferenceError, match="has no median figure"):
        reference.verdicts(report)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(reference.ReferenceError, match="holds no reference check"):
        reference.signoff_report(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(reference.ReferenceError):
        reference.signoff_report(tmp_path)
    with pytest.raises(reference.ReferenceError, match="run signoff"):
        reference.signoff_report(tmp_path / "nokit")


def test_histograms_and_summary_are_written(tmp_path):
    entries = reference.read(GOOD)
    written = reference.draw({"ss_100C_1v60": entries, "ss_n40C_1v60": entries}, tmp_path)
    assert [path.name for path in written] == [f"histogram_{name}.png" for name in
                                               ("delay_rise", "delay_fall", "transition_rise", "transition_fall")]
    assert all(path.stat().st_size > 1000 for path in written)


def test_library_toml_names_every_corner_and_cell():
    setting = reference.configuration(cells.ROOT / "signoff" / "library.toml")
    assert sorted(setting.judged) == sorted(corner.name for corner in kit.corners())
    assert setting.dropped == ()
    assert sorted(setting.cells) == sorted(cells.CELLS)
    for corner in setting.judged:
        assert setting.libs[corner] == f"build/library/lib/sky130_fd_sc_hd__{corner}.lib"


def test_library_toml_corner_conditions_are_the_kit_s():
    import tomllib
    text = tomllib.loads((cells.ROOT / "signoff" / "library.toml").read_text())
    locked = tomllib.loads((cells.ROOT / "signoff" / "robustmargin.limits.toml").read_text())
    given = {entry["name"]: entry for entry in [*locked["corner"], *text["corner"]] if "process" in entry}
    for corner in kit.corners():
        entry = given[corner.name]
        assert (entry["process"], entry["vdd"], entry["temp"]) == (corner.process, corner.vdd, corner.temp)


def test_library_report_lists_a_missed_corner_and_refuses_an_unlisted_one(tmp_path):
    entries = {"ss_100C_1v60": reference.Verdict("ss_100C_1v60", True, 12.0, ""),
               "ss_n40C_1v60": reference.Verdict("ss_n40C_1v60", False, 25.1, "")}
    text = library.missed_sentence(entries, {"ff_n40C_1v56": "left out, its median error was 31 %"})
    assert "ss_n40C_1v60 at 25.10 %" in text and "ss_100C_1v60" not in text
    assert "ff_n40C_1v56: left out, its median error was 31 %" in text

    setting = reference.Configuration("example", tmp_path / "example.toml", ("tt_025C_1v80",), ("ff_n40C_1v56",),
                                      (INV,), {"tt_025C_1v80": "build/x/lib/a.lib"})
    pending = tmp_path / "pending"
    pending.write_text("example:liberty:ff_n40C_1v56/present  Left out, its median error was 31 %.\n")
    assert library.dropped_reasons(setting, pending) == {"ff_n40C_1v56": "Left out, its median error was 31 %."}
    pending.write_text("other:liberty:ff_n40C_1v56/present  Left out.\n")
    with pytest.raises(library.LibraryReportError, match="no row example:liberty:CORNER/present"):
        library.dropped_reasons(setting, pending)


def test_library_report_template_has_a_value_for_every_field(tmp_path):
    template = tmp_path / "library.md"
    template.write_text("<!--\nbanner\n-->\n# Report\n\n$verdict and $nokit\n")
    assert library.template_text(template) == "# Report\n\n$verdict and $nokit\n"
    with pytest.raises(library.LibraryReportError, match="is missing"):
        library.template_text(tmp_path / "nokit.md")
    assert library.fill("$verdict and $$", {"verdict": "PASS"}) == "PASS and $"
    with pytest.raises(library.LibraryReportError, match="no value"):
        library.fill(library.template_text(template), {"verdict": "PASS"})


def test_extent_counts_in_words():
    assert library.extent(2, 1) == "2 cells at 1 corner"
    assert library.extent(1, 18) == "1 cell at 18 corners"


def test_committed_template_fields_are_the_ones_the_generator_fills():
    import re
    fields = set(re.findall(r"\$(\w+)", library.template_text()))
    assert fields == {"configuration", "signoff_time", "folder", "runs", "command", "extent",
                      "verdict", "checks", "missed", "corners", "near_zero", "classes", "histograms"}


def test_library_report_from_a_signoff_folder_by_hand(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "example.toml"
    path.write_text('[[corner]]\nname = "ss_100C_1v60"\nlib = ["build/x/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"]\n'
                    '[[corner]]\nname = "ff_n40C_1v56"\n'
                    f'[library]\ncells = ["{INV}"]\n')
    folder = tmp_path / "build" / "signoff" / "example"
    (folder / "models").mkdir(parents=True)
    shutil.copy(CASES / "report.json", folder / "report.json")
    shutil.copy(GOOD, folder / "models" / "reference.ss_100C_1v60.csv")
    tables = tmp_path / "build" / "x" / "tables" / "ss_100C_1v60"
    tables.mkdir(parents=True)
    (tables / f"{INV}.json").write_text(json.dumps(tables_result()))
    pending = tmp_path / "pending"
    pending.write_text("example:liberty:ff_n40C_1v56/present  Left out, its median error was 31 %.\n")

    setting = reference.configuration(path, tmp_path)
    text = library.render(setting, "robustmargin characterise --library x", "build/reports/reference", pending=pending)
    assert "`signoff run signoff/example.toml`" in text
    assert "the library in `build/x/lib` that run run r1 of `robustmargin characterise --library x` wrote" in text
    assert "The library holds 1 cell at 1 corner." in text
    assert "`SIGNOFF FAIL`" in text
    assert "| reference | FAIL | 1 of 2 |" in text
    assert "| ss_100C_1v60 | 12.00 | pass |" in text and "| ff_n40C_1v56 | | left out |" in text
    assert "ss_n40C_1v60 at 25.10 %" in text
    assert "ff_n40C_1v56: Left out, its median error was 31 %." in text
    assert "| ss_100C_1v60 | combinational rise delay | 4 | 25.00 | 37.00 | +5.00 | 50 % | 0 |" in text
    assert "1 entry whose kit value lies within 1 ps of zero is counted apart." in text
    assert "$" not in text

    # A missing row of the reference file stops the report
    rows = (folder / "models" / "reference.ss_100C_1v60.csv").read_text().splitlines()
    (folder / "models" / "reference.ss_100C_1v60.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(reference.ReferenceError, match="1 missing"):
        library.render(setting, "x", "y", pending=pending)


def test_histograms_of_a_missing_configuration_fail(capsys):
    from robustmargin import cli
    assert cli.main(["histograms", "--config", "signoff/nokit.toml"]) == 1
    assert "the configuration" in capsys.readouterr().err

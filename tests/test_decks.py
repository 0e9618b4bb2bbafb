# ==============================================================================
# test_decks.py
# Tests of deck rendering
# ==============================================================================

import re

import pytest

from robustmargin import arcs, cells, kit
from robustmargin.methods import timing
from robustmargin.spice import decks
from robustmargin.spice.decks import DeckError


def timing_deck(corner_name, short="o21ai_2"):
    corner = kit.corner(corner_name)
    bench = timing.Bench(corner, kit.header(kit.nearest_shipped(corner).name))
    arc = arcs.by_name(short)[-1]
    chosen = timing.Set(arc, arc.side_states[0])
    point = timing.Point(0.1, 0.005, (2e-9, 1.5e-9), (2e-11, 1.5e-11))
    return bench.deck(chosen, [point, point], "robustmargin timing test deck")


@pytest.mark.parametrize("name, temp, section", [("ss_125C_1v60", "125", "ss"), ("ss_150C_1v60", "150", "ss"),
                                                 ("tt_025C_1v80", "25", "tt")])
def test_temperature_and_models_come_from_the_corner(name, temp, section):
    text = timing_deck(name).deck
    assert re.findall(r"(?m)^\.temp (\S+)$", text) == [temp]
    assert re.search(rf"(?m)^\.lib \"\.\./\.\./\.\./models/sky130\.{section}\.lib\.spice\" {section}$", text)


def test_title_is_the_first_line_and_netlist_is_the_re_emitted_one():
    text = timing_deck("ss_125C_1v60").deck
    assert text.splitlines()[0] == "robustmargin timing test deck"
    assert '.include "../../../netlists/sky130_fd_sc_hd__o21ai_2.spice"' in text
    assert str(cells.ROOT) not in text


def test_points_alter_sources_and_never_reset():
    batch = timing_deck("ss_125C_1v60")
    assert batch.deck.count("alter @vin[pwl]") == 4
    assert batch.deck.count("alter cload") == 2
    assert "reset" not in batch.deck.split(".control")[1]
    assert batch.rawfiles == ("point-000.raw", "point-001.raw")
    assert re.search(r"(?m)^save v\(in\) v\(out\)$", batch.deck)


def test_each_input_edge_is_a_transient_of_its_own():
    batch = timing_deck("ss_125C_1v60")
    control = batch.deck.split(".control")[1]
    assert "set appendwrite" in control
    waves = re.findall(r"alter @vin\[pwl\] = \[ (.*) \]", control)
    assert waves[0] == "0 0 2e-11 0 1.86666667e-10 1.6"
    assert waves[1] == "0 1.6 2e-11 1.6 1.86666667e-10 0"
    assert re.findall(r"(?m)^tran \S+ (\S+) 0", control)[:2] == ["2.02e-09", "1.52e-09"]
    assert batch.stops[0] == (2.02e-9, 1.52e-9)


def test_side_inputs_are_held_at_their_levels():
    text = timing_deck("ss_125C_1v60").deck
    assert "vhold_a1 a1 0 0\n" in text and "vhold_a2 a2 0 1.6\n" in text


def test_missing_field_raises(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("{title}\n.temp {temp}\n{absent}\n")
    monkeypatch.setattr(decks, "TEMPLATES", tmp_path)
    with pytest.raises(DeckError, match="absent"):
        decks.render("broken", kit.corner("ss_125C_1v60"), {"title": "t"})


def test_template_without_temperature_raises(tmp_path, monkeypatch):
    (tmp_path / "warm.sp").write_text("{title}\n.lib \"{models}\" {section}\n")
    monkeypatch.setattr(decks, "TEMPLATES", tmp_path)
    with pytest.raises(DeckError, match=".temp"):
        decks.render("warm", kit.corner("ss_125C_1v60"), {"title": "t"})


def test_missing_template_raises():
    with pytest.raises(DeckError):
        decks.render("nodeck", kit.corner("ss_125C_1v60"), {"title": "t"})


def test_missing_pdk_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError):
        decks.render("timing", kit.NEW_CORNERS[0], {"title": "t"})

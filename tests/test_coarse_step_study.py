# ==============================================================================
# test_coarse_step_study.py
# Tests of the coarse-step study's verdicts and decks
# ==============================================================================

import dataclasses
import re

import numpy as np
import pytest

from robustmargin import cells, kit
from robustmargin.methods import noise
from robustmargin.spice import rawfile, runner
from robustmargin.studies import coarse_step

CELL = cells.cell("o21ai_2")


def chosen_set(pin="B1", levels=(("A1", 1), ("A2", 0)), region="low"):
    return next(entry for entry in noise.sets_of(CELL, pin) if entry.side.levels == levels
                and entry.region.name == region)


def verdict(rawfile_fails, coarse_fails, share=0.02):
    return coarse_step.Verdict(chosen_set(), 0.07, 0.0005, 1.0, share, 1.02, rawfile_fails, coarse_fails, 0.5)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_heights_about_the_immunity_by_hand():
    assert coarse_step.heights(1.0, 1.6) == [(-0.10, 0.9), (-0.05, 0.95), (-0.02, 0.98), (0.02, 1.02),
                                             (0.05, 1.05), (0.10, 1.1)]

    # Heights past the search limit are not glitches of the region
    assert [share for share, _ in coarse_step.heights(1.5, 1.6)] == [-0.10, -0.05, -0.02, 0.02, 0.05]
    assert coarse_step.heights(1.23456, 1.6)[0] == (-0.10, 1.1111)
    for wrong in (0.0, -1.0, float("nan"), 1.7):
        with pytest.raises(coarse_step.CoarseStepError):
            coarse_step.heights(wrong, 1.6)


def test_an_extreme_just_past_the_level_fails_on_either_rail():
    level = 0.8
    assert coarse_step.fails(0.8, 1, level) and coarse_step.fails(0.7999, 1, level)
    assert not coarse_step.fails(0.8001, 1, level)
    assert coarse_step.fails(0.8, 0, level) and coarse_step.fails(0.8001, 0, level)
    assert not coarse_step.fails(0.7999, 0, level)
    with pytest.raises(coarse_step.CoarseStepError):
        coarse_step.fails(float("nan"), 1, level)


def test_measure_is_read_from_the_log_and_a_missing_or_second_one_fails():
    log = "Measurements for Transient Analysis\n\nextreme             =  7.421350e-01 at=  1.200000e-10\n"
    assert coarse_step.measured(log) == pytest.approx(0.742135)
    with pytest.raises(coarse_step.CoarseStepError, match="0 .measure results"):
        coarse_step.measured("extreme failed\n")
    with pytest.raises(coarse_step.CoarseStepError, match="2 .measure results"):
        coarse_step.measured(log + log)


def test_kinds_and_shares_of_wrong_verdicts_in_either_order():
    items = [verdict(True, False), verdict(True, True), verdict(False, True), verdict(False, False)]
    assert [item.kind for item in items] == ["false pass", "agrees", "false fail", "agrees"]
    for chosen in (items, items[::-1]):
        assert coarse_step.share_of(chosen) == 0.5
        assert coarse_step.share_of(chosen, "false pass") == 0.25
        assert coarse_step.share_of(chosen, "false fail") == 0.25
    with pytest.raises(coarse_step.CoarseStepError):
        coarse_step.share_of([])


def test_window_is_a_whole_number_of_coarse_steps_and_no_shorter():
    glitch = noise.Glitch(0.07, 1.0, 0.0005, noise.first_tail(0.07, 0.0005, CELL.drive))
    grown = coarse_step.windowed(glitch, 50e-12)
    assert grown.stop >= glitch.stop
    assert grown.stop / 50e-12 == pytest.approx(round(grown.stop / 50e-12))
    assert grown.stop - glitch.stop < 50e-12


def test_report_gives_the_shares_by_height():
    items = [verdict(True, False, 0.02), verdict(True, True, 0.05), verdict(False, False, -0.02)]
    text = coarse_step.render(items, 3, "robustmargin study coarse-step", "run r1")
    assert "Of 3 points, 33.3 % are judged wrongly" in text
    assert "| +2 % | 1 | 100.0 % | 100.0 % | 0.0 % |" in text
    assert "glitch on o21ai_2 pin B1 at ss_150C_1v60" in text
    assert "3 of the 4 side state, region, width and load points searched lie at the search limit" in text
    with pytest.raises(coarse_step.CoarseStepError):
        coarse_step.render([], 0, "x", "run r1")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_coarse_deck_writes_the_output_on_the_step_and_measures_toward_the_other_rail(tmp_path):
    corner = kit.corner("ss_150C_1v60")
    bench = noise.Bench(corner, kit.header("ss_100C_1v60"), tmp_path)
    glitch = coarse_step.windowed(noise.Glitch(0.07, 1.0, 0.0005, 0.2), 50e-12)
    batch = coarse_step.coarse_deck(bench, chosen_set(), glitch, 50e-12, "coarse deck")
    assert batch.deck.startswith("coarse deck\n")
    assert re.search(r"(?m)^\.option interp$", batch.deck)
    assert re.search(r"(?m)^\.temp 150$", batch.deck)
    assert re.search(r"(?m)^\.measure tran extreme min v\(out\)$", batch.deck)
    assert re.search(rf"(?m)^tran 5e-11 {re.escape(f'{glitch.stop:.9g}')}$", batch.deck)
    assert noise.OPTIONS in batch.deck
    assert "pwl(0 0 2e-11 0 9e-11 1 1.6e-10 0)" in batch.deck
    assert "cload out 0 5e-16" in batch.deck

    # A dip on A2 resting high leaves a low output, whose greatest value is measured
    rising = coarse_step.coarse_deck(bench, chosen_set(pin="A2", levels=(("A1", 0), ("B1", 1)), region="high"),
                                     glitch, 50e-12, "coarse deck")
    assert re.search(r"(?m)^\.measure tran extreme max v\(out\)$", rising.deck)
    assert "pwl(0 1.6 2e-11 1.6 9e-11 0.6 1.6e-10 1.6)" in rising.deck


def test_a_point_near_the_immunity_is_judged_by_both_measures(tmp_path):
    """One width and load of B1 under A1=1 A2=0, simulated; each verdict checked by its own measure."""
    engine = runner.Runner(build=tmp_path, jobs=2, echo=lambda text: None)
    verdicts, skipped = coarse_step.study(engine, "o21ai_2", ["B1"], [0.07], [0.0005])
    assert skipped == 0
    chosen = [item for item in verdicts if item.chosen == chosen_set()]
    print("\n".join(f"{item.chosen.label} {item.share:+.2f} {item.height} V: rawfile {item.rawfile}, "
                    f"coarse {item.coarse} at {item.extreme:.4f} V" for item in chosen))
    shares = [share for share, _ in coarse_step.heights(chosen[0].immunity, 1.6)]
    assert len(shares) >= 4 and [item.share for item in chosen] == shares

    # The rawfile measure found the immunity, so each height below it passes
    # and each height above it fails
    assert [item.rawfile for item in chosen] == [share > 0 for share in shares]

    # Linear interpolation never goes below the samples it joins, so the
    # coarse minimum lies no lower than the project's fine one, within the
    # solver's own spread of a millivolt or two
    corner = kit.corner("ss_150C_1v60")
    bench = noise.Bench(corner, kit.header("ss_100C_1v60"), tmp_path)
    item = chosen[-1]
    glitch = coarse_step.windowed(noise.Glitch(item.width, item.height, item.load,
                                               noise.first_tail(item.width, item.load, CELL.drive)), 50e-12)
    paths, = engine.run([bench.deck(item.chosen, [glitch], "robustmargin coarse-step test")], "test")
    fine = rawfile.read_one(paths[0])["v(out)"].real
    assert item.extreme >= np.min(fine) - 0.002
    assert item.coarse == (item.extreme <= coarse_step.level_of(bench, item.chosen))
    assert dataclasses.replace(item, coarse=item.rawfile).kind == "agrees"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_an_option_of_the_other_study_is_refused(capsys):
    from robustmargin import cli
    assert cli.main(["study", "coarse-step", "--noise", "--library", "scratch"]) == 1
    assert capsys.readouterr().err == "error: --library, --noise does not apply to the coarse-step study\n"
    assert cli.main(["study", "temperature", "--step", "10", "--pin", "A"]) == 1
    assert capsys.readouterr().err == "error: --pin, --step does not apply to the temperature study\n"


def test_an_output_step_that_is_not_positive_fails_before_any_run(tmp_path):
    engine = runner.Runner(build=tmp_path, jobs=1, echo=lambda text: None)
    for step in (0.0, -50.0, float("nan")):
        with pytest.raises(coarse_step.CoarseStepError, match="is not a positive number"):
            coarse_step.study(engine, step_ps=step)
    assert not (tmp_path / "cache").exists()

# ==============================================================================
# coarse_step.py
# Glitch verdicts of .measure on a coarse output step
# ==============================================================================

import dataclasses
import math
import re

import numpy as np

from robustmargin import cells, kit
from robustmargin.methods import noise, timing
from robustmargin.spice import decks, rawfile, runner

CORNER  = "ss_150C_1v60"
CELL    = "o21ai_2"
REGIONS = ("low", "high")

# The output step of a sweep set up for speed, in ps, and the heights
# tried about each immunity, as shares of it
STEP_PS = 50.0
SHARES  = (-0.10, -0.05, -0.02, 0.02, 0.05, 0.10)

# Load index positions of the kit's delay tables at the nearest shipped
# corner: the first, the middle and the last
LOAD_POSITIONS = (0, 3, 6)

MEASURED = re.compile(r"(?m)^extreme\s*=\s*([-+0-9.eE]+)")
VECTORS  = ("v(in)", "v(out)")
RAWFILE  = "coarse.raw"


class CoarseStepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Verdict:
    """One glitch near the immunity, judged by the rawfile measure and by .measure on the coarse step."""
    chosen:    noise.Set
    width:     float
    load:      float
    immunity:  float
    share:     float
    height:    float
    rawfile:   bool
    coarse:    bool
    extreme:   float

    @property
    def wrong(self):
        return self.rawfile != self.coarse

    @property
    def kind(self):
        if not self.wrong:
            return "agrees"
        return "false pass" if self.rawfile else "false fail"


def heights(immunity, limit, shares=SHARES):
    """[(share, height)] about an immunity, rounded to 0.1 mV, each inside (0, limit]."""
    if not (math.isfinite(immunity) and 0 < immunity <= limit):
        raise CoarseStepError(f"immunity {immunity!r} is not a positive height up to {limit:g} V")
    found = []
    for share in shares:
        height = round(immunity * (1 + share), 4)
        if 0 < height <= limit:
            found.append((share, height))
    return found


def windowed(glitch, step):
    """The glitch with its tail grown so that the stop time is a whole number of coarse steps."""
    span = glitch.stop
    steps = math.ceil(span / step - 1e-9)
    tail = (steps * step) / 1e-9 - noise.START_NS - 2 * glitch.width
    return dataclasses.replace(glitch, tail=tail)


def fails(extreme, rest, level):
    """Whether an output resting at rest (0 or 1) crossed level, from its extreme value."""
    if not math.isfinite(extreme):
        raise CoarseStepError(f"the measured extreme {extreme!r} is not a number")
    return extreme <= level if rest else extreme >= level


def measured(log):
    """The value that .measure printed, from an ngspice log."""
    found = MEASURED.findall(log)
    if len(found) != 1:
        raise CoarseStepError(f"the log holds {len(found)} .measure results, not one")
    return float(found[0])


def share_of(verdicts, kind=None):
    """The share of verdicts that are wrong, or of one kind of wrong."""
    if not verdicts:
        raise CoarseStepError("no verdict to take a share of")
    return sum(item.wrong if kind is None else item.kind == kind for item in verdicts) / len(verdicts)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def coarse_deck(bench, chosen, glitch, step, title):
    """A one-point deck of the glitch with .measure on the output written every step."""
    cell = cells.cell(chosen.cell)
    wave = " ".join(f"{decks.number(time)} {decks.number(volts)}"
                    for time, volts in bench.wave(chosen.region, glitch.width, glitch.height))
    fields = {"wave": wave, "load": decks.number(glitch.load * bench.header.capacitance_unit),
              "extreme": "min" if chosen.output_rest else "max", "step": decks.number(step),
              "stop": decks.number(glitch.stop), "rawfile": RAWFILE, "options": noise.OPTIONS}
    text = bench.render("coarse_step", cell, chosen.pin, chosen.side, title, [], VECTORS, fields)
    return runner.Batch(text, (RAWFILE,), (glitch.stop,), VECTORS, title)


def level_of(bench, chosen):
    percent = bench.thresholds.input_fall if chosen.output_rest else bench.thresholds.input_rise
    return bench.vdd * percent / 100


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def default_loads(cell, corner):
    loads = kit.index_values(cell.name, kit.nearest_shipped(corner).name)[1]
    return [loads[at] for at in LOAD_POSITIONS]


def study(engine, cell_name=CELL, pins=(), widths=noise.WIDTHS, loads=(), step_ps=STEP_PS, corner_name=CORNER):
    """(verdicts, skipped) of every chosen side state, in-rail region, width and load.

    skipped counts the (set, width, load) whose immunity lies at the search
    limit, which have no failing height to stand near.
    """
    if not (math.isfinite(step_ps) and step_ps > 0):
        raise CoarseStepError(f"the output step {step_ps!r} ps is not a positive number")
    corner = kit.corner(corner_name)
    cell = cells.cell(cell_name)
    bench = noise.Bench(corner, kit.header(kit.nearest_shipped(corner).name), engine.build)
    loads = list(loads) or default_loads(cell, corner)
    sets = [chosen for pin in (pins or cell.inputs)
            for chosen in noise.sets_of(cell, pin, [noise.REGION[name] for name in REGIONS])]
    keys = [(chosen, width, load) for chosen in sets for width in widths for load in loads]
    found = noise.search(keys, bench, engine, "coarse-step immunity")

    # Both decks of a point share one window, a whole number of coarse steps
    step = step_ps * 1e-12
    planned, skipped = [], 0
    for chosen, width, load in keys:
        immunity = found[chosen, width, load]
        if immunity.bound:
            skipped += 1
            continue
        for share, height in heights(immunity.height, bench.vdd):
            glitch = noise.Glitch(width, height, load, noise.first_tail(width, load, cell.drive))
            planned.append((chosen, immunity.height, share, windowed(glitch, step)))

    # The project's decks, judged from the rawfile
    batches, owners, by_set = [], [], {}
    for chosen, immunity, share, glitch in planned:
        by_set.setdefault(chosen, []).append((immunity, share, glitch))
    for chosen, entries in by_set.items():
        for part in timing.chunks(entries):
            title = f"robustmargin coarse-step {corner.name} {chosen.label} rawfile {len(part)} points"
            batches.append(bench.deck(chosen, [glitch for _, _, glitch in part], title))
            owners.append((chosen, part))
    paths = engine.run(batches, f"coarse-step rawfile {corner.name}")
    judged = {}
    for (chosen, part), files in zip(owners, paths):
        for at, (_, _, glitch) in enumerate(part):
            judged[chosen, glitch] = noise.measure_point(files[at], chosen, bench).failed

    # The coarse decks, judged by .measure, one point a deck
    coarse = [coarse_deck(bench, chosen, glitch, step, f"robustmargin coarse-step {corner.name} {chosen.label} "
                                                       f"measure {glitch.width:g} ns {glitch.height:g} V "
                                                       f"{glitch.load:g} pF {step_ps:g} ps")
              for chosen, _, _, glitch in planned]
    paths = engine.run(coarse, f"coarse-step measure {corner.name}")
    verdicts = []
    for (chosen, immunity, share, glitch), files in zip(planned, paths):
        log = (files[0].parent / "ngspice.log").read_text()
        extreme = measured(log)
        plot = rawfile.read_one(files[0])
        spacing = np.diff(plot["time"].real)
        if not np.allclose(spacing, step, rtol=1e-3):
            raise CoarseStepError(f"{chosen.label}: the coarse deck wrote its output at steps of "
                                  f"{spacing.min() * 1e12:g} to {spacing.max() * 1e12:g} ps, not {step_ps:g} ps")
        verdicts.append(Verdict(chosen, glitch.width, glitch.load, immunity, share, glitch.height,
                                judged[chosen, glitch], fails(extreme, chosen.output_rest, level_of(bench, chosen)),
                                extreme))
    return verdicts, skipped


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def render(verdicts, skipped, command, run, step_ps=STEP_PS, corner_name=CORNER):
    if not verdicts:
        raise CoarseStepError("the study judged no point")
    pins = sorted({item.chosen.pin for item in verdicts})
    searched = skipped + len({(item.chosen, item.width, item.load) for item in verdicts})
    named = pins[0] if len(pins) == 1 else f"{', '.join(pins[:-1])} and {pins[-1]}"
    cell = verdicts[0].chosen.cell.removeprefix(cells.PREFIX)
    lines = ["# Coarse-step study",
             "",
             f"Written by robustmargin/studies/coarse_step.py in run {run}, run as `{command}`. Each point is a "
             f"glitch on {cell} pin{'s' if len(pins) > 1 else ''} {named} at {corner_name} near its immunity, judged twice. The project's "
             f"deck limits its step to a twentieth of the width and judges the rawfile's samples. The coarse deck is "
             f"the same circuit with the same options and window, with the output written every {step_ps:g} ps by "
             f"`.option interp` and judged by `.measure` on those samples, as a sweep set up for speed would be. "
             f"The immunity of each point is the project's search at 1 mV. {skipped} of the {searched} side state, "
             f"region, width and load points searched lie at the search limit and have no height near an immunity, "
             f"and heights above vdd are not tried.",
             "",
             f"Of {len(verdicts)} points, {100 * share_of(verdicts):.1f} % are judged wrongly by the coarse step, "
             f"{100 * share_of(verdicts, 'false pass'):.1f} % as passing where the output failed and "
             f"{100 * share_of(verdicts, 'false fail'):.1f} % as failing where it did not. The table below gives "
             f"the share by height relative to the immunity.",
             "",
             "| height against the immunity | points | wrong | false pass | false fail |",
             "|---|---|---|---|---|"]
    for share in sorted({item.share for item in verdicts}):
        chosen = [item for item in verdicts if item.share == share]
        lines.append(f"| {100 * share:+.0f} % | {len(chosen)} | {100 * share_of(chosen):.1f} % | "
                     f"{100 * share_of(chosen, 'false pass'):.1f} % | {100 * share_of(chosen, 'false fail'):.1f} % |")
    lines += ["", "The table below gives the share by glitch width.", "",
              "| width (ns) | points | wrong | false pass | false fail |", "|---|---|---|---|---|"]
    for width in sorted({item.width for item in verdicts}):
        chosen = [item for item in verdicts if item.width == width]
        lines.append(f"| {width:g} | {len(chosen)} | {100 * share_of(chosen):.1f} % | "
                     f"{100 * share_of(chosen, 'false pass'):.1f} % | {100 * share_of(chosen, 'false fail'):.1f} % |")
    return "\n".join(lines) + "\n"


def rows(verdicts):
    """CSV rows of every point."""
    found = [("pin", "side_state", "region", "width_ns", "load_pf", "immunity_v", "share", "height_v",
              "rawfile_fails", "coarse_fails", "coarse_extreme_v")]
    for item in verdicts:
        found.append((item.chosen.pin, item.chosen.side.text, item.chosen.region.name, f"{item.width:g}",
                      f"{item.load:g}", f"{item.immunity:.4f}", f"{item.share:g}", f"{item.height:.4f}",
                      int(item.rawfile), int(item.coarse), f"{item.extreme:.6f}"))
    return found

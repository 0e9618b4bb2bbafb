# ==============================================================================
# attribution.py
# Report, plots and pending rows of the device attribution
# ==============================================================================

import pathlib

from robustmargin import cells, kit
from robustmargin.kit import netlist
from robustmargin.methods import devices

REPORT  = cells.ROOT / "reports" / "devices.md"
FIGURES = cells.BUILD / "reports"


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def corner_text(name):
    corner = kit.corner(name)
    return f"{name} ({corner.note})" if corner.note == "model extrapolation" else name


def target_text(chosen):
    cell = cells.cell(chosen.cell)
    return f"{cell.short} {chosen.pin} {chosen.side.label} {chosen.region.name}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]


def millivolts(value):
    return f"{value * 1000:+.2f}"


def escaped(text):
    """Text with the bars of |Vth| escaped for a table cell."""
    return text.replace("|", "\\|")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(results, folder=FIGURES):
    """One Id-Vg figure a flavour and corner, linear and logarithmic, named after the run."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = results.corners + ([results.reference] if results.reference else [])
    for flavour in dict.fromkeys(flavour for flavour, _, _ in results.sizes):
        for corner in corners:
            sizes = [(width, length) for name, width, length in results.sizes if name == flavour
                     and (corner, flavour, width, length) in results.sweeps]
            if not sizes:
                continue
            figure, (linear, logarithmic) = pyplot.subplots(1, 2, figsize=(11, 4.5))
            for width, length in sizes:
                sweep = results.sweeps[corner, flavour, width, length][devices.NOMINAL]
                for current, style, drain in ((sweep.low, "--", devices.LOW_DRAIN), (sweep.high, "-", None)):
                    label = f"W {width:g} um, |Vds| {drain:g} V" if drain else f"W {width:g} um, |Vds| vdd"
                    linear.plot(sweep.gate, [value * 1e6 for value in current], style, label=label)
                    logarithmic.semilogy(sweep.gate, current, style, label=label)
            linear.set_xlabel("|Vgs| (V)")
            linear.set_ylabel("|Id| (uA)")
            logarithmic.set_xlabel("|Vgs| (V)")
            logarithmic.set_ylabel("|Id| (A)")
            for axes in (linear, logarithmic):
                axes.grid(True, which="both", alpha=0.3)
            linear.legend(fontsize=7)
            figure.suptitle(f"{devices.short(flavour)} Id-Vg, L {sizes[0][1]:g} um, {corner_text(corner)}, "
                            f"run {results.run}", fontsize=9)
            figure.tight_layout()
            path = folder / f"devices_{devices.short(flavour)}_{corner}.png"
            figure.savefig(path, dpi=110)
            pyplot.close(figure)
            written.append(path)
    return written


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def misses(results):
    return [comparison for comparison in results.ions + results.immunities if not comparison.passed]


def rows(results):
    """Rows in the form of signoff/pending of every rank or delta that missed."""
    return [comparison.row(results.run) for comparison in misses(results)]


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def devices_section(results):
    lines = ["## 2 Devices", "", "### 2.1 Flavours and sizes", "",
             "The flavours and sizes below were found by reading the kit netlist of every cell of the plan with the "
             "project's netlist reader. Each size was swept on its own.", ""]
    users = {}
    for name in cells.CELLS:
        for device in netlist.read(name).devices:
            users.setdefault((device.model, device.width_um, device.length_um), set()).add(cells.cell(name).short)
    lines += table(("flavour", "W (um)", "L (um)", "cells"),
                   [(devices.short(flavour), f"{width:g}", f"{length:g}",
                     ", ".join(sorted(users.get((flavour, width, length), ()))))
                    for flavour, width, length in results.sizes])

    lines += ["", "### 2.2 Drive and leakage", "",
              "The table below gives Ion (|Id| at |Vgs| = |Vds| = vdd), Ioff (|Id| at Vgs = 0 and |Vds| = vdd) and "
              "|Vth| (linear extrapolation at the maximum transconductance at |Vds| = 0.1 V, with no Vds/2 "
              "correction) of the nominal sweeps, with the peak transconductance that the mobility change is taken "
              "from.", ""]
    body = []
    for key, sweeps in sorted(results.sweeps.items(), key=lambda item: (item[0][1], item[0][2], item[0][0])):
        corner, flavour, width, length = key
        sweep = sweeps[devices.NOMINAL]
        body.append((devices.short(flavour), f"{width:g}", corner_text(corner), f"{sweep.ion * 1e6:.2f}",
                     f"{sweep.ioff * 1e12:.2f}", f"{sweep.vth:.4f}", f"{sweep.peak * 1e6:.2f}"))
    lines += table(("flavour", "W (um)", "corner", "Ion (uA)", "Ioff (pA)", "\\|Vth\\| (V)", "peak gm (uS)"), body)

    # Guard
    lines += ["", "### 2.3 Threshold guard", "",
              f"Each threshold step must move the extracted |Vth| by its shift within {devices.GUARD * 1000:g} mV "
              "and in its direction. The table below gives the move of each step.", ""]
    body, failed = [], []
    for key, problems in sorted(results.guards.items(), key=lambda item: (item[0][1], item[0][2], item[0][0])):
        corner, flavour, width, length = key
        sweeps = results.sweeps[key]
        moves = {step.amount: sweeps[step].vth - sweeps[devices.NOMINAL].vth
                 for step in sweeps if step.parameter == "threshold"}
        body.append((devices.short(flavour), f"{width:g}", corner_text(corner),
                     millivolts(moves.get(devices.SHIFT, float("nan"))),
                     millivolts(moves.get(-devices.SHIFT, float("nan"))), "no" if problems else "yes"))
        if problems:
            failed.append(f"{devices.short(flavour)} W {width:g} um at {corner}")
    lines += table(("flavour", "W (um)", "corner", "+30 mV step moved (mV)", "-30 mV step moved (mV)", "held"), body)
    if failed:
        lines += ["", f"The guard failed for {', '.join(failed)}. The threshold shift of these devices was not run: "
                      "it is left out of every rank, of the immunity study and of the margin-loss terms."]
    return lines


def probe_section(results):
    lines = ["### 1.4 delvto on the instance line", "",
             "The kit's subcircuits take no delvto parameter. Each run places, beside a plain device, a twin with "
             "the threshold step written as delvto on its X line, and reads back the delvto of the BSIM4 instance "
             "inside each. The table below gives what the probe of this run found.", ""]
    body = []
    for flavour, probe in results.probe.items():
        change = (probe["ion_line"] / probe["ion_plain"] - 1) * 100
        body.append((devices.short(flavour), f"{probe['width']:g}", probe["corner"], millivolts(probe["shift"]),
                     f"{change:+.4f}", f"{probe['delvto_plain'] * 1000:.3f}", f"{probe['delvto_line'] * 1000:.3f}",
                     "ignored" if probe["ignored"] else "taken"))
    lines += table(("flavour", "W (um)", "corner", "delvto on the X line (mV)", "Ion change (%)",
                    "delvto read back, plain (mV)", "delvto read back, twin (mV)", "verdict"), body)
    ignored = all(probe["ignored"] for probe in results.probe.values())
    lines += ["", ("ngspice ignored delvto on the X line of every flavour probed, with no message in its log, so a "
                   "shift written there would leave the device unchanged." if ignored else
                   "ngspice took delvto on the X line of at least one flavour, which the study does not expect; "
                   "its shifts are still applied inside the subcircuit.")]
    return lines


def ion_section(results):
    lines = ["### 2.4 Ranks by drive current", "",
             "Each step is ranked by |dIon|/Ion within its size and corner, rank 1 the largest, and steps within "
             f"{devices.ION_TIE * 100:g} % of each other share a rank. The study column comes from the sessions "
             "and the direct column from fresh decks. A threshold step whose guard failed is not ranked.", ""]
    body = []
    for comparison in sorted(results.ions, key=lambda item: (item.subject, item.corner, item.rank)):
        body.append((comparison.subject.replace("@", " W ").replace("x", " L "), comparison.corner,
                     escaped(comparison.step.label), f"{comparison.study * 100:+.3f}", f"{comparison.direct * 100:+.3f}",
                     comparison.rank, comparison.direct_rank, "yes" if comparison.passed else "**no**"))
    lines += table(("flavour", "corner", "step", "dIon/Ion study (%)", "dIon/Ion direct (%)", "rank", "direct rank",
                    "agrees"), body)
    return lines


def immunity_section(results):
    lines = ["## 3 Immunity", "", "### 3.1 Side states", "",
             f"Immunity was searched on a triangle of {devices.WIDTH:g} ns into {devices.LOAD * 1000:g} fF, to "
             f"{devices.RESOLUTION * 1000:g} mV, on the noise bench of the noise method. For each pin and stable "
             "output state the steps run on the side state of least nominal immunity at each corner, which sets the "
             "immunity that the pin can be relied on for. The table below gives the nominal immunity of every side "
             "state, the chosen ones marked.", ""]
    corners = results.corners + ([results.reference] if results.reference else [])
    body = []
    for target in results.targets:
        row = [target_text(target)]
        for corner in corners:
            found = results.immunity.get(("session", corner, target, devices.NOMINAL))
            mark = " (chosen)" if target in results.chosen.get(corner, ()) else ""
            row.append("not run" if found is None else
                       ("no failure below vdd" if found.bound else f"{found.height:.4f}{mark}"))
        body.append(row)
    lines += table(("pin, side state, region", *(f"{corner_text(corner)} (V)" for corner in corners)), body)

    lines += ["", "### 3.2 Ranks by immunity", "",
              "The tables below give, for each corner, the change of immunity dh of each step in mV with its rank by "
              f"|dh| in parentheses. Changes within {devices.RESOLUTION * 1000:g} mV of each other share a rank. "
              "L and W steps are taken from the nominal of their own session, in which the X lines of the stepped "
              "flavour carry W and L as parameters.", ""]
    for corner in results.corners:
        steps = []
        for key in results.immunity:
            if key[0] == "session" and key[1] == corner and key[3].parameter != "nominal" and key[3] not in steps:
                steps.append(key[3])
        steps = devices.ordered(steps)
        lines += [f"At {corner_text(corner)}:", ""]
        body = []
        for target in results.chosen.get(corner, ()):
            ours = devices.immunity_table(results.immunity, "session", corner, target)
            nominal = results.immunity["session", corner, target, devices.NOMINAL]
            if ours is None:
                body.append((target_text(target), f"{nominal.height:.4f}", *(["limit"] * len(steps))))
                continue
            body.append((target_text(target), f"{nominal.height:.4f}",
                         *(f"{millivolts(ours[step][0])} ({ours[step][1]})" if step in ours else "not run"
                           for step in steps)))
        lines += table(("target", "nominal (V)", *(escaped(step.label) for step in steps)), body) + [""]
    notes = [f"{corner} {cells.cell(cell).short}: {note}" for (corner, cell), found in results.cell_notes.items()
             for note in found]
    if notes:
        lines += ["The steps below were not run.", ""] + [f"- {note}" for note in dict.fromkeys(notes)] + [""]
    if results.unranked:
        lines += ["The targets below are not ranked.", ""] + [f"- {note}" for note in results.unranked] + [""]
    return lines


def loss_section(results):
    if not results.reference:
        return ["### 3.3 Margin loss", "", f"The margin loss was not traced in this run, which did not run "
                f"{devices.REFERENCE}.", ""]
    lines = ["### 3.3 Parameter changes between the corners", "",
             f"The table below gives the change of each flavour's |Vth| and of its low-field mobility, taken from "
             f"the peak transconductance at |Vds| = 0.1 V, from {results.reference} to each new corner.", ""]
    body = []
    for flavour, width, length in results.sizes:
        before = results.sweeps.get((results.reference, flavour, width, length), {}).get(devices.NOMINAL)
        for corner in results.corners:
            now = results.sweeps.get((corner, flavour, width, length), {}).get(devices.NOMINAL)
            if before is None or now is None:
                continue
            body.append((devices.short(flavour), f"{width:g}", corner_text(corner),
                         millivolts(now.vth - before.vth), f"{(now.peak / before.peak - 1) * 100:+.2f}"))
    lines += table(("flavour", "W (um)", "corner", "d\\|Vth\\| (mV)", "du0/u0 (%)"), body)

    lines += ["", "### 3.4 Margin loss and its terms", "",
              f"The margin loss of a target is its immunity at {results.reference} less its immunity at the new "
              "corner, so that a real loss is positive. Each term is minus the sensitivity of the immunity to a "
              "parameter times that parameter's change, its share of the loss, and a term that raises the immunity "
              "is negative and is no cause of the loss. The remainder is the loss less the sum of the terms. The "
              "sensitivity is the central difference of the two steps at the new corner.", ""]
    body = []
    for (corner, target), found in results.traces.items():
        if "note" in found:
            body.append((target_text(target), corner_text(corner), found["note"], "", ""))
            continue
        terms = "; ".join(f"{escaped(name)} {millivolts(value)}" for name, value in found["terms"])
        body.append((target_text(target), corner_text(corner), millivolts(found["loss"]), terms or "none",
                     millivolts(found["remainder"])))
    lines += table(("target", "corner", "loss (mV)", "terms, largest first (mV)", "remainder (mV)"), body)
    notes = [note for found in results.traces.values() for note in found.get("notes", ())]
    if notes:
        lines += ["", "The terms below are missing from the traces."] + [""] + [f"- {note}" for note in
                                                                          dict.fromkeys(notes)]
    return lines + [""]


def check_section(results, listed):
    lines = ["## 4 Cross-check", "",
             "Every delta of the study was run again in decks that share no mechanism with the sessions: L and W "
             "written on the X lines, and the threshold and mobility steps through a copy of the kit's subcircuit "
             "generated into build/ with a dvt term in its delvto and a mulu0 term. Each rank must be equal, and "
             f"each delta must lie within {devices.AGREEMENT * 100:g} % of the direct one, or within "
             f"{devices.DELTA_FLOOR * 1000:g} mV where the direct immunity delta is below "
             f"{devices.DELTA_FLOOR * 1000:g} mV. The table below counts the outcomes.", ""]
    body = []
    for name, found in (("Ion", results.ions), ("immunity", results.immunities)):
        for corner in results.corners:
            items = [item for item in found if item.corner == corner]
            if not items:
                continue
            body.append((name, corner_text(corner), len(items), sum(item.agrees for item in items),
                         sum(item.floor for item in items), sum(item.rank == item.direct_rank for item in items),
                         sum(not item.passed for item in items)))
    lines += table(("figure", "corner", "deltas", "within the limit", "judged on the floor", "ranks equal",
                    "misses"), body)
    found = misses(results)
    if found:
        lines += ["", "The misses are sorted by cause in the table below. A size step of a flavour whose session "
                      "nominal left the card of the netlist as written (section 1.2) carries that card change in its "
                      "delta. Any other immunity delta is the difference of two searches, each of which ends within "
                      f"{devices.RESOLUTION * 1000:g} mV above the true immunity, so two runs of the same circuit "
                      f"that reach one step apart differ by up to {2 * devices.RESOLUTION * 1000:g} mV, which is "
                      f"more than {devices.AGREEMENT * 100:g} % of any delta below "
                      f"{2 * devices.RESOLUTION / devices.AGREEMENT * 1000:g} mV.", ""]
        lines += table(("cause", "misses"), [(cause, count) for cause, count in causes(results, found).items()])
        lines += ["", "Each miss is a row of `signoff/pending`. The rows are given below, with whether the list "
                      "holds them.", "", "```"]
        lines += [comparison.row(results.run) for comparison in found] + ["```", ""]
        lines += table(("row", "listed"), [(comparison.key, "yes" if comparison.key in listed else "**no**")
                                           for comparison in found])
    else:
        lines += ["", "No rank or delta missed."]
    return lines + [""]


def moved_cards(results):
    """{(corner, flavour)} whose session nominal of W and L as parameters differs from the netlist as written."""
    found = set()
    for (corner, flavour, _, _), sweeps in results.sweeps.items():
        own = sweeps.get(devices.Step(flavour, "nominal", 0.0))
        if own is not None and own.ion != sweeps[devices.NOMINAL].ion:
            found.add((corner, flavour))
    return found


def causes(results, found):
    """{cause: count} of the misses.

    A rank moves with every other delta of its target, so a rank alone that
    shares its target with a missed size step is counted with that step.
    """
    moved = moved_cards(results)
    card = "size step of a flavour whose session nominal left its card"
    shifted = "rank alone, in a target whose size step left its card"
    near = "immunity delta within two search resolutions of the direct one"
    counts = {card: 0, shifted: 0, near: 0, "other delta": 0, "rank alone": 0}
    carded = {(item.corner, item.subject) for item in found
              if item.step.session and (item.corner, item.step.flavour) in moved and not item.agrees}
    for item in found:
        if item.step.session and (item.corner, item.step.flavour) in moved:
            counts[card] += 1
        elif not item.agrees and item.unit == "V" and abs(item.study - item.direct) <= 2 * devices.RESOLUTION:
            counts[near] += 1
        elif not item.agrees:
            counts["other delta"] += 1
        elif (item.corner, item.subject) in carded:
            counts[shifted] += 1
        else:
            counts["rank alone"] += 1
    return counts


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def render(results, command_line, listed, figures=(), counted=None):
    """The markdown report of one attribution run, with the points it took from the cache."""
    corners = ", ".join(corner_text(corner) for corner in results.corners)
    cache = ""
    if counted:
        cache = (f" Of the {counted['points']} points that this run planned, {counted['cached']} were read from the "
                 "cache, where an earlier run of the same deck text had left them.")
    lines = ["# Device attribution report", "",
             f"This report is written by `robustmargin devices` (robustmargin/checks/attribution.py) in run "
             f"{results.run}, with the command line `{command_line}`.{cache} It ranks the transistor parameters of the "
             f"kit's device flavours by their effect on drive current and on the noise immunity of the noise cells "
             f"at {corners}" + (f", and traces the immunity lost from {results.reference} to each of those corners to "
                               "the parameters that change with temperature" if results.reference else "") +
             ". The method follows the "
             "one-parameter-at-a-time variation of \"Variability in FinFETs\" (C. Meinhardt, 2014), section 4, "
             "where each process parameter is varied alone and ranked by its effect on I_ON (Tables 4.4 and 4.6). "
             "Here each parameter takes a fixed step instead of Monte Carlo draws, and the ranking is of |dIon|/Ion "
             "and of the change of immunity.", "",
             "## 1 Method", "", "### 1.1 Steps", "",
             "Each parameter of one flavour is moved alone, for every device of that flavour. The steps are given "
             "below.", ""]
    lines += table(("parameter", "step", "mechanism in the study", "direct run"), [
        ("L", "+5 %", "W and L as parameters of the X lines, alterparam and reset", "L written on the X line"),
        ("W", "+5 % and -5 %", "W and L as parameters of the X lines, alterparam and reset",
         "W written on the X line"),
        ("\\|Vth\\|", "+30 mV and -30 mV", "alter of delvto on the BSIM4 instance to the value read back plus the "
         "step, positive on an nfet and negative on a pfet", "dvt term of a copied subcircuit"),
        ("u0", "+5 % and -5 %", "alter of mulu0 on the BSIM4 instance to the value read back times the step",
         "mulu0 term of a copied subcircuit")])
    size_notes = sorted({note for found in results.notes.values() for note in found})
    lines += ["", "A step that would take a size into another model card is not run, since the next card is another "
                  "model. The steps below were not run for that reason.", ""]
    lines += [f"- {note}" for note in size_notes] or ["- none"]

    lines += ["", "### 1.2 Sessions", "",
              "Each session prints, before every analysis, the value of each altered instance parameter and the "
              "value it was read back from, and the run is refused where a printed value is missing or differs "
              "from the read-back value plus its step. A `reset` rebuilds the circuit and drops every alter, so "
              "the instance steps run in a session of the netlist as the kit wrote it, with no `reset`, and the L "
              "and W steps in sessions of their own. An X line that carries any parameter takes another model card "
              "where a size lies on the edge of two cards, so W 1.0 um of pfet_01v8_hvt runs there on the card "
              "that ends at 1.0 um, not on the card that starts there. The L and W steps are therefore taken from a nominal of their own session, and the card check below gives the "
              "Ion of that nominal against the netlist as written.", ""]
    body = []
    for key, sweeps in sorted(results.sweeps.items(), key=lambda item: (item[0][1], item[0][2], item[0][0])):
        corner, flavour, width, length = key
        own = sweeps.get(devices.Step(flavour, "nominal", 0.0))
        if own is not None:
            body.append((devices.short(flavour), f"{width:g}", corner_text(corner),
                         f"{(own.ion / sweeps[devices.NOMINAL].ion - 1) * 100:+.4f}"))
    lines += table(("flavour", "W (um)", "corner", "Ion with W and L as parameters, less as written (%)"), body)
    lines += ["", "### 1.3 Immunity searches", "",
              f"Each search tries {devices.HEIGHTS} heights a deck and narrows its bracket to "
              f"{devices.RESOLUTION * 1000:g} mV. The nominal searches start from the whole range up to vdd, and "
              f"the steps start from {devices.SPAN * 1000:g} mV either side of the nominal immunity, which costs "
              "steps and never the answer where the immunity lies outside.", ""]
    lines += probe_section(results) + [""]
    lines += devices_section(results) + [""] + ion_section(results) + [""]
    lines += immunity_section(results) + loss_section(results) + check_section(results, listed)
    lines += ["## 5 Figures", "",
              "The Id-Vg plots of this run are written into `build/reports/`, one a flavour and corner, and are not "
              "committed."]
    lines += [""] + [f"- `{pathlib.Path(path).relative_to(cells.ROOT)}`" for path in figures] + [""]
    return "\n".join(lines)

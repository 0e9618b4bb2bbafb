# ==============================================================================
# library.py
# Whole-library report from signoff's report and reference rows
# ==============================================================================

import datetime
import json
import re
import string

from robustmargin import cells
from robustmargin.studies import reference

TEMPLATE = cells.ROOT / "robustmargin" / "studies" / "templates" / "library.md"
PENDING  = cells.ROOT / "signoff" / "pending"


class LibraryReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def check_lines(report):
    """The status and items of each check of signoff's report."""
    lines = ["| check | status | items passed |", "|---|---|---|"]
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        lines.append(f"| {name} | {check['status'].upper()} | {passed} of {len(items)} |")
    return lines


def dropped_reasons(setting, path=PENDING):
    """{corner: reason} of the corners left out, from their rows on the pending list."""
    found = {}
    for line in path.read_text().splitlines() if path.is_file() else ():
        words = line.split(maxsplit=1)
        match = re.fullmatch(rf"{re.escape(setting.name)}:liberty:([^/]+)/present", words[0]) if words else None
        if match and match[1] in setting.dropped:
            found[match[1]] = words[1].strip() if len(words) > 1 else ""
    missing = [corner for corner in setting.dropped if corner not in found]
    if missing:
        raise LibraryReportError(f"corners {', '.join(missing)} have no Liberty file in {setting.path.name} and no "
                                 f"row {setting.name}:liberty:CORNER/present on the pending list")
    return found


def missed_sentence(judged, dropped):
    missed = [verdict for verdict in judged.values() if not verdict.passed]
    parts = []
    if missed:
        parts.append("The corners below missed the limit of the specification and must be left out: "
                     + ", ".join(f"{verdict.corner} at {verdict.median:.2f} %" for verdict in missed) + ".")
    else:
        parts.append("Every shipped corner that the configuration judges lies within the limit of the specification.")
    if dropped:
        parts.append("The corners left out of the library are listed with the reason that the pending list gives: "
                     + " ".join(f"{corner}: {reason}" for corner, reason in dropped.items()))
    return " ".join(parts)


def extent(cell_count, corner_count):
    def counted(count, word):
        return f"{count} {word}" + ("" if count == 1 else "s")
    return f"{counted(cell_count, 'cell')} at {counted(corner_count, 'corner')}"


def runs_of(setting):
    """The runs named in the tables files of every cell at every judged corner."""
    found = set()
    for corner in setting.judged:
        for cell in setting.cells:
            path = setting.tables(corner, cell)
            if not path.is_file():
                raise LibraryReportError(f"{path} is missing")
            found.add(json.loads(path.read_text())["run"])
    return sorted(found)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def template_text(path=TEMPLATE):
    """The template less its leading comment."""
    if not path.is_file():
        raise LibraryReportError(f"the template {path} is missing")
    text = path.read_text()
    if text.startswith("<!--"):
        text = text[text.index("-->") + 3:].lstrip("\n")
    return text


def render(setting, command, histograms, template=TEMPLATE, pending=PENDING):
    """The report text of a configuration's last signoff run."""
    report = reference.signoff_report(setting.folder)
    by_corner, judged = reference.gather(setting)
    summaries = [entry for corner in sorted(by_corner) for entry in reference.summarise(corner, by_corner[corner])]
    dropped = dropped_reasons(setting, pending)
    written = datetime.datetime.fromtimestamp((setting.folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    near = sum(entry.near_zero for entry in summaries)
    root = setting.root
    fields = {
        "configuration": setting.path.relative_to(root) if setting.path.is_relative_to(root) else setting.path,
        "signoff_time":  written.strftime("%Y-%m-%d at %H:%M UTC"),
        "folder":        root.joinpath(setting.libs[setting.judged[0]]).parent.relative_to(root),
        "runs":          " and ".join(runs_of(setting)),
        "command":       command,
        "extent":        extent(len(setting.cells), len(setting.judged)),
        "verdict":       report["verdict"],
        "checks":        "\n".join(check_lines(report)),
        "missed":        missed_sentence(judged, dropped),
        "corners":       "\n".join(reference.corner_lines(judged, setting)),
        "near_zero":     (f"{near} {'entry' if near == 1 else 'entries'} whose kit value lies within "
                          f"{reference.NEAR_ZERO_PS:g} ps of zero {'is' if near == 1 else 'are'} counted apart."
                          if near else f"No kit value lies within {reference.NEAR_ZERO_PS:g} ps of zero."),
        "classes":       "\n".join(reference.table_lines(summaries)),
        "histograms":    histograms,
    }
    return fill(template_text(template), fields)


def fill(text, fields):
    """The template text with every field filled, where a field with no value is an error."""
    try:
        return string.Template(text).substitute(fields)
    except (KeyError, ValueError) as error:
        raise LibraryReportError(f"the template has a field with no value or a stray $: {error}") from None

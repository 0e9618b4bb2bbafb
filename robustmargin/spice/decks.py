# ==============================================================================
# decks.py
# Deck text from the templates in decks/
# ==============================================================================

import re

from robustmargin import cells, kit
from robustmargin.spice import runner

TEMPLATES = cells.ROOT / "decks"
FIELD     = re.compile(r"\{(\w+)\}")

# The same integration settings as the signoff re-simulation, so that both
# sides differ by the measurement alone
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class DeckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def node(port):
    """The deck's net for a cell port."""
    return SUPPLIES.get(port, port.lower())


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def render(template, corner, fields, build=cells.BUILD):
    """A deck from a template, with the corner's models, supply and temperature."""
    path = TEMPLATES / f"{template}.sp"
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    models = kit.model_file(corner.process, build)
    values = {
        "models":  runner.from_worker(models, build),
        "section": corner.process,
        "temp":    f"{corner.temp:g}",
        "vdd":     f"{corner.vdd:g}",
        "options": OPTIONS,
    } | fields

    def fill(match):
        if match[1] not in values:
            raise DeckError(f"{path.name}: no value for the field {{{match[1]}}}")
        return str(values[match[1]])

    deck = FIELD.sub(fill, path.read_text())
    if not deck.startswith(str(fields.get("title", "\0"))):
        raise DeckError(f"{path.name}: the first line must be the title")

    # ngspice runs a deck without .temp at 27 C, so a missing line is an error
    temperatures = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", deck)
    if len(temperatures) != 1:
        raise DeckError(f"{path.name}: the deck needs one .temp line, and has {len(temperatures)}")
    return deck


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.9g}"


def alter_pwl(source, points):
    pairs = " ".join(f"{number(time)} {number(volts)}" for time, volts in points)
    return f"alter @{source}[pwl] = [ {pairs} ]"


def alter_value(device, value):
    return f"alter {device} = {number(value)}"


def transient(stop, maximum_step):
    return f"tran {number(maximum_step)} {number(stop)} 0 {number(maximum_step)}"


def write(rawfile, vectors):
    return f"write {rawfile} {' '.join(vectors)}"

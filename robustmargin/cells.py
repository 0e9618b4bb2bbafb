# ==============================================================================
# cells.py
# Cell table of the characterised library
# ==============================================================================

import dataclasses
import pathlib
import re
import tomllib

KIT_LIBRARY = "sky130_fd_sc_hd"
PREFIX      = KIT_LIBRARY + "__"
ROOT        = pathlib.Path(__file__).resolve().parent.parent
BUILD       = ROOT / "build"
GRIDS       = pathlib.Path(__file__).resolve().parent / "grids.toml"
CORNER      = re.compile(r"(tt|ss|ff)_n?\d+C_\dv\d\d")


class CellError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name:     str
    inputs:   tuple
    output:   str
    function: str
    role:     str
    enable:   str = ""

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    @property
    def three_state(self):
        """Liberty's three_state condition of the output, empty for an output that always drives."""
        if not self.enable:
            return ""
        return self.enable[1:] if re.fullmatch(r"![A-Za-z_]\w*", self.enable) else f"!({self.enable})"

    @property
    def drive(self):
        """The drive strength in the kit's cell name, 1 for a unit cell."""
        return int(self.name.rpartition("_")[2])


# ------------------------------------------------------------------------------
# The eight cells of the plan
# ------------------------------------------------------------------------------

# Functions use Liberty's operators. The enable of ebufn_2 is active low, so
# its output is three-state while TE_B is high.
CELLS = {cell.name: cell for cell in (
    Cell(PREFIX + "a2111oi_1", ("A1", "A2", "B1", "C1", "D1"), "Y", "!((A1&A2)|B1|C1|D1)", "specification"),
    Cell(PREFIX + "mux2i_2",   ("A0", "A1", "S"),              "Y", "!((A0&!S)|(A1&S))",   "specification"),
    Cell(PREFIX + "xnor2_1",   ("A", "B"),                     "Y", "!(A^B)",              "specification"),
    Cell(PREFIX + "o21ai_2",   ("A1", "A2", "B1"),             "Y", "!((A1|A2)&B1)",       "specification"),
    Cell(PREFIX + "ebufn_2",   ("A", "TE_B"),                  "Z", "A",                   "specification", "!TE_B"),
    Cell(PREFIX + "buf_8",     ("A",),                         "X", "A",                   "specification"),
    Cell(PREFIX + "inv_1",     ("A",),                         "Y", "!A",                  "support"),
    Cell(PREFIX + "nand2_1",   ("A", "B"),                     "Y", "!(A&B)",              "support"),
)}

# Cells whose timing is built so far, in the order the library lists them.
# BUILT is the main library, which the CI job builds and signs off; ebufn_2 is
# built into separate libraries only, such as the release, because the CI job
# is at its time budget.
BUILT   = tuple(PREFIX + short for short in ("inv_1", "nand2_1", "o21ai_2", "buf_8", "a2111oi_1", "mux2i_2", "xnor2_1"))
RELEASE = BUILT + (PREFIX + "ebufn_2",)


def built(separate):
    """The cells built into the main library, or into a separate one such as the release."""
    return RELEASE if separate else BUILT


def cell(name):
    """The table entry of a cell, by full or short name."""
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in CELLS:
        raise CellError(f"{name} is not a cell of the plan")
    return CELLS[full]


# ------------------------------------------------------------------------------
# Refined index lists
# ------------------------------------------------------------------------------

def grids(path=GRIDS):
    """{(cell, corner): (slews, loads)} in ns and pF, as committed."""
    if not path.is_file():
        raise ValueError(f"the grid file {path} is missing")
    found = {}
    for key, entry in tomllib.loads(path.read_text()).items():
        name, _, corner = key.partition("@")
        if PREFIX + name not in CELLS or not CORNER.fullmatch(corner) or set(entry) != {"slews", "loads"}:
            raise ValueError(f"{path.name}: entry {key} needs CELL@CORNER of a known cell, with slews and loads")
        axes = tuple(tuple(entry[axis]) for axis in ("slews", "loads"))
        for axis in axes:
            if len(axis) < 2 or axis[0] <= 0 or any(low >= high for low, high in zip(axis, axis[1:])):
                raise ValueError(f"{path.name}: entry {key} needs rising, positive index lists")
        found[PREFIX + name, corner] = axes
    return found

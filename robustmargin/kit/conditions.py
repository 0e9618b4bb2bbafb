# ==============================================================================
# conditions.py
# Shipped and new corners, with their shipped headers
# ==============================================================================

import dataclasses
import functools
import pathlib
import re

from robustmargin.cells import KIT_LIBRARY
from robustmargin.kit import headers, syntax
from robustmargin.kit.folders import KitError, _library_folder


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

EXTRAPOLATION    = "model extrapolation"
HEADER_TOLERANCE = 1e-6


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    shipped: bool
    note:    str

    @property
    def extrapolated(self):
        return self.note == EXTRAPOLATION


NEW_CORNERS = (
    Corner("ss_125C_1v60", "ss", 1.60, 125.0, False, "hot low-voltage corner"),
    Corner("ss_150C_1v60", "ss", 1.60, 150.0, False, EXTRAPOLATION),
)


def _corner_pattern(library):
    return re.compile(re.escape(library) + r"__((tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d))(_ccsnoise)?\.lib")


def _check_corner_header(settings, path, library, name, vdd, temp):
    """Compare a header with the values its file name gives."""
    if settings.library != f"{library}__{name}":
        raise KitError(f"{path}: library group is named {settings.library}, not {library}__{name}")

    conditions = settings.operating_conditions
    group = f"operating_conditions {conditions['name']}"
    pairs = (
        ("nom_voltage",               settings.nominal["voltage"],     vdd),
        ("nom_temperature",           settings.nominal["temperature"], temp),
        (f"voltage of {group}",       conditions["voltage"],           vdd),
        (f"temperature of {group}",   conditions["temperature"],       temp),
    )
    for label, found, expected in pairs:
        if abs(found - expected) > HEADER_TOLERANCE:
            raise KitError(f"{path}: {label} is {found:g}, but the file name gives {expected:g}")


def _shipped_header(path):
    """The header of a shipped Liberty file, parsed once a process for each text its head holds."""
    return _header_of(str(path), headers._head(path))


@functools.cache
def _header_of(path, head):
    return headers._conventions(syntax._parse(head, pathlib.Path(path), header=True), pathlib.Path(path))


def _shipped(library, root):
    """Shipped corners by name, each with its Liberty files."""
    folder = _library_folder(library, root) / "lib"
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise KitError(f"{folder}: no Liberty files")

    # Read each file name
    pattern = _corner_pattern(library)
    found = {}
    for path in files:
        match = pattern.fullmatch(path.name)
        if match is None:
            raise KitError(f"{path}: file name does not give a corner of {library}")
        name, process, minus, degrees, volts, hundredths, noise = match.groups()
        vdd = float(f"{volts}.{hundredths}")
        temp = -float(degrees) if minus else float(degrees)

        # Cross-check its header
        _check_corner_header(_shipped_header(path), path, library, name, vdd, temp)
        entry = found.setdefault(name, {"values": (process, vdd, temp), "files": []})
        entry["files"].append((noise is not None, path))

    # Fold in the ccsnoise copies
    shipped = {}
    for name, entry in found.items():
        files = [path for noise, path in sorted(entry["files"])]
        noise = any(noise for noise, path in entry["files"])
        note = "ccsnoise view also shipped" if noise else ""
        shipped[name] = (Corner(name, *entry["values"], True, note), files)
    return shipped


def _shipped_file(corner_name, library, root):
    shipped = _shipped(library, root)
    if corner_name not in shipped:
        raise KitError(f"{corner_name} is not a shipped corner of {library}")
    return shipped[corner_name][1][0]


def shipped_corners(library=KIT_LIBRARY, root=None):
    """Shipped corners, sorted by name."""
    shipped = _shipped(library, root)
    return [shipped[name][0] for name in sorted(shipped)]


def corners(library=KIT_LIBRARY, root=None):
    """Shipped corners, then the project's new ones."""
    shipped = shipped_corners(library, root)
    names = {entry.name for entry in shipped}
    for entry in NEW_CORNERS:
        if entry.name in names:
            raise KitError(f"new corner {entry.name} is also shipped by the kit")
    return shipped + list(NEW_CORNERS)


def _named_corner(name, library, root):
    for entry in corners(library, root):
        if entry.name == name:
            return entry
    raise KitError(f"{name} is not a corner of {library}")


def corner(name, library=KIT_LIBRARY, root=None):
    """One corner, shipped or new, by name."""
    return _named_corner(name, library, root)


def nearest_shipped(corner, library=KIT_LIBRARY, root=None):
    """The shipped corner whose header conventions a corner takes."""
    target = _named_corner(corner, library, root) if isinstance(corner, str) else corner
    shipped = shipped_corners(library, root)
    for entry in shipped:
        if entry.name == target.name:
            return entry

    # Same process and vdd, nearest temperature
    candidates = [entry for entry in shipped
                  if entry.process == target.process and abs(entry.vdd - target.vdd) <= HEADER_TOLERANCE]
    if not candidates:
        raise KitError(f"no shipped corner of {library} has process {target.process} at {target.vdd:.2f} V")
    candidates.sort(key=lambda entry: abs(entry.temp - target.temp))
    if len(candidates) > 1 and abs(candidates[0].temp - target.temp) == abs(candidates[1].temp - target.temp):
        raise KitError(f"{candidates[0].name} and {candidates[1].name} are equally near to {target.name}")
    return candidates[0]


# ------------------------------------------------------------------------------
# Shipped headers
# ------------------------------------------------------------------------------

def header(corner_name, library=KIT_LIBRARY, root=None):
    """The header of a shipped corner."""
    return _shipped_header(_shipped_file(corner_name, library, root))

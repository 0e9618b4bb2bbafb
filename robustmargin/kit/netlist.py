# ==============================================================================
# netlist.py
# Reader and writer of the kit's cell subcircuits
# ==============================================================================

import dataclasses
import decimal
import os
import pathlib
import re
import tempfile

from robustmargin.cells import BUILD

KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RULE        = "* " + "=" * 78

SUFFIXES = {
    "t":   decimal.Decimal("1e12"),
    "g":   decimal.Decimal("1e9"),
    "meg": decimal.Decimal("1e6"),
    "k":   decimal.Decimal("1e3"),
    "mil": decimal.Decimal("25.4e-6"),
    "m":   decimal.Decimal("1e-3"),
    "u":   decimal.Decimal("1e-6"),
    "n":   decimal.Decimal("1e-9"),
    "p":   decimal.Decimal("1e-12"),
    "f":   decimal.Decimal("1e-15"),
    "a":   decimal.Decimal("1e-18"),
}

NUMBER    = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^=]+)")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def spice_decimal(text):
    """Exact value of a SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"'{text}' is not a SPICE number")
    mantissa, suffix = match.groups()
    value = decimal.Decimal(mantissa)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


# ------------------------------------------------------------------------------
# Devices and subcircuits
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    name:       str
    drain:      str
    gate:       str
    source:     str
    bulk:       str
    model:      str
    parameters: tuple

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def value(self, key):
        """Exact value of parameter key, looked up regardless of case."""
        found = [text for name, text in self.parameters if name.lower() == key.lower()]
        if len(found) != 1:
            raise NetlistError(f"device {self.name} has {len(found)} '{key}' parameters, needs one")
        try:
            return spice_decimal(found[0])
        except NetlistError as error:
            raise NetlistError(f"device {self.name} parameter {key}: {error}") from None

    # The kit's models set .option scale=1.0u, so w=650000u (0.65 in SPICE
    # units) is 0.65 um. The number read is therefore the size in um.
    @property
    def width_um(self):
        return float(self.value("w"))

    @property
    def length_um(self):
        return float(self.value("l"))


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name:    str
    ports:   tuple
    devices: tuple


# ------------------------------------------------------------------------------
# Kit file
# ------------------------------------------------------------------------------

def kit_netlist_path():
    """The kit's netlist of sky130_fd_sc_hd."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit netlist cannot be found")
    path = pathlib.Path(root) / KIT_NETLIST
    if not path.is_file():
        raise NetlistError(f"kit netlist {path} does not exist")
    return path


# ------------------------------------------------------------------------------
# File text
# ------------------------------------------------------------------------------

_CACHE = {}


def _logical_lines(path):
    """Lines of path with continuations joined, and subcircuit starts."""
    try:
        status = path.stat()
        stamp  = (status.st_ino, status.st_mtime_ns, status.st_size)
    except OSError as error:
        raise NetlistError(f"netlist {path} cannot be read: {error.strerror}") from None

    # The cached text is dropped when the file's inode, time or size changes,
    # so a netlist replaced during a session is read again.
    cached = _CACHE.get(path)
    if cached is not None and cached[0] == stamp:
        return cached[1]

    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: byte {error.start} is not UTF-8") from None
    except OSError as error:
        raise NetlistError(f"netlist {path} cannot be read: {error.strerror}") from None

    # Continuations joined
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: line {number}: continuation with no line before it")
            first, before = lines[-1]
            lines[-1] = (first, before + " " + line[1:])
        else:
            lines.append((number, line))

    # Subcircuit starts
    starts = {}
    for index, (_, line) in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            starts.setdefault(fields[1], []).append(index)

    _CACHE[path] = (stamp, (lines, starts))
    return lines, starts


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _device(fields, path, number):
    """Device of one X line, checked."""
    where = f"{path}: line {number}"
    nodes = [field for field in fields if "=" not in field]
    if len(nodes) != 6 or fields[:6] != nodes:
        raise NetlistError(f"{where}: expected X line of 4 nodes, a model and key=value parameters")

    parameters = []
    for field in fields[6:]:
        match = PARAMETER.fullmatch(field)
        if match is None:
            raise NetlistError(f"{where}: '{field}' is not a key=value parameter")
        parameters.append(match.groups())

    keys = [key.lower() for key, _ in parameters]
    if len(set(keys)) != len(keys):
        raise NetlistError(f"{where}: a parameter is given twice")

    device = Device(*fields[:6], tuple(parameters))
    try:
        device.value("w")
        device.value("l")
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None
    return device


def read(cell, path=None):
    """Subcircuit of cell as written in the netlist at path."""
    path          = kit_netlist_path() if path is None else pathlib.Path(path)
    lines, starts = _logical_lines(path)

    # Subcircuit line
    found = starts.get(cell, [])
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if len(found) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in found)
        raise NetlistError(f"{path}: subcircuit {cell} is defined on lines {numbers}")
    number, line = lines[found[0]]
    ports = tuple(line.split()[2:])
    if any("=" in port for port in ports):
        raise NetlistError(f"{path}: line {number}: subcircuit parameters are not supported")

    # Device lines up to .ends
    devices = []
    for number, line in lines[found[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            if fields[1:] not in ([], [cell]):
                raise NetlistError(f"{path}: line {number}: '{line.strip()}' does not end {cell}")
            break
        if fields[0][0] not in "Xx":
            raise NetlistError(f"{path}: line {number}: '{line.strip()}' is not a device line")
        devices.append(_device(fields, path, number))
    else:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")

    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: subcircuit {cell} names a device twice")
    return Subcircuit(cell, ports, tuple(devices))


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def emit(subcircuit):
    """SPICE text of subcircuit, written from its parsed fields."""
    lines = [
        RULE,
        f"* {subcircuit.name}.spice",
        "* Generated by robustmargin/kit/netlist.py from the kit's netlist",
        f"* $PDK_ROOT/{KIT_NETLIST}",
        RULE,
        "",
        " ".join((".subckt", subcircuit.name) + tuple(subcircuit.ports)),
    ]
    for device in subcircuit.devices:
        fields = (device.name, *device.nodes, device.model)
        fields += tuple(f"{key}={text}" for key, text in device.parameters)
        if any(not field or len(field.split()) != 1 for field in fields):
            raise NetlistError(f"device {device.name} of {subcircuit.name} has an empty or spaced field")
        lines.append(" ".join(fields))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def replace_file(target, text):
    """Write text to target through a temporary name in the same folder, so the rename is atomic."""
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    return target


def write(cell, folder=None):
    """Write the kit's subcircuit of cell to folder/CELL.spice."""
    folder = BUILD / "netlists" if folder is None else pathlib.Path(folder)
    return replace_file(folder / f"{cell}.spice", emit(read(cell)))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def devices_equal(a, b):
    """Differences between subcircuits a and b, device by device."""
    # Name and ports
    differences = []
    if a.name != b.name:
        differences.append(f"subcircuit name {a.name} and {b.name}")
    if tuple(a.ports) != tuple(b.ports):
        differences.append(f"ports {' '.join(a.ports)} and {' '.join(b.ports)}")
    if len(a.devices) != len(b.devices):
        differences.append(f"{len(a.devices)} and {len(b.devices)} devices")

    # Device by device
    for first, second in zip(a.devices, b.devices):
        label = first.name if first.name == second.name else f"{first.name}/{second.name}"
        if first.name != second.name:
            differences.append(f"{label}: name {first.name} and {second.name}")
        if first.nodes != second.nodes:
            differences.append(f"{label}: nodes {' '.join(first.nodes)} and {' '.join(second.nodes)}")
        if first.model != second.model:
            differences.append(f"{label}: model {first.model} and {second.model}")
        for key, size in (("w", "width"), ("l", "length")):
            if first.value(key) != second.value(key):
                differences.append(f"{label}: {size} {first.value(key)} and {second.value(key)}")
        others = [[(key, text) for key, text in device.parameters if key.lower() not in ("w", "l")]
                  for device in (first, second)]
        if others[0] != others[1]:
            differences.append(f"{label}: parameters {others[0]} and {others[1]}")

    # Devices past the shorter list
    for device in a.devices[len(b.devices):]:
        differences.append(f"{device.name}: only in the first")
    for device in b.devices[len(a.devices):]:
        differences.append(f"{device.name}: only in the second")
    return differences


# ------------------------------------------------------------------------------
# Device flavours
# ------------------------------------------------------------------------------

def flavours(cells):
    """{model: sorted unique (width_um, length_um)} over the kit's cells."""
    found = {}
    for cell in cells:
        for device in read(cell).devices:
            found.setdefault(device.model, set()).add((device.width_um, device.length_um))
    return {model: tuple(sorted(sizes)) for model, sizes in sorted(found.items())}

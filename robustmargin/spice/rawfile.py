# ==============================================================================
# rawfile.py
# Reader of ngspice binary rawfiles
# ==============================================================================

import dataclasses
import math
import pathlib
import re

import numpy as np


COUNT          = re.compile(r"[0-9]+")
REQUIRED_KEYS  = ("Title", "Date", "Plotname", "Flags", "No. Variables",
                  "No. Points")
SINGLE_KEYS    = REQUIRED_KEYS + ("Dimensions",)
REPEATED_KEYS  = ("Command", "Option")
KIND_FLAGS     = ("real", "complex")
PADDING_FLAGS  = ("padded", "unpadded")
VARIABLE_EXTRA = ("min", "max", "color", "grid", "plot", "dims")


class RawfileError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    title:    str
    date:     str
    plotname: str
    flags:    str
    names:    list
    types:    list
    vectors:  dict
    points:   int
    path:     str = ""

    def __getitem__(self, name):
        if name not in self.vectors:
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no "
                           f"vector '{name}' (vectors: "
                           f"{', '.join(self.names)})")
        return self.vectors[name]


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

class _Header:
    """Line cursor over the text header of one plot."""

    def __init__(self, data, offset, path, number):
        self.data   = data
        self.offset = offset
        self.path   = path
        self.number = number
        self.line   = 0

    def fail(self, message):
        raise RawfileError(f"{self.path}: plot {self.number}, header line "
                           f"{self.line}: {message}")

    def next_line(self, expected):
        end = self.data.find(b"\n", self.offset)
        if end < 0:
            self.line += 1
            self.fail(f"file ends where {expected} was expected")
        raw = self.data[self.offset:end]
        self.offset = end + 1
        self.line  += 1
        try:
            return raw.decode("utf-8")
        except UnicodeDecodeError:
            self.fail(f"not a text line where {expected} was expected: "
                      f"{raw[:40]!r}")


def _count(header, key, value):
    if not COUNT.fullmatch(value):
        header.fail(f"'{key}' is not a count: '{value}'")
    return int(value)


def _dimensions(header, text):
    fields = text.split(",")
    if not all(COUNT.fullmatch(field) for field in fields):
        header.fail(f"dimensions are not counts: '{text}'")
    return [int(field) for field in fields]


def _flags(header, value):
    words   = value.split()
    kinds   = [word for word in words if word in KIND_FLAGS]
    unknown = [word for word in words
               if word not in KIND_FLAGS + PADDING_FLAGS]
    if unknown:
        header.fail(f"unknown flag '{unknown[0]}'")
    if len(kinds) != 1:
        header.fail(f"flags must name one of real or complex: '{value}'")
    return kinds[0] == "complex", "unpadded" not in words


def _value(header, key, value):
    if key in ("No. Variables", "No. Points"):
        number = _count(header, key, value)
        if key == "No. Variables" and number == 0:
            header.fail("'No. Variables: 0'")
        return number
    if key == "Flags":
        return (value,) + _flags(header, value)
    if key == "Dimensions":
        return _dimensions(header, value)
    return value


def _variable(header, text, index, points):
    fields = text.split()
    if len(fields) < 3:
        header.fail(f"variable line needs an index, a name and a type: "
                    f"'{text}'")
    if not COUNT.fullmatch(fields[0]) or int(fields[0]) != index:
        header.fail(f"variable index '{fields[0]}' where {index} was "
                    f"expected")

    length = points
    for extra in fields[3:]:
        key, equals, value = extra.partition("=")
        if not equals or key not in VARIABLE_EXTRA:
            header.fail(f"unknown variable attribute '{extra}'")
        if key == "dims":
            length = math.prod(_dimensions(header, value))
    if length > points:
        header.fail(f"variable '{fields[1]}' holds {length} points, more "
                    f"than the plot's {points}")
    return fields[1], fields[2], length


def _read_header(header):
    values = {}
    first  = True

    # Plot lines up to Variables
    while True:
        text = header.next_line("a header line")
        key, colon, value = text.partition(":")
        value = value.removeprefix(" ")
        if first and key != "Title":
            header.fail(f"expected 'Title:' at the start of a plot, found "
                        f"{text[:40]!r}")
        first = False

        if not colon:
            header.fail(f"unknown header line {text[:40]!r}")
        elif key == "Variables":
            if value:
                header.fail(f"unexpected text after 'Variables:': '{value}'")
            break
        elif key == "Values":
            header.fail("ASCII rawfile ('Values:'); write it with "
                        "'set filetype=binary'")
        elif key == "Binary":
            header.fail("'Binary:' before 'Variables:'")
        elif key in SINGLE_KEYS:
            if key in values:
                header.fail(f"second '{key}:' line")
            values[key] = _value(header, key, value)
        elif key not in REPEATED_KEYS:
            header.fail(f"unknown header line {text[:40]!r}")

    missing = [key for key in REQUIRED_KEYS if key not in values]
    if missing:
        header.fail(f"'Variables:' reached without '{missing[0]}:'")

    count      = values["No. Variables"]
    points     = values["No. Points"]
    dimensions = values.get("Dimensions", [points])
    flags, is_complex, padded = values["Flags"]
    if math.prod(dimensions) != points:
        header.fail(f"dimensions {','.join(map(str, dimensions))} do not "
                    f"hold {points} points")

    # Variable lines
    names, types, lengths = [], [], []
    for index in range(count):
        text = header.next_line("a variable line")
        if not text[:1].isspace():
            header.fail(f"{index} variable lines found, 'No. Variables' "
                        f"says {count}")
        name, kind, length = _variable(header, text, index, points)
        if name in names:
            header.fail(f"second variable named '{name}'")
        names.append(name)
        types.append(kind)
        lengths.append(length)

    # Data marker
    text = header.next_line("'Binary:'")
    if text[:1].isspace():
        header.fail(f"more variable lines than 'No. Variables: {count}'")
    if text == "Values:":
        header.fail("ASCII rawfile ('Values:'); write it with "
                    "'set filetype=binary'")
    if text != "Binary:":
        header.fail(f"expected 'Binary:', found {text[:40]!r}")

    return dict(title=values["Title"], date=values["Date"],
                plotname=values["Plotname"], flags=flags,
                names=names, types=types, lengths=lengths, points=points,
                is_complex=is_complex, padded=padded)


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def _read_data(header, fields):
    points  = fields["points"]
    lengths = np.array(fields["lengths"], dtype=np.int64)
    dtype   = np.dtype("<c16") if fields["is_complex"] else np.dtype("<f8")

    # Which values each row holds
    # An unpadded plot leaves out the rows past a short vector's end.
    if fields["padded"]:
        present = np.ones((points, lengths.size), dtype=bool)
    else:
        present = np.arange(points)[:, None] < lengths[None, :]
    count = int(present.sum())

    # Values
    size      = count * dtype.itemsize
    available = len(header.data) - header.offset
    if available < size:
        raise RawfileError(f"{header.path}: plot {header.number} is cut off: "
                           f"the header promises {size} data bytes, "
                           f"{available} follow 'Binary:'")
    flat = np.frombuffer(header.data, dtype=dtype, count=count,
                         offset=header.offset)
    header.offset += size

    table = np.zeros(present.shape, dtype=dtype.newbyteorder("="))
    table[present] = flat

    vectors = {}
    for column, (name, length) in enumerate(zip(fields["names"], lengths)):
        vectors[name] = np.ascontiguousarray(table[:length, column])
    return vectors


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read(path):
    """All plots of a binary rawfile, in file order."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawfileError(f"{path}: cannot read ({error.strerror})") \
            from error
    if not data:
        raise RawfileError(f"{path}: empty file")

    plots  = []
    offset = 0
    while offset < len(data):
        if plots and not data.startswith(b"Title:", offset):
            raise RawfileError(f"{path}: {len(data) - offset} bytes after "
                               f"plot {len(plots)} are not another plot")
        header  = _Header(data, offset, path, len(plots) + 1)
        fields  = _read_header(header)
        vectors = _read_data(header, fields)
        plots.append(Plot(title=fields["title"], date=fields["date"],
                          plotname=fields["plotname"], flags=fields["flags"],
                          names=fields["names"], types=fields["types"],
                          vectors=vectors, points=fields["points"],
                          path=str(path)))
        offset = header.offset
    return plots


def read_one(path):
    """The single plot of a binary rawfile."""
    plots = read(path)
    if len(plots) != 1:
        raise RawfileError(f"{path}: {len(plots)} plots where one was "
                           f"expected")
    return plots[0]

# ==============================================================================
# syntax.py
# Reader of Liberty syntax in the kit's files
# ==============================================================================

import dataclasses
import re

from robustmargin.kit.folders import KitError


# ------------------------------------------------------------------------------
# Liberty syntax
# ------------------------------------------------------------------------------

_TOKEN = re.compile(r"""
      (?P<blank>   [ \t\r\f]+ | \\\r?\n )
    | (?P<newline> \n )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  "(?:[^"\\\n]|\\.)*" )
    | (?P<word>    [A-Za-z0-9_.+\-!&|^*'\[\]$%<>=#@~]+ )
    | (?P<mark>    [(){}:;,] )
""", re.VERBOSE | re.DOTALL)


@dataclasses.dataclass
class Attribute:
    name:   str
    kind:   str
    values: tuple
    line:   int
    lines:  tuple


@dataclasses.dataclass
class Group:
    name:      str
    arguments: tuple
    line:      int
    children:  list = dataclasses.field(default_factory=list)

    def attributes(self, name, kind="simple"):
        return [item for item in self.children
                if isinstance(item, Attribute) and item.name == name and item.kind == kind]

    def groups(self, name):
        return [item for item in self.children if isinstance(item, Group) and item.name == name]


def _tokens(text, path, offset, line):
    """Words, strings and marks with their line numbers."""
    position = offset
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            shown = text[position:position + 24].split("\n")[0]
            raise KitError(f"{path}: line {line}: cannot parse {shown!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            yield kind, re.sub(r"\\\r?\n", "", value[1:-1]), line
        elif kind in ("word", "mark"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


class _Reader:
    def __init__(self, text, path, offset, line):
        self.path   = path
        self.stream = _tokens(text, path, offset, line)
        self.line   = line

    def take(self, start=None):
        """The next token; the end of the text is an error after start."""
        token = next(self.stream, None)
        if token is not None:
            self.line = token[2]
        elif start is not None:
            raise KitError(f"{self.path}: line {start}: text ends inside a statement")
        return token

    def error(self, line, message):
        return KitError(f"{self.path}: line {line}: {message}")


def _is_mark(token, mark):
    return token[0] == "mark" and token[1] == mark


def _statement(reader, token):
    """One attribute, or the head of a group."""
    kind, name, line = token
    if kind != "word":
        raise reader.error(line, f"expected an attribute or group name, found {name!r}")
    mark = reader.take(line)

    # Simple attribute
    if _is_mark(mark, ":"):
        value = reader.take(line)
        if value[0] not in ("word", "string"):
            raise reader.error(line, f"{name} has no value")
        if not _is_mark(reader.take(line), ";"):
            raise reader.error(line, f"{name} does not end with a semicolon")
        return Attribute(name, "simple", (value[1],), line, (value[2],))
    if not _is_mark(mark, "("):
        raise reader.error(line, f"expected ':' or '(' after {name}, found {mark[1]!r}")

    # Argument list
    values = []
    lines = []
    token = reader.take(line)
    while not _is_mark(token, ")"):
        if token[0] not in ("word", "string"):
            raise reader.error(token[2], f"unexpected {token[1]!r} in the arguments of {name}")
        values.append(token[1])
        lines.append(token[2])
        token = reader.take(line)
        if _is_mark(token, ","):
            token = reader.take(line)
        elif not _is_mark(token, ")"):
            raise reader.error(token[2], f"arguments of {name} must be separated by commas")

    # Complex attribute or group
    after = reader.take(line)
    if _is_mark(after, ";"):
        return Attribute(name, "complex", tuple(values), line, tuple(lines))
    if _is_mark(after, "{"):
        return Group(name, tuple(values), line)
    raise reader.error(line, f"{name}(...) must be followed by ';' or '{{'")


def _parse(text, path, offset=0, line=1, header=False):
    """One group from offset on, or a library header up to its first cell."""
    reader = _Reader(text, path, offset, line)
    stack = []
    while True:
        token = reader.take()

        # End of text
        if token is None:
            if header:
                raise KitError(f"{path}: line {reader.line}: header ends before the first cell group")
            if not stack:
                raise KitError(f"{path}: line {line}: no group found")
            raise KitError(f"{path}: line {stack[0].line}: group {stack[0].name} is not closed")

        # Closing brace
        if _is_mark(token, "}"):
            if not stack:
                raise KitError(f"{path}: line {token[2]}: closing brace has no open group")
            if header and len(stack) == 1:
                raise KitError(f"{path}: line {token[2]}: library group closes before the first cell")
            group = stack.pop()
            if not stack:
                return group
            continue

        # Attribute or group
        item = _statement(reader, token)
        if not stack:
            if not isinstance(item, Group) or (header and item.name != "library"):
                expected = "a library group" if header else "a group"
                raise KitError(f"{path}: line {item.line}: expected {expected}, found {item.name}")
            stack.append(item)
            continue
        if header and isinstance(item, Group) and item.name == "cell":
            if len(stack) > 1:
                raise KitError(f"{path}: line {stack[-1].line}: group {stack[-1].name} "
                               f"is not closed before the first cell at line {item.line}")
            return stack[0]
        stack[-1].children.append(item)
        if isinstance(item, Group):
            stack.append(item)


# ------------------------------------------------------------------------------
# Attribute values
# ------------------------------------------------------------------------------

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _number(text, path, line, what):
    if not _NUMBER.fullmatch(text):
        raise KitError(f"{path}: line {line}: {what} is not a number: {text!r}")
    return float(text)


def _numbers(attribute, path):
    """The float list of a one-string complex attribute."""
    if len(attribute.values) != 1:
        raise KitError(f"{path}: line {attribute.line}: {attribute.name} must hold one quoted list")
    return tuple(_number(text.strip(), path, attribute.line, attribute.name)
                 for text in attribute.values[0].split(","))


def _increasing(values, path, attribute):
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{path}: line {attribute.line}: {attribute.name} must rise through two or more values")
    return values


def _single(group, name, path, kind="simple"):
    """The single attribute of that name in a group."""
    found = group.attributes(name, kind)
    if len(found) != 1:
        count = "no" if not found else "more than one"
        raise KitError(f"{path}: line {group.line}: {group.name} ({', '.join(group.arguments)}) has {count} {name}")
    return found[0]


def _simple_number(group, name, path):
    attribute = _single(group, name, path)
    return _number(attribute.values[0], path, attribute.line, name)


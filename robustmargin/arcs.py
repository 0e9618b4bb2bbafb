# ==============================================================================
# arcs.py
# Timing arcs and side states from cell functions
# ==============================================================================

import dataclasses
import itertools
import re

from robustmargin import cells


class FunctionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
BINARY = {"|": 1, "+": 1, "^": 2, "&": 3, "*": 3}


def parse(text):
    """An expression tree of Liberty's operators, as nested tuples."""
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if other and other not in "!()|+^&*":
            raise FunctionError(f"{text!r}: unknown character {other!r}")
        tokens.append(("name", name) if name else ("constant", int(constant)) if constant else ("operator", other))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        kind, value = peek()
        if kind == "end":
            raise FunctionError(f"{text!r}: an operand is missing")
        take()
        if (kind, value) == ("operator", "!"):
            return ("not", unary())
        if (kind, value) == ("operator", "("):
            tree = binary(1)
            if peek() != ("operator", ")"):
                raise FunctionError(f"{text!r}: a parenthesis is not closed")
            take()
            return tree
        if kind in ("name", "constant"):
            return (kind, value)
        raise FunctionError(f"{text!r}: an operand is missing")

    def binary(least):
        tree = unary()
        while True:
            kind, value = peek()
            if kind != "operator" or value not in BINARY or BINARY[value] < least:
                return tree
            take()
            right = binary(BINARY[value] + 1)
            tree = ({"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}[value], tree, right)

    tree = binary(1)
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def names(tree):
    """The pin names an expression reads."""
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise FunctionError(f"no level given for {tree[1]}")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SideState:
    levels: tuple

    @property
    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels) or "none"

    @property
    def label(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) or "alone"

    @property
    def when(self):
        """The state as a Liberty condition, such as A1&!A2."""
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)


@dataclasses.dataclass(frozen=True)
class Arc:
    cell:        str
    related:     str
    output:      str
    sense:       str
    side_states: tuple

    @property
    def name(self):
        return f"{self.related}-{self.output}"

    @property
    def key(self):
        return f"{self.related}-{self.output}~{self.sense.split('_')[0]}"

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


def side_states(cell, pin):
    """{sense: [SideState]} of one input, in counting order of the other inputs."""
    tree = parse(cell.function)
    enable = parse(cell.enable) if cell.enable else ("constant", 1)
    others = [name for name in cell.inputs if name != pin]
    unknown = (names(tree) | names(enable)) - set(cell.inputs)
    if unknown:
        raise FunctionError(f"{cell.name}: the function reads {sorted(unknown)}, which are not inputs")
    found = {"positive_unate": [], "negative_unate": []}
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low, high = ({**levels, pin: level} for level in (0, 1))
        if not (evaluate(enable, low) and evaluate(enable, high)):
            continue
        before, after = evaluate(tree, low), evaluate(tree, high)
        if before != after:
            sense = "positive_unate" if after > before else "negative_unate"
            found[sense].append(SideState(tuple(levels.items())))
    return {sense: states for sense, states in found.items() if states}


def arcs(cell):
    """Every combinational arc of a cell, one for each sense of each input."""
    found = []
    for pin in cell.inputs:
        for sense, states in side_states(cell, pin).items():
            found.append(Arc(cell.name, pin, cell.output, sense, tuple(states)))
    return found


def timing_sense(cell, pin):
    """Liberty's timing_sense of a pin, non_unate where both senses occur."""
    senses = side_states(cell, pin)
    return next(iter(senses)) if len(senses) == 1 else "non_unate"


def by_name(name):
    return arcs(cells.cell(name))


# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Group:
    """One arc under one side state, written as one timing group."""
    arc:         Arc
    side:        SideState
    conditional: bool

    @property
    def when(self):
        """The group's condition, empty for a pin with one side state."""
        return self.side.when if self.conditional else ""

    @property
    def key(self):
        return self.arc.key + (f"[{self.when}]" if self.conditional else "")


def groups(cell):
    """Every timing group of a cell: a pin with several side states gets one group for each."""
    found = []
    for pin in cell.inputs:
        senses = side_states(cell, pin)
        conditional = sum(len(states) for states in senses.values()) > 1
        for sense, states in senses.items():
            arc = Arc(cell.name, pin, cell.output, sense, tuple(states))
            found += [Group(arc, side, conditional) for side in states]
    return found


def state_of(cell, pin, when):
    """The side state of a pin that a Liberty condition names, or its one state for no condition."""
    states = [side for found in side_states(cell, pin).values() for side in found]
    if not when:
        if len(states) != 1:
            raise FunctionError(f"{cell.name} pin {pin} has {len(states)} side states, so each group needs a when")
        return states[0]
    for side in states:
        if side.when == when.replace(" ", ""):
            return side
    raise FunctionError(f"{cell.name} pin {pin}: when {when!r} names none of its side states "
                        f"({', '.join(side.when for side in states)})")

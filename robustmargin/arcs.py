# ==============================================================================
# arcs.py
# Timing arcs and side states from cell functions
# ==============================================================================

import dataclasses
import itertools
import re

from robustmargin import cells


COMBINATIONAL = "combinational"
ENABLE        = "three_state_enable"
DISABLE       = "three_state_disable"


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
class EdgeStates:
    """The data inputs' levels under each output edge of a three-state arc.

    Liberty's rise of a three_state_enable arc is the output leaving Z for 1,
    and its rise of a three_state_disable arc the output leaving 0 for Z.
    """
    rise: SideState
    fall: SideState

    @property
    def levels(self):
        """Inputs held at one level through both edges: none, the data inputs change with the edge."""
        return ()

    @property
    def text(self):
        return f"{self.rise.text} for rise, {self.fall.text} for fall"

    @property
    def label(self):
        return f"{self.rise.label}_rise_{self.fall.label}_fall"

    @property
    def when(self):
        return ""

    def of(self, edge):
        if edge not in ("rise", "fall"):
            raise FunctionError(f"edge {edge!r} is not rise or fall")
        return self.rise if edge == "rise" else self.fall


@dataclasses.dataclass(frozen=True)
class Arc:
    cell:        str
    related:     str
    output:      str
    sense:       str
    side_states: tuple
    kind:        str = COMBINATIONAL

    @property
    def name(self):
        return f"{self.related}-{self.output}"

    @property
    def key(self):
        if self.kind != COMBINATIONAL:
            return f"{self.related}-{self.output}~{self.kind}"
        return f"{self.related}-{self.output}~{self.sense.split('_')[0]}"

    def output_rises(self, input_rises):
        if self.kind != COMBINATIONAL:
            raise FunctionError(f"{self.cell} {self.name}: a {self.kind} arc's output edge follows the data "
                                f"inputs, not the edge of {self.related}")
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


def enabled(cell, levels):
    """Whether the output drives under these input levels."""
    return not cell.enable or bool(evaluate(parse(cell.enable), levels))


def three_state_arcs(cell):
    """The three_state_enable and three_state_disable arcs of a cell with an enable, none otherwise.

    Each arc's one side state names the data inputs' levels under each output
    edge. Liberty takes the disable arc's sense as the opposite of the
    enable's.
    """
    if not cell.enable:
        return []
    tree, enable = parse(cell.function), parse(cell.enable)
    unknown = (names(tree) | names(enable)) - set(cell.inputs)
    if unknown:
        raise FunctionError(f"{cell.name}: the function or enable reads {sorted(unknown)}, which are not inputs")
    pins = [pin for pin in cell.inputs if pin in names(enable)]
    if len(pins) != 1 or pins[0] in names(tree):
        raise FunctionError(f"{cell.name}: three-state arcs are built for one enable pin that the function does not "
                            f"read; the enable {cell.enable} reads {', '.join(pins) or 'no input'}")
    pin = pins[0]
    if evaluate(enable, {pin: 0}) == evaluate(enable, {pin: 1}):
        raise FunctionError(f"{cell.name}: the enable {cell.enable} does not follow {pin}")
    enabling = "positive_unate" if evaluate(enable, {pin: 1}) else "negative_unate"
    disabling = "negative_unate" if enabling == "positive_unate" else "positive_unate"

    # One state of the data inputs for each output level
    data = [name for name in cell.inputs if name != pin]
    by_level = {0: [], 1: []}
    for values in itertools.product((0, 1), repeat=len(data)):
        levels = dict(zip(data, values))
        by_level[evaluate(tree, levels)].append(SideState(tuple(levels.items())))
    if len(by_level[0]) != 1 or len(by_level[1]) != 1:
        raise FunctionError(f"{cell.name}: three-state arcs are built for one state of {', '.join(data)} at each "
                            f"output level, and the function gives {len(by_level[0])} at 0 and "
                            f"{len(by_level[1])} at 1")
    high, low = by_level[1][0], by_level[0][0]
    return [Arc(cell.name, pin, cell.output, enabling, (EdgeStates(high, low),), ENABLE),
            Arc(cell.name, pin, cell.output, disabling, (EdgeStates(low, high),), DISABLE)]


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
    """Every timing group of a cell: a pin with several side states gets one group for each.

    The three-state groups of a cell with an enable follow its combinational
    groups.
    """
    found = []
    for pin in cell.inputs:
        senses = side_states(cell, pin)
        conditional = sum(len(states) for states in senses.values()) > 1
        for sense, states in senses.items():
            arc = Arc(cell.name, pin, cell.output, sense, tuple(states))
            found += [Group(arc, side, conditional) for side in states]
    found += [Group(arc, arc.side_states[0], False) for arc in three_state_arcs(cell)]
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

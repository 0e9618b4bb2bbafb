# ==============================================================================
# test_arcs.py
# Tests of function parsing, arcs and side states
# ==============================================================================

import itertools

import pytest

from robustmargin import arcs, cells
from robustmargin.arcs import FunctionError

# Truth tables written out by hand, one output level per input vector in
# counting order of the cell's inputs
TRUTH = {
    "inv_1":     "10",
    "buf_8":     "01",
    "nand2_1":   "1110",
    "xnor2_1":   "1001",
    "o21ai_2":   "11101010",
    "mux2i_2":   "11100100",
    "a2111oi_1": "1" + "0" * 31,
}


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("short", sorted(TRUTH))
def test_function_against_hand_truth_table(short):
    cell = cells.cell(short)
    tree = arcs.parse(cell.function)
    levels = [arcs.evaluate(tree, dict(zip(cell.inputs, vector)))
              for vector in itertools.product((0, 1), repeat=len(cell.inputs))]
    if short == "a2111oi_1":
        expected = [1 - ((a1 & a2) | b1 | c1 | d1) for a1, a2, b1, c1, d1 in itertools.product((0, 1), repeat=5)]
    else:
        expected = [int(level) for level in TRUTH[short]]
    assert levels == expected


def test_precedence_and_binds_before_or():
    tree = arcs.parse("A|B&C")
    assert arcs.evaluate(tree, {"A": 0, "B": 1, "C": 0}) == 0
    assert arcs.evaluate(tree, {"A": 1, "B": 0, "C": 0}) == 1


@pytest.mark.parametrize("text", ["A&", "(A|B", "A$B", "A B", "", "!(A))"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        arcs.parse(text)


def test_missing_level_raises():
    with pytest.raises(FunctionError):
        arcs.evaluate(arcs.parse("A&B"), {"A": 1})


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def states(short, pin):
    return {sense: [side.text for side in found] for sense, found in arcs.side_states(cells.cell(short), pin).items()}


def test_o21ai_b1_has_three_side_states():
    assert states("o21ai_2", "B1") == {"negative_unate": ["A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"]}
    assert states("o21ai_2", "A1") == {"negative_unate": ["A2=0 B1=1"]}


def test_nand2_side_states():
    assert states("nand2_1", "A") == {"negative_unate": ["B=1"]}
    assert states("nand2_1", "B") == {"negative_unate": ["A=1"]}


def test_non_unate_pins_have_one_group_per_sense():
    assert states("xnor2_1", "A") == {"positive_unate": ["B=1"], "negative_unate": ["B=0"]}
    assert states("mux2i_2", "S") == {"positive_unate": ["A0=1 A1=0"], "negative_unate": ["A0=0 A1=1"]}
    assert arcs.timing_sense(cells.cell("xnor2_1"), "A") == "non_unate"


def test_ebufn_data_arc_only_while_enabled():
    assert states("ebufn_2", "A") == {"positive_unate": ["TE_B=0"]}
    assert states("ebufn_2", "TE_B") == {}


# Side states of every input, written out by hand from each cell's function:
# {cell: {pin: {sense: [side states]}}}
SIDE_STATES = {
    "inv_1":     {"A": {"negative_unate": ["none"]}},
    "buf_8":     {"A": {"positive_unate": ["none"]}},
    "nand2_1":   {"A": {"negative_unate": ["B=1"]},
                  "B": {"negative_unate": ["A=1"]}},
    "xnor2_1":   {"A": {"positive_unate": ["B=1"], "negative_unate": ["B=0"]},
                  "B": {"positive_unate": ["A=1"], "negative_unate": ["A=0"]}},
    "o21ai_2":   {"A1": {"negative_unate": ["A2=0 B1=1"]},
                  "A2": {"negative_unate": ["A1=0 B1=1"]},
                  "B1": {"negative_unate": ["A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"]}},
    "mux2i_2":   {"A0": {"negative_unate": ["A1=0 S=0", "A1=1 S=0"]},
                  "A1": {"negative_unate": ["A0=0 S=1", "A0=1 S=1"]},
                  "S":  {"positive_unate": ["A0=1 A1=0"], "negative_unate": ["A0=0 A1=1"]}},
    "a2111oi_1": {"A1": {"negative_unate": ["A2=1 B1=0 C1=0 D1=0"]},
                  "A2": {"negative_unate": ["A1=1 B1=0 C1=0 D1=0"]},
                  "B1": {"negative_unate": ["A1=0 A2=0 C1=0 D1=0", "A1=0 A2=1 C1=0 D1=0", "A1=1 A2=0 C1=0 D1=0"]},
                  "C1": {"negative_unate": ["A1=0 A2=0 B1=0 D1=0", "A1=0 A2=1 B1=0 D1=0", "A1=1 A2=0 B1=0 D1=0"]},
                  "D1": {"negative_unate": ["A1=0 A2=0 B1=0 C1=0", "A1=0 A2=1 B1=0 C1=0", "A1=1 A2=0 B1=0 C1=0"]}},
    "ebufn_2":   {"A": {"positive_unate": ["TE_B=0"]},
                  "TE_B": {}},
}


def side_state_mismatch(short, expected):
    """Pins whose enumerated side states differ from the expected ones."""
    cell = cells.cell(short)
    if set(expected) != set(cell.inputs):
        return sorted(set(expected) ^ set(cell.inputs))
    return [pin for pin in cell.inputs if states(short, pin) != expected[pin]]


@pytest.mark.parametrize("short", sorted(SIDE_STATES))
def test_side_states_against_the_hand_table(short):
    assert side_state_mismatch(short, SIDE_STATES[short]) == []


@pytest.mark.parametrize("short, pin, wrong", [
    ("mux2i_2",   "A0", {"negative_unate": ["A1=0 S=0", "A1=1 S=1"]}),
    ("xnor2_1",   "A",  {"positive_unate": ["B=0"], "negative_unate": ["B=1"]}),
    ("a2111oi_1", "B1", {"negative_unate": ["A1=0 A2=0 C1=0 D1=0", "A1=0 A2=1 C1=0 D1=0", "A1=1 A2=1 C1=0 D1=0"]}),
    ("a2111oi_1", "D1", {"negative_unate": ["A1=0 A2=0 B1=0 C1=0", "A1=0 A2=1 B1=0 C1=0"]}),
])
def test_a_wrong_side_state_in_the_hand_table_is_found(short, pin, wrong):
    assert side_state_mismatch(short, SIDE_STATES[short] | {pin: wrong}) == [pin]


def test_a_missing_pin_in_the_hand_table_is_found():
    table = dict(SIDE_STATES["a2111oi_1"])
    del table["C1"]
    assert side_state_mismatch("a2111oi_1", table) == ["C1"]


@pytest.mark.parametrize("short", sorted(SIDE_STATES))
def test_every_hand_side_state_flips_the_output(short):
    cell = cells.cell(short)
    tree = arcs.parse(cell.function)
    for pin, senses in SIDE_STATES[short].items():
        for sense, texts in senses.items():
            for text in texts:
                levels = {} if text == "none" else {name: int(level) for name, level in
                                                    (part.split("=") for part in text.split())}
                low, high = (arcs.evaluate(tree, levels | {pin: level}) for level in (0, 1))
                assert (high - low) == (1 if sense == "positive_unate" else -1), (short, pin, text)


def test_a2111oi_sets():
    found = arcs.arcs(cells.cell("a2111oi_1"))
    assert sum(len(arc.side_states) for arc in found) == 11


def test_a_wrong_side_state_is_refused():
    # Under A1=1 A2=0 the output of o21ai_2 does not depend on A1
    cell = cells.cell("o21ai_2")
    assert "A1=1 A2=0 B1=1" not in [side.text for found in arcs.side_states(cell, "A1").values() for side in found]
    tree = arcs.parse(cell.function)
    assert arcs.evaluate(tree, {"A1": 0, "A2": 1, "B1": 1}) == arcs.evaluate(tree, {"A1": 1, "A2": 1, "B1": 1})


def test_output_edges_follow_the_sense():
    arc = arcs.by_name("inv_1")[0]
    assert arc.output_rises(False) and not arc.output_rises(True)
    arc = arcs.by_name("buf_8")[0]
    assert arc.output_rises(True) and not arc.output_rises(False)


def test_function_with_unknown_pin_raises():
    cell = cells.Cell("x", ("A",), "Y", "A&B", "test")
    with pytest.raises(FunctionError):
        arcs.side_states(cell, "A")

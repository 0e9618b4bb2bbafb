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

# ==============================================================================
# test_shipped_corners.py
# The writer's inputs at every shipped corner of the whole library
# ==============================================================================

import pytest

from robustmargin import cells, kit
from robustmargin.kit import limits

CORNERS = [corner.name for corner in kit.shipped_corners()]


# ------------------------------------------------------------------------------
# Output rules
# ------------------------------------------------------------------------------

# inv_1 and xnor2_1 at ss_n40C_1v60 follow neither rule within the 3.5 %
# that the rules are accepted at (3.60 % and 4.56 % from the transition
# limit). Both cases stay in as misses listed on signoff/pending, and strict
# marking fails the suite once they pass.
MISSES = {("inv_1", "ss_n40C_1v60"), ("xnor2_1", "ss_n40C_1v60")}
LISTED = pytest.mark.xfail(strict=True, raises=kit.KitError,
                           reason="listed miss, signoff/pending row plan:corner:ss_n40C_1v60")


def _cases():
    for corner in CORNERS:
        for name in sorted(cells.CELLS):
            short = name.removeprefix(cells.PREFIX)
            marks = [LISTED] if (short, corner) in MISSES else []
            yield pytest.param(name, corner, marks=marks, id=f"{short}-{corner}")


@pytest.mark.parametrize(("name", "corner"), list(_cases()))
def test_the_output_rule_of_every_cell_is_found_at_every_shipped_corner(name, corner):
    try:
        rules = limits.output_rules(name, corner)
    except kit.KitError as error:
        if "follow no known rule" not in str(error):
            raise AssertionError(f"not the listed miss: {error}") from None
        raise
    assert set(rules) == {cells.cell(name).output}


def test_every_shipped_corner_has_its_index_values_for_every_cell():
    for corner in CORNERS:
        for name in cells.CELLS:
            slews, loads = kit.index_values(name, corner)
            assert len(slews) >= 2 and len(loads) >= 2

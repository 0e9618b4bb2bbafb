# ==============================================================================
# __init__.py
# Reader of the PDK's shipped cell views
# ==============================================================================

from robustmargin.kit.areas import cell_area
from robustmargin.kit.conditions import (HEADER_TOLERANCE, NEW_CORNERS, Corner, corner, corners, header,
                                         nearest_shipped, shipped_corners)
from robustmargin.kit.folders import KitError
from robustmargin.kit.headers import Header, read_header
from robustmargin.kit.limits import (LAST_LOAD, TRANSITION_LIMIT, LimitError, OutputRule, output_limits,
                                     output_rules, rule_kind, shipped_outputs, voltage_map)
from robustmargin.kit.models import combined_models, model_file, model_section
from robustmargin.kit.tables import index_values

# ==============================================================================
# areas.py
# Cell area from the kit's LEF
# ==============================================================================

import re

from robustmargin.cells import KIT_LIBRARY
from robustmargin.kit.folders import KitError, _full_name, _library_folder, _read_text
from robustmargin.kit.syntax import _number


# ------------------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------------------

def cell_area(cell, library=KIT_LIBRARY, root=None):
    """Area of a cell in um^2, from its LEF macro size."""
    path = _library_folder(library, root) / "lef" / f"{library}.lef"
    text = _read_text(str(path))
    name = _full_name(cell, library)

    # Macro block
    start = re.search(rf"^MACRO[ \t]+{re.escape(name)}[ \t]*$", text, re.MULTILINE)
    if start is None:
        raise KitError(f"{path}: macro {name} is not in the file")
    line = text.count("\n", 0, start.start()) + 1
    end = re.compile(rf"^END[ \t]+{re.escape(name)}[ \t]*$", re.MULTILINE).search(text, start.end())
    if end is None:
        raise KitError(f"{path}: line {line}: macro {name} has no END line")

    # Size statement
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", text[start.end():end.start()], re.MULTILINE)
    if len(sizes) != 1:
        raise KitError(f"{path}: line {line}: macro {name} must hold one SIZE statement, found {len(sizes)}")
    width, height = (_number(value, path, line, f"SIZE of {name}") for value in sizes[0])
    return width * height

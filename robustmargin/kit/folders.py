# ==============================================================================
# folders.py
# Kit library folders and their files, read once
# ==============================================================================

import functools
import os
import pathlib


class KitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit folders
# ------------------------------------------------------------------------------

def _library_folder(library, root):
    """The folder of one library below libs.ref."""
    if root is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        root = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref"
    folder = pathlib.Path(root) / library
    if not folder.is_dir():
        raise KitError(f"{folder}: library folder does not exist")
    return folder


@functools.cache
def _read_text(path):
    """The whole text of a kit file, read once."""
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read the file ({error})") from error


def _full_name(cell, library):
    prefix = library + "__"
    return cell if cell.startswith(prefix) else prefix + cell

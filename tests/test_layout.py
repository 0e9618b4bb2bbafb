# ==============================================================================
# test_layout.py
# Tests of the package's import graph and stage order
# ==============================================================================

import ast
import pathlib
import shutil

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "robustmargin"

# Stages, lowest first; a module imports nothing from a later stage
BASE     = ("robustmargin", "robustmargin.cells", "robustmargin.arcs", "robustmargin.measure")
PACKAGES = ("robustmargin.kit", "robustmargin.spice", "robustmargin.methods", "robustmargin.liberty",
            "robustmargin.checks", "robustmargin.studies")
COMMAND  = ("robustmargin.cli", "robustmargin.__main__")
NAMES    = ("base", "kit", "spice", "methods", "liberty", "checks", "studies", "command")


class LayoutError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Import graph
# ------------------------------------------------------------------------------

def modules(package):
    """{module name: path} of every Python file below a package folder."""
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def bound(path):
    """Names that a module binds at its top level, by definition, assignment or import."""
    names = set()
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names |= {(alias.asname or alias.name).split(".")[0] for alias in node.names}
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            for target in node.targets if isinstance(node, ast.Assign) else [node.target]:
                names |= {item.id for item in ast.walk(target) if isinstance(item, ast.Name)}
    return names


def imported(name, path, known):
    """The project's modules that one module imports, at any depth of its text."""
    root = name.split(".")[0]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    targets = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            source = node.module
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise LayoutError(f"{path}: line {node.lineno}: relative import above the package")
                base = ".".join(parts[:len(parts) - node.level + 1])
                source = f"{base}.{node.module}" if node.module else base
            for alias in node.names:
                full = f"{source}.{alias.name}"
                if full in known:
                    targets.add(full)
                    continue

                # A name from a package must be bound by its __init__.py
                if source in known and known[source].name == "__init__.py" and alias.name not in bound(known[source]):
                    raise LayoutError(f"{path}: line {node.lineno}: imports {full}, which is not a module of "
                                      f"the package nor a name of {source}")
                targets.add(source)

    # Only the project's own modules, each of which must exist
    found = {target for target in targets if target.split(".")[0] == root}
    unknown = sorted(found - set(known))
    if unknown:
        raise LayoutError(f"{path}: imports {', '.join(unknown)}, which is not a module of the package")
    return found


def graph(package):
    """{module: set of the project's modules it imports} of a package folder."""
    known = modules(package)
    return {name: imported(name, path, known) for name, path in known.items()}


# ------------------------------------------------------------------------------
# Stages and circles
# ------------------------------------------------------------------------------

def stage_of(module):
    """The stage number of a module, lowest 0, or None for a module placed in no stage."""
    if module in BASE:
        return 0
    for number, package in enumerate(PACKAGES, 1):
        if module == package or module.startswith(package + "."):
            return number
    if module in COMMAND:
        return len(PACKAGES) + 1
    return None


def circles(edges):
    """Every set of modules that import each other, each as one closed path."""
    index, low, stack, found = {}, {}, [], []

    # Strongly connected components, by Tarjan's method
    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for target in sorted(edges[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            members = []
            while not members or members[-1] != node:
                members.append(stack.pop())
            if len(members) > 1 or node in edges[node]:
                found.append(set(members))

    for node in sorted(edges):
        if node not in index:
            visit(node)

    # One path through each component, back to its first module
    paths = []
    for members in found:
        start = min(members)
        routes = {start: [start]}
        queue = [start]
        while queue:
            node = queue.pop(0)
            for target in sorted(edges[node] & members):
                if target == start:
                    paths.append(routes[node] + [start])
                    queue = []
                    break
                if target not in routes:
                    routes[target] = routes[node] + [target]
                    queue.append(target)
    return sorted(paths)


def problems(package):
    """Modules placed in no stage, circles, and imports from a later stage, as messages."""
    edges = graph(package)
    found = [f"{module}: placed in no stage" for module in sorted(edges) if stage_of(module) is None]
    found += ["circle: " + " -> ".join(path) for path in circles(edges)]
    for module in sorted(edges):
        for target in sorted(edges[module]):
            own, other = stage_of(module), stage_of(target)
            if own is not None and other is not None and other > own:
                found.append(f"{module} ({NAMES[own]}) imports {target} ({NAMES[other]}), a later stage")
    return found


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

def test_every_module_is_placed_in_a_stage():
    assert [module for module in modules(PACKAGE) if stage_of(module) is None] == []


def test_package_has_no_circle_and_no_import_from_a_later_stage():
    assert problems(PACKAGE) == []


def test_graph_holds_imports_inside_functions_and_relative_ones():
    edges = graph(PACKAGE)
    assert "robustmargin.methods.refine" in edges["robustmargin.cli"]
    assert "robustmargin.kit.syntax" in edges["robustmargin.kit.conditions"]
    assert "robustmargin.cells" in edges["robustmargin.kit.netlist"]
    assert "robustmargin.kit" in edges["robustmargin.spice.decks"]


# ------------------------------------------------------------------------------
# Planted imports
# ------------------------------------------------------------------------------

def planted(tmp_path, module, text):
    """A copy of the package with text added to the end of one module."""
    copy = tmp_path / "robustmargin"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / module
    path.write_text(path.read_text() + text)
    return copy


UPWARD = "robustmargin.kit.limits (kit) imports robustmargin.liberty.writer (liberty), a later stage"


@pytest.mark.parametrize("module, text, circle, later", [
    ("kit/limits.py", "\nfrom robustmargin.liberty import writer\n",
     ["robustmargin.kit.limits", "robustmargin.liberty.writer"], UPWARD),
    ("kit/limits.py", "\n\ndef planted():\n    from ..liberty import writer\n    return writer\n",
     ["robustmargin.kit.limits", "robustmargin.liberty.writer"], UPWARD),
    ("cells.py", "\nfrom robustmargin import arcs\n",
     ["robustmargin.arcs", "robustmargin.cells"], None),
    ("methods/timing.py", "\n\ndef planted():\n    from robustmargin.methods import noise\n    return noise\n",
     ["robustmargin.methods.noise", "robustmargin.methods.timing"], None),
    ("spice/runner.py", "\nfrom . import decks\n",
     ["robustmargin.spice.decks", "robustmargin.spice.runner"], None),
], ids=["kit imports the writer", "kit imports the writer in a function, relatively",
        "cells imports arcs", "timing imports noise in a function", "runner imports decks relatively"])
def test_planted_import_that_closes_a_circle_fails(tmp_path, module, text, circle, later):
    found = problems(planted(tmp_path, module, text))
    circles_found = [message for message in found if message.startswith("circle: ")]
    assert len(circles_found) == 1
    assert set(circles_found[0].removeprefix("circle: ").split(" -> ")) >= set(circle)
    assert [message for message in found if "later stage" in message] == ([later] if later else [])


def test_planted_import_from_a_later_stage_fails_without_a_circle(tmp_path):
    found = problems(planted(tmp_path, "measure.py", "\nfrom robustmargin.checks import mapping\n"))
    assert found == ["robustmargin.measure (base) imports robustmargin.checks.mapping (checks), a later stage"]


def test_module_placed_in_no_stage_fails(tmp_path):
    copy = planted(tmp_path, "cells.py", "")
    (copy / "devices.py").write_text("from robustmargin import cells\n")
    assert problems(copy) == ["robustmargin.devices: placed in no stage"]


def test_import_of_a_missing_module_fails(tmp_path):
    copy = planted(tmp_path, "arcs.py", "\nfrom robustmargin import nomodule\n")
    with pytest.raises(LayoutError, match="robustmargin.nomodule, which is not a module"):
        graph(copy)


def test_import_from_a_missing_module_fails(tmp_path):
    copy = planted(tmp_path, "cli.py", "\nfrom robustmargin.checks.nomodule import main\n")
    with pytest.raises(LayoutError, match="robustmargin.checks.nomodule, which is not a module"):
        graph(copy)


def test_garbled_module_fails(tmp_path):
    copy = planted(tmp_path, "arcs.py", "\nfrom robustmargin import (cells\n")
    with pytest.raises(SyntaxError):
        graph(copy)

# ==============================================================================
# mapping.py
# Synthesis check of a written Liberty with Yosys
# ==============================================================================

import dataclasses
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import tempfile

from robustmargin import cells

DESIGN      = pathlib.Path(__file__).resolve().parent / "designs" / "comparator.v"
TEMP_ROOT   = pathlib.Path("/tmp")
TEMP_PREFIX = "rm-yosys-"
TIMEOUT     = 300

SCRIPT_NAME  = "mapping.ys"
LOG_NAME     = "mapping.log"
NETLIST_NAME = "netlist.v"
REPORT_NAME  = "cells.txt"

# ABC prints this for every combinational design and it says nothing about
# the library. Every other warning fails the check.
HARMLESS_WARNINGS = (
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
)


class MappingError(RuntimeError):
    pass


@dataclasses.dataclass
class Mapping:
    liberty: pathlib.Path
    design:  pathlib.Path
    cells:   dict
    log:     pathlib.Path


# ------------------------------------------------------------------------------
# Liberty cell names
# ------------------------------------------------------------------------------

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.MULTILINE)


def liberty_cells(liberty):
    """Names of the cell groups of a Liberty file."""
    liberty = pathlib.Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty file not found")
    names = set(CELL_GROUP.findall(liberty.read_text()))
    if not names:
        raise MappingError(f"{liberty}: no cell group found")
    return names


# ------------------------------------------------------------------------------
# Yosys log
# ------------------------------------------------------------------------------

PROBLEM_LINE = re.compile(r"^(ABC:\s*)?(\*\*\s*cmd\s+)?(error|warning)\b", re.IGNORECASE)


def problem_lines(text):
    """Error and warning lines of Yosys output, harmless ones left out."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if PROBLEM_LINE.match(line) and line not in HARMLESS_WARNINGS:
            found.append(line)
    return found


def log_problems(log):
    log = pathlib.Path(log)
    if not log.is_file():
        raise MappingError(f"{log}: Yosys log not found")
    return problem_lines(log.read_text(errors="replace"))


# ------------------------------------------------------------------------------
# Mapped netlist
# ------------------------------------------------------------------------------

IDENTIFIER  = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE      = re.compile(rf"^module\s+{IDENTIFIER}\s*(\(.*\))?$", re.DOTALL)
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?{IDENTIFIER}$")
CONNECTION  = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.DOTALL)
INSTANCE    = re.compile(rf"^({IDENTIFIER})\s+(#\s*\(.*?\)\s*)?{IDENTIFIER}\s*\((.*)\)$",
                         re.DOTALL)
KEYWORDS    = {"module", "input", "output", "inout", "wire", "reg", "assign",
               "always", "initial", "function", "task", "generate"}

# Plain connections only: signals, bit selects, constants and concatenations
PLAIN_SIGNAL = re.compile(r"^(\\\S+\s|[A-Za-z0-9_$'\[\]:{},\s])+$")


def netlist_cells(netlist, allowed):
    """{cell: count} of a netlist written by write_verilog -noexpr."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"{netlist}: netlist not found")
    text = netlist.read_text()

    # Comments and module ends
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";", text)

    # Statements
    counts  = {}
    modules = 0
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if MODULE.match(statement):
            modules += 1
            continue
        if DECLARATION.match(statement):
            continue
        connection = CONNECTION.match(statement)
        if connection:
            if not PLAIN_SIGNAL.match(connection.group(2) + " "):
                raise MappingError(f"{netlist}: logic left in an assign: {statement}")
            continue
        instance = INSTANCE.match(statement)
        if not instance or instance.group(1) in KEYWORDS:
            raise MappingError(f"{netlist}: statement not understood: {statement[:80]}")
        name = instance.group(1).removeprefix("\\")
        if name.startswith("$"):
            raise MappingError(f"{netlist}: generic Yosys cell {name} left unmapped")
        if name not in allowed:
            raise MappingError(f"{netlist}: cell {name} is not in the Liberty")
        counts[name] = counts.get(name, 0) + 1

    # Content
    if modules != 1:
        raise MappingError(f"{netlist}: {modules} modules found, one expected")
    if not counts:
        raise MappingError(f"{netlist}: no cell instance")
    return counts


# ------------------------------------------------------------------------------
# Yosys run
# ------------------------------------------------------------------------------

def script_text(liberty, design, top, netlist, report):
    for path in (liberty, design, netlist, report):
        if re.search(r'[\s;#"]', str(path)):
            raise MappingError(f"{path}: a path with a blank, ';', '#' or '\"' "
                               "cannot go into a Yosys script")
    return "\n".join((
        f"read_verilog -sv {design}",
        f"synth -top {top} -flatten",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -o {report} stat -liberty {liberty}",
        f"write_verilog -noexpr -noattr {netlist}",
        "",
    ))


def summary(problems, output):
    """A few lines saying why a run failed, console lines first."""

    # Some reasons, such as a library with too few cell classes, carry no
    # error or warning keyword and appear on the console only.
    console = [line.strip() for line in output.splitlines() if line.strip()]
    errors  = [line for line in problems if "error" in line.lower()]
    lines   = [line for line in console if line not in problems] + errors
    lines  += [line for line in problems if line not in lines]
    return " | ".join(lines[:4]) or "no reason printed"


def run_yosys(yosys, script, log, folder):
    """(exit status or None on a time-out, console output) of one script."""

    # Yosys caches the merged Liberty under TMPDIR by file path, not content,
    # so a rewritten Liberty would be mapped with its old cells. Every run
    # therefore gets its own TMPDIR, directly under /tmp, because abc hangs
    # on a long TMPDIR and on an unset or dumb TERM.
    temp = tempfile.mkdtemp(prefix=TEMP_PREFIX, dir=TEMP_ROOT)
    environment = dict(os.environ, TMPDIR=temp, TERM="xterm")
    try:
        process = subprocess.Popen(
            [yosys, "-q", "-l", str(log), "-s", str(script)],
            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            start_new_session=True)
        try:
            output, _ = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
            return None, output
        return process.returncode, output
    finally:
        shutil.rmtree(temp)


# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

def map_design(liberty, design=DESIGN, top="comparator", folder=None):
    """Map a design onto one Liberty file with Yosys."""
    liberty = pathlib.Path(liberty).resolve()
    design  = pathlib.Path(design).resolve()
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty file not found")
    if not design.is_file():
        raise MappingError(f"{design}: design file not found")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{liberty}: yosys is not on PATH")
    allowed = liberty_cells(liberty)

    # Run folder, with outputs of an earlier run removed
    if folder is None:
        folder = cells.BUILD / "mapping" / liberty.stem
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script  = folder / SCRIPT_NAME
    log     = folder / LOG_NAME
    netlist = folder / NETLIST_NAME
    report  = folder / REPORT_NAME
    for path in (script, log, netlist, report):
        path.unlink(missing_ok=True)
    script.write_text(script_text(liberty, design, top, netlist, report))

    # Run and log
    status, output = run_yosys(yosys, script, log, folder)
    if status is None:
        raise MappingError(f"{liberty}: yosys timed out after {TIMEOUT} s, see {log}")
    if not log.is_file():
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise MappingError(f"{liberty}: yosys exited with status {status} and wrote no log {log}, "
                           f"last output: {last[0]}")

    # ABC writes some of its messages only to the console
    problems  = log_problems(log)
    problems += [line for line in problem_lines(output) if line not in problems]
    if status != 0 or problems:
        raise MappingError(f"{liberty}: yosys exited with status {status} and printed "
                           f"{len(problems)} error or warning lines ({summary(problems, output)}), "
                           f"see {log}")

    # Netlist
    if not netlist.is_file():
        raise MappingError(f"{liberty}: yosys wrote no netlist {netlist}, see {log}")
    try:
        counts = netlist_cells(netlist, allowed)
    except MappingError as error:
        raise MappingError(f"{liberty}: {error}, see {log}") from error
    return Mapping(liberty=liberty, design=design, cells=counts, log=log)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or any(argument.startswith("-") for argument in argv):
        print("usage: python3 -m robustmargin.mapping LIB [LIB ...]", file=sys.stderr)
        return 2

    failed = 0
    for liberty in argv:
        try:
            mapping = map_design(liberty)
        except MappingError as error:
            failed += 1
            print(f"{liberty}: FAILED {error}")
            continue
        used = ", ".join(f"{name} {count}" for name, count in sorted(mapping.cells.items()))
        print(f"{liberty}: {sum(mapping.cells.values())} cells, {used}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

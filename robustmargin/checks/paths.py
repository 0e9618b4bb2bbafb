# ==============================================================================
# paths.py
# Whole-path delay check against OpenSTA
# ==============================================================================

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

from robustmargin import arcs, cells, kit, measure
from robustmargin.kit import netlist
from robustmargin.liberty import writer
from robustmargin.spice import decks, rawfile, runner

BOUND_PERCENT = 10.0
SLEW_NS       = 0.05
START_NS      = 0.02
WINDOW_NS     = 4.0
RETRIES       = 2
SETTLED       = 0.02
STA_TIMEOUT   = 300
SCRIPT        = pathlib.Path(__file__).resolve().parent / "sta" / "path_delay.tcl"
VECTORS       = ("v(in)", "v(out)")
EDGES         = ("rise", "fall")


class PathError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stage:
    cell: str
    pin:  str
    ties: str = ""

    @property
    def full_name(self):
        return cells.PREFIX + self.cell

    @property
    def levels(self):
        """{pin: 0 or 1} of the tied inputs."""
        found = {}
        for word in self.ties.split():
            pin, equals, level = word.partition("=")
            if not equals or level not in ("0", "1") or not pin or pin in found:
                raise PathError(f"stage {self.cell}: tie {word!r} is not a new PIN=0 or PIN=1")
            found[pin] = int(level)
        return found


# Every internal net of a chain also drives its count of receivers, each the
# receiver's pin with its output open or carrying the receiver load
RECEIVER = Stage("inv_1", "A")


@dataclasses.dataclass(frozen=True)
class Chain:
    name:             str
    load_ff:          float
    stages:           tuple
    receivers:        int   = 0
    receiver:         Stage = RECEIVER
    receiver_load_ff: float = 0.0
    slews_ns:         tuple = (SLEW_NS,)
    corners:          tuple = ()
    window_ns:        float = WINDOW_NS
    step_ps:          float = None

    def runs_at(self, corner):
        """Whether the chain is timed at a corner; no corners named means every corner."""
        return not self.corners or corner in self.corners


FANOUT_STAGES = (
    Stage("inv_1",   "A"),
    Stage("nand2_1", "B",  "A=1"),
    Stage("inv_1",   "A"),
    Stage("o21ai_2", "A1", "A2=0 B1=1"),
    Stage("inv_1",   "A"),
    Stage("nand2_1", "A",  "B=1"),
    Stage("inv_1",   "A"),
    Stage("inv_1",   "A"),
)

# Each stage names its cell, the pin the path enters and the levels its other
# inputs are tied to. The ties must let the path pin switch the stage output.
# Forty-two a2111oi_1 D1 inputs on a net come near the written
# max_capacitance of o21ai_2 at both hot corners.
CHAINS = (
    Chain("buf_o21ai_nand_inv", 5.0, (
        Stage("buf_8",   "A"),
        Stage("o21ai_2", "B1", "A1=1 A2=0"),
        Stage("nand2_1", "A",  "B=1"),
        Stage("inv_1",   "A"),
    )),
    Chain("inv_nand_o21ai_buf", 50.0, (
        Stage("inv_1",   "A"),
        Stage("nand2_1", "B",  "A=1"),
        Stage("o21ai_2", "A1", "A2=0 B1=1"),
        Stage("buf_8",   "A"),
    )),
    Chain("fanout16_inv_nand_o21ai", 20.0, FANOUT_STAGES, receivers=16, window_ns=8.0),
    Chain("loaded16_inv_nand_o21ai", 20.0, FANOUT_STAGES, receivers=16, receiver_load_ff=40.0,
          slews_ns=(0.05, 1.0), window_ns=12.0, step_ps=10.0),
    Chain("stacked42_inv_nand_o21ai", 20.0, FANOUT_STAGES, receivers=42,
          receiver=Stage("a2111oi_1", "D1", "A1=0 A2=0 B1=0 C1=0"),
          corners=("ss_125C_1v60", "ss_150C_1v60"), window_ns=16.0, step_ps=10.0),
)


def stage_cell(stage):
    """The cell of a stage, with its ties checked against the cell's inputs."""
    try:
        cell = cells.cell(stage.cell)
    except cells.CellError as error:
        raise PathError(f"stage {stage.cell}: {error.args[0]}") from None
    levels = stage.levels
    if stage.pin not in cell.inputs:
        raise PathError(f"stage {stage.cell}: {stage.pin} is not an input of {cell.name}")
    others = set(cell.inputs) - {stage.pin}
    if set(levels) != others:
        raise PathError(f"stage {stage.cell}: ties {sorted(levels)} do not match the other inputs {sorted(others)}")
    if cell.enable:
        raise PathError(f"stage {stage.cell}: a three-state cell cannot be a stage")
    return cell


def stage_inverts(stage):
    """Whether the stage output falls when its path pin rises."""
    cell = stage_cell(stage)
    tree = arcs.parse(cell.function)
    low  = arcs.evaluate(tree, stage.levels | {stage.pin: 0})
    high = arcs.evaluate(tree, stage.levels | {stage.pin: 1})
    if low == high:
        raise PathError(f"stage {stage.cell}: ties {stage.ties!r} hold {cell.output} at {low}, "
                        f"so {stage.pin} is not sensitised")
    return high < low


def output_rises(chain, input_rises):
    """The output edge of a chain for an input edge."""
    rises = input_rises
    for stage in chain.stages:
        rises = rises != stage_inverts(stage)
    return rises


def nets(chain):
    """The net names between stages, from the input port to the output port."""
    return ["in", *(f"n{at}" for at in range(1, len(chain.stages))), "out"]


def receivers(chain):
    """(instance name, input net, output net) of every receiver of a chain."""
    if chain.receivers < 0:
        raise PathError(f"chain {chain.name}: {chain.receivers} receivers on each net")
    if chain.receiver_load_ff < 0 or not math.isfinite(chain.receiver_load_ff):
        raise PathError(f"chain {chain.name}: receiver load {chain.receiver_load_ff} fF")
    kind = "loaded" if chain.receiver_load_ff else "open"
    return [(f"fanout{at}_{count}", net, f"{kind}{at}_{count}")
            for at, net in enumerate(nets(chain)[1:-1], start=1) for count in range(1, chain.receivers + 1)]


# ------------------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------------------

LIBERTY_NAME = re.compile(rf"{re.escape(cells.PREFIX)}(\w+)\.lib")
CELL_GROUP   = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Library:
    path:      pathlib.Path
    corner:    kit.Corner
    header:    kit.Header
    reference: kit.Header


def library(path):
    """The corner and headers of a written Liberty file, cross-checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PathError(f"{path}: Liberty file not found")
    try:
        writer.require_written(path)
    except writer.LibertyError as error:
        raise PathError(str(error)) from None
    match = LIBERTY_NAME.fullmatch(path.name)
    if match is None:
        raise PathError(f"{path}: the file name does not give a corner of {cells.KIT_LIBRARY}")
    corner    = kit.corner(match[1])
    header    = kit.read_header(path)
    reference = kit.header(kit.nearest_shipped(corner).name)

    # Operating conditions
    if header.library != f"{cells.PREFIX}{corner.name}":
        raise PathError(f"{path}: library group is named {header.library}")
    conditions = header.operating_conditions
    for what, found, expected in (("voltage", conditions["voltage"], corner.vdd),
                                  ("temperature", conditions["temperature"], corner.temp)):
        if abs(found - expected) > kit.HEADER_TOLERANCE:
            raise PathError(f"{path}: operating {what} is {found:g}, the corner {corner.name} has {expected:g}")

    # The ngspice side measures with the shipped thresholds, and STA reads the
    # written ones, so both must agree
    for name, expected in reference.thresholds.items():
        if abs(header.thresholds[name] - expected) > kit.HEADER_TOLERANCE:
            raise PathError(f"{path}: {name} is {header.thresholds[name]:g}, the shipped header has {expected:g}")
    if abs(header.slew_derate - reference.slew_derate) > kit.HEADER_TOLERANCE:
        raise PathError(f"{path}: slew_derate_from_library is {header.slew_derate:g}, "
                        f"the shipped header has {reference.slew_derate:g}")
    return Library(path, corner, header, reference)


def missing_cells(path, chain):
    """Cells of a chain that the Liberty file does not hold."""
    held = set(CELL_GROUP.findall(pathlib.Path(path).read_text()))
    return [stage.full_name for stage in chain.stages if stage.full_name not in held]


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

def verilog(chain):
    """Structural Verilog of a chain, with ties as constants."""
    wires = nets(chain)
    lines = [f"// {chain.name}.v",
             "// Written by robustmargin/checks/paths.py",
             "",
             f"module {chain.name} (in, out);",
             "  input in;",
             "  output out;"]
    loads = receivers(chain)
    if len(wires) > 2:
        lines.append(f"  wire {', '.join(wires[1:-1])};")
    for at, stage in enumerate(chain.stages):
        lines.append(verilog_instance(f"stage{at + 1}", stage, wires[at], wires[at + 1]))

    # Receivers
    if loads:
        lines.append(f"  wire {', '.join(output for _, _, output in loads)};")
        lines += [verilog_instance(name, chain.receiver, net, output) for name, net, output in loads]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def verilog_instance(name, stage, driven, output):
    """One instance line, the stage's pin on the driven net and its other inputs tied."""
    cell = stage_cell(stage)
    pins = [f".{pin}({driven})" if pin == stage.pin else f".{pin}(1'b{stage.levels[pin]})" for pin in cell.inputs]
    pins.append(f".{cell.output}({output})")
    return f"  {cell.name} {name} ({', '.join(pins)});"


def write_verilog(chain, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{chain.name}.v"
    path.write_text(verilog(chain))
    return path


# ------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------

MARKER      = re.compile(r"^robustmargin path (\w+)$", re.MULTILINE)
PROBLEM     = re.compile(r"^\s*(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)
COLUMNS     = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE        = re.compile(r"^-+$")
PATH_LINE   = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+) ([\^v ]) (\S.*)$")
ARRIVAL     = re.compile(r"^\s+(\S+)\s+data arrival time$")
INSTANCE    = re.compile(r"^(\S+)/(\S+) \((\S+)\)$")
DECIMAL     = re.compile(r"-?\d+\.\d+")


@dataclasses.dataclass(frozen=True)
class Report:
    arrival:     float
    input_edge:  str
    output_edge: str
    instances:   tuple


def _field(lines, key):
    found = [line for line in lines if line.startswith(key)]
    if len(found) != 1:
        raise PathError(f"report holds {len(found)} '{key}' lines, one expected")
    return found[0].removeprefix(key).split()


def read_report(text):
    """Arrival time, port edges and stages of one OpenSTA path report."""
    lines = [line.rstrip() for line in text.splitlines()]
    if any(line.strip() == "No paths found." for line in lines):
        raise PathError("report line 'No paths found.'")

    # Path ends
    start, end, kind = _field(lines, "Startpoint:"), _field(lines, "Endpoint:"), _field(lines, "Path Type:")
    if start[:1] != ["in"] or end[:1] != ["out"] or kind != ["max"]:
        raise PathError(f"report times {' '.join(start)} to {' '.join(end)}, path type {' '.join(kind)}, "
                        f"not in to out, max")

    # Path lines up to the arrival
    heads = [at for at, line in enumerate(lines) if COLUMNS.match(line)]
    if len(heads) != 1:
        raise PathError(f"report holds {len(heads)} column heads, one expected")
    head = heads[0]
    if head + 1 >= len(lines) or not RULE.match(lines[head + 1]):
        raise PathError(f"report line {head + 2}: a rule must follow the column head")
    rows, arrival, at = [], None, head + 2
    while at < len(lines):
        line = lines[at]
        if "data arrival time" in line:
            match = ARRIVAL.match(line)
            if match is None or not DECIMAL.fullmatch(match[1]):
                raise PathError(f"report line {at + 1}: arrival time not understood: {line.strip()!r}")
            arrival = float(match[1])
            break
        match = PATH_LINE.match(line)
        if match is None:
            raise PathError(f"report line {at + 1}: path line not understood: {line.strip()!r}")
        rows.append((float(match[2]), match[3], match[4], at + 1))
        at += 1
    if arrival is None:
        raise PathError("report ends before its data arrival time")

    # Ports and stages
    ports = {}
    for time, edge, description, number in rows:
        if description in ("in (in)", "out (out)"):
            if edge not in "^v" or description in ports:
                raise PathError(f"report line {number}: port line {description!r} has no edge or is repeated")
            ports[description] = ("rise" if edge == "^" else "fall", time, number)
    for description in ("in (in)", "out (out)"):
        if description not in ports:
            raise PathError(f"report has no path line for {description}")
    if ports["out (out)"][1] != arrival:
        raise PathError(f"report line {ports['out (out)'][2]}: output time {ports['out (out)'][1]} "
                        f"differs from the arrival time {arrival}")
    instances = tuple(INSTANCE.match(description).groups() for _, _, description, _ in rows
                      if INSTANCE.match(description))
    return Report(arrival, ports["in (in)"][0], ports["out (out)"][0], instances)


def parse_report(text):
    """The arrival time of one OpenSTA path report, in library time units."""
    return read_report(text).arrival


def split_reports(text):
    """{edge: report} from the output of path_delay.tcl."""
    markers = list(MARKER.finditer(text))
    names = [match[1] for match in markers]
    if names != [*EDGES, "end"]:
        raise PathError(f"sta output has the markers {names}, not {[*EDGES, 'end']}")
    return {match[1]: text[match.end():after.start()] for match, after in zip(markers, markers[1:])}


# ------------------------------------------------------------------------------
# OpenSTA run
# ------------------------------------------------------------------------------

def run_sta(liberty, netlist_path, top, slew, load, log, receiver_load=0.0):
    """The console output of path_delay.tcl on one netlist, checked for problems."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathError(f"{liberty}: sta is not on PATH")
    if not SCRIPT.is_file():
        raise PathError(f"{SCRIPT}: OpenSTA script not found")
    environment = dict(os.environ,
                       ROBUSTMARGIN_LIBERTY=str(pathlib.Path(liberty).resolve()),
                       ROBUSTMARGIN_NETLIST=str(pathlib.Path(netlist_path).resolve()),
                       ROBUSTMARGIN_TOP=top,
                       ROBUSTMARGIN_SLEW=f"{slew:.9g}",
                       ROBUSTMARGIN_LOAD=f"{load:.9g}",
                       ROBUSTMARGIN_RECEIVER_LOAD=f"{receiver_load:.9g}")

    # Own process group, so that a time-out ends sta and nothing else
    process = subprocess.Popen([sta, "-no_splash", "-exit", str(SCRIPT)], cwd=pathlib.Path(log).parent,
                               env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        pathlib.Path(log).write_text(output)
        raise PathError(f"{liberty}: sta timed out after {STA_TIMEOUT} s on {netlist_path}, see {log}") from None
    pathlib.Path(log).write_text(output)

    problems = [match[0].strip() for match in PROBLEM.finditer(output)]
    if process.returncode != 0 or problems:
        shown = " | ".join(problems[:3]) or output.strip()[-200:]
        raise PathError(f"{liberty}: sta exited with {process.returncode} and printed {len(problems)} "
                        f"warning or error lines on {netlist_path} ({shown}), see {log}")
    return output


def sta_delays(chosen, chain, folder):
    """{(input slew in ns, input edge): path delay in ns} of one chain from OpenSTA."""
    missing = missing_cells(chosen.path, chain)
    if missing:
        raise PathError(f"{chosen.path}: chain {chain.name} needs {', '.join(missing)}, which the library lacks")
    header = chosen.header
    folder = pathlib.Path(folder)
    source = write_verilog(chain, folder)

    delays = {}
    for slew in chain.slews_ns:
        log    = folder / f"{chain.name}.slew{slew:g}.sta.log"
        output = run_sta(chosen.path, source, chain.name, slew * 1e-9 / header.time_unit,
                         chain.load_ff * 1e-15 / header.capacitance_unit, log,
                         chain.receiver_load_ff * 1e-15 / header.capacitance_unit)
        for edge, text in split_reports(output).items():
            try:
                report = read_report(text)
            except PathError as error:
                raise PathError(f"{log}: {edge} report of {chain.name}: {error}") from None

            # The report must follow the chain, stage by stage, with the edges
            # the senses give
            expected = tuple((f"stage{at + 1}", stage_cell(stage).output, stage.full_name)
                             for at, stage in enumerate(chain.stages))
            rises = output_rises(chain, edge == "rise")
            if report.input_edge != edge or report.output_edge != ("rise" if rises else "fall"):
                raise PathError(f"{log}: {edge} report of {chain.name} runs from a {report.input_edge} "
                                f"to a {report.output_edge}")
            if report.instances != expected:
                raise PathError(f"{log}: {edge} report of {chain.name} passes {report.instances}, not {expected}")
            delays[slew, edge] = report.arrival * header.time_unit / 1e-9
    return delays


# ------------------------------------------------------------------------------
# ngspice deck
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, chosen, build):
        self.corner     = chosen.corner
        self.thresholds = measure.Thresholds.from_header(chosen.reference)
        self.vdd        = chosen.corner.vdd
        self.build      = pathlib.Path(build)

    def ramps(self, slew_ns=SLEW_NS):
        """Full ramp times of the rising and the falling input."""
        return tuple(measure.ramp_time(slew_ns * 1e-9, self.thresholds, rising) for rising in (True, False))

    def stop(self, window):
        """Stop time of each transient, as the deck rounds it."""
        return float(decks.number(START_NS * 1e-9 + window))

    def deck(self, chain, window, slew_ns=SLEW_NS):
        start, stop = START_NS * 1e-9, self.stop(window)
        ramps = self.ramps(slew_ns)

        # By default the step follows the fastest input of the check, since the
        # internal edges of a chain stay fast under a slow input. A chain whose
        # internal edges are all slow may set a longer step.
        step = min(self.ramps()) / 50 if chain.step_ps is None else chain.step_ps * 1e-12

        # Each input edge is its own transient from its own operating point
        runs = []
        for (low, high), ramp in zip(((0, self.vdd), (self.vdd, 0)), ramps):
            runs += [decks.alter_pwl("vin", [(0, low), (start, low), (start + ramp, high)]),
                     decks.transient(stop, step),
                     decks.write("path.raw", VECTORS),
                     "destroy all"]

        # Subcircuits, one include each
        includes, written = [], {}

        def instance(name, stage, driven, output):
            cell = stage_cell(stage)
            if cell.name not in written:
                written[cell.name] = netlist.write(cell.name, self.build / "netlists")
                includes.append(f".include \"{runner.from_worker(written[cell.name], self.build)}\"")
            nodes = []
            for port in netlist.read(cell.name).ports:
                if port == stage.pin:
                    nodes.append(driven)
                elif port == cell.output:
                    nodes.append(output)
                elif port in stage.levels:
                    nodes.append("vpwr" if stage.levels[port] else "vgnd")
                else:
                    nodes.append(decks.node(port))
            return f"x{name} {' '.join(nodes)} {cell.name}"

        wires = nets(chain)
        stages = [instance(at + 1, stage, wires[at], wires[at + 1]) for at, stage in enumerate(chain.stages)]

        # Receivers, their outputs open or loaded
        loads = receivers(chain)
        stages += [instance(name, chain.receiver, net, output) for name, net, output in loads]
        if chain.receiver_load_ff:
            stages += [f"c{output} {output} 0 {decks.number(chain.receiver_load_ff * 1e-15)}"
                       for _, _, output in loads]

        title = (f"robustmargin path {self.corner.name} {chain.name} slew {slew_ns:g} ns "
                 f"window {window * 1e9:.6g} ns")
        text = decks.render("path", self.corner, {
            "title":    title,
            "includes": "\n".join(includes),
            "stages":   "\n".join(stages),
            "load":     decks.number(chain.load_ff * 1e-15),
            "saved":    " ".join(VECTORS),
            "runs":     "\n".join(runs),
        }, self.build)
        return runner.Batch(text, ("path.raw",), ((stop, stop),), VECTORS, title)

    def measure(self, path, chain, window):
        """{input edge: delay in s} of one point, or None when the output did not settle."""
        plots = rawfile.read(path)
        if len(plots) != 2:
            raise PathError(f"{path} holds {len(plots)} plots, not one for each input edge")
        start = START_NS * 1e-9
        delays = {}
        for edge, plot in zip(EDGES, plots):
            time, vin, vout = (plot[name].real for name in ("time", *VECTORS))
            # The deck rounds the stop time, so the last sample may lie a hair before it
            end = float(time[-1])
            rises = output_rises(chain, edge == "rise")
            if not measure.settled(time, vout, self.vdd if rises else 0.0, SETTLED * self.vdd, end):
                return None
            delays[edge] = measure.delay(time, vin, vout, self.vdd, edge == "rise", rises, self.thresholds,
                                         start, end)
        return delays


def ngspice_delays(chosen, chains, engine):
    """{(chain name, input slew in ns, input edge): path delay in ns} from transistor-level runs."""
    bench = Bench(chosen, engine.build)
    windows = {(chain, slew): chain.window_ns * 1e-9 for chain in chains for slew in chain.slews_ns}
    found = {}
    for attempt in range(RETRIES + 1):
        planned = list(windows.items())
        batches = [bench.deck(chain, window, slew) for (chain, slew), window in planned]
        stage = f"paths {chosen.corner.name}" + (f" retry {attempt}" if attempt else "")
        again = {}
        for ((chain, slew), window), files in zip(planned, engine.run(batches, stage)):
            delays = bench.measure(files[0], chain, window)
            if delays is None:
                again[chain, slew] = window * 2
                continue
            for edge, delay in delays.items():
                found[chain.name, slew, edge] = delay / 1e-9
        if not again:
            return found
        windows = again
    (chain, slew), window = next(iter(windows.items()))
    raise PathError(f"{chosen.path}: chain {chain.name} at slew {slew:g} ns did not settle in "
                    f"{window / 2 * 1e9:.6g} ns after {RETRIES} longer windows")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    corner:        str
    chain:         str
    slew_ns:       float
    edge:          str
    sta_ns:        float
    ngspice_ns:    float
    error_percent: float
    passed:        bool


def judge(sta_ns, ngspice_ns):
    """Relative error of the STA delay in percent, and whether it is in the bound."""
    for what, value in (("STA delay", sta_ns), ("ngspice delay", ngspice_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"{what} is {value!r}, not a finite number")
    if ngspice_ns <= 0.0:
        raise PathError(f"ngspice delay is {ngspice_ns} ns, a path delay must be above 0")
    error = (sta_ns - ngspice_ns) / ngspice_ns * 100.0
    return error, abs(error) <= BOUND_PERCENT


ERRORS = (kit.KitError, netlist.NetlistError, decks.DeckError, runner.RunError, rawfile.RawfileError,
          measure.MeasureError, arcs.FunctionError, OSError)


def check(liberty_paths, engine=None):
    """Every chain's path delays at each Liberty file's corner, STA against ngspice."""
    engine = engine or runner.Runner()
    for chain in CHAINS:
        for stage in chain.stages:
            stage_inverts(stage)

    results = []
    for path in liberty_paths:
        try:
            chosen = library(path)
            folder = pathlib.Path(engine.build) / "paths" / chosen.corner.name
            chains = [chain for chain in CHAINS if chain.runs_at(chosen.corner.name)]
            sta = {chain.name: sta_delays(chosen, chain, folder) for chain in chains}
            simulated = ngspice_delays(chosen, chains, engine)
        except ERRORS as error:
            raise PathError(f"{path}: {error}") from error
        for chain in chains:
            for slew in chain.slews_ns:
                for edge in EDGES:
                    timed = sta[chain.name][slew, edge]
                    error, passed = judge(timed, simulated[chain.name, slew, edge])
                    results.append(Result(chosen.corner.name, chain.name, slew, edge, timed,
                                          simulated[chain.name, slew, edge], error, passed))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def table(results):
    """Aligned rows of results, with a head."""
    rows = [("corner", "chain", "slew (ns)", "input", "STA (ns)", "ngspice (ns)", "error (%)", "verdict")]
    for result in results:
        rows.append((result.corner, result.chain, f"{result.slew_ns:g}", result.edge, f"{result.sta_ns:.5f}",
                     f"{result.ngspice_ns:.5f}", f"{result.error_percent:+.2f}",
                     "pass" if result.passed else "MISS"))
    widths = [max(len(row[at]) for row in rows) for at in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m robustmargin.paths",
                                     description="whole-path delays, OpenSTA against ngspice")
    parser.add_argument("liberty", nargs="*", help="Liberty files (default all in build/lib)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else list(argv))
    paths = arguments.liberty or [str(path) for path in sorted((cells.BUILD / "lib").glob("*.lib"))]
    if not paths:
        print(f"error: no Liberty file in {cells.BUILD / 'lib'}", file=sys.stderr)
        return 1

    # Progress goes to stderr, so that stdout holds the table alone
    engine = runner.Runner(jobs=arguments.jobs, echo=lambda text: print(text, file=sys.stderr, flush=True))
    results, failures = [], []
    for path in paths:
        try:
            results += check([path], engine)
        except PathError as error:
            failures.append(str(error))
    if results:
        print("\n".join(table(results)))
    misses = [result for result in results if not result.passed]
    for result in misses:
        print(f"miss: {result.corner} {result.chain} slew {result.slew_ns:g} ns input {result.edge}: "
              f"STA {result.sta_ns:.5f} ns, "
              f"ngspice {result.ngspice_ns:.5f} ns, {result.error_percent:+.2f} % against "
              f"{BOUND_PERCENT:g} %")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())

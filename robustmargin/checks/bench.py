# ==============================================================================
# bench.py
# Batched runs against one ngspice run a point
# ==============================================================================

import dataclasses
import os
import pathlib
import re
import resource
import shutil
import statistics
import subprocess
import tempfile
import time

from robustmargin import cells, kit
from robustmargin.methods import timing
from robustmargin.spice import decks, runner

CELL      = "inv_1"
CORNER    = "ss_125C_1v60"
NAIVE     = 20
LOAD_RUNS = 5
MODEL     = re.compile(r"(?i)^\.lib\s+(\"[^\"]*\"|\S+)\s+(\S+)\s*$")
LOAD      = "alter cload "
QUIT      = "quit"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def cut(batch, at, combined):
    """Point at of a project batch alone, with the combined library's .lib call.

    A point's lines run from its load change to the line before the next
    point's, and the last point's to the quit line. Nothing else changes.
    """
    if not 0 <= at < len(batch.rawfiles):
        raise BenchError(f"{batch.label}: no point {at} among {len(batch.rawfiles)}")
    lines = batch.deck.split("\n")

    # Model line
    calls = [number for number, line in enumerate(lines) if MODEL.match(line)]
    if len(calls) != 1:
        raise BenchError(f"{batch.label}: the deck holds {len(calls)} .lib lines, not one")
    section = MODEL.match(lines[calls[0]])[2]
    lines[calls[0]] = f".lib \"{combined}\" {section}"

    # Point blocks
    starts = [number for number, line in enumerate(lines) if line.startswith(LOAD)]
    ends = [number for number, line in enumerate(lines) if line.strip() == QUIT]
    if len(starts) != len(batch.rawfiles) or len(ends) != 1 or not starts or ends[0] < starts[-1]:
        raise BenchError(f"{batch.label}: the deck holds {len(starts)} point blocks and {len(ends)} quit lines "
                         f"for {len(batch.rawfiles)} rawfiles")
    bounds = list(zip(starts, starts[1:] + ends))
    for (first, last), name in zip(bounds, batch.rawfiles):
        written = re.findall(r"(?m)^write\s+(\S+)", "\n".join(lines[first:last]))
        if not written or set(written) != {name}:
            raise BenchError(f"{batch.label}: the block of {name} writes {', '.join(written) or 'nothing'}")

    first, last = bounds[at]
    text = "\n".join(lines[:starts[0]] + lines[first:last] + lines[ends[0]:])
    return runner.Batch(text, (batch.rawfiles[at],), (batch.stops[at],), batch.vectors,
                        f"{batch.label}, {batch.rawfiles[at]} alone with the combined library")


def load_deck(models, corner, bench):
    """A deck that loads the models of a corner and the cell, and runs op.

    The cell is instantiated because ngspice sets up only the model cards
    that a device uses, so a deck without it would understate the load.
    """
    cell = cells.cell(CELL)
    ports, path = bench.netlist(cell)
    nodes = [decks.node(port) for port in ports]
    sources = [f"v{pin.lower()} {pin.lower()} 0 0" for pin in cell.inputs]
    title = f"robustmargin bench model load {corner.process} {pathlib.Path(models).name}"
    text = "\n".join([title, f".lib \"{models}\" {corner.process}", f".include \"{path}\"", f".temp {corner.temp:g}",
                      f"vpower vpwr 0 {corner.vdd:g}", "vground vgnd 0 0", *sources,
                      f"xcell {' '.join(nodes)} {cell.name}", ".control", "op", "quit", ".endc", ".end", ""])
    return runner.Batch(text, (), (), (), title)


def sample(count, size):
    """size indices of range(count), the middle of each of size equal parts."""
    if not 1 <= size <= count:
        raise BenchError(f"a sample of {size} from {count} points must hold 1 to {count}")
    return [(2 * part + 1) * count // (2 * size) for part in range(size)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Counted(runner.Runner):
    """The project's runner, counting the decks it simulates and keeping each stage's batches."""

    def __init__(self, build, echo):
        super().__init__(build, jobs=1, echo=echo)
        self.decks  = 0
        self.stages = []

    def run(self, batches, stage, keep_going=False):
        self.stages.append((stage, list(batches)))
        return super().run(batches, stage, keep_going)

    def simulate(self, batch, key, worker):
        self.decks += 1
        return super().simulate(batch, key, worker)


def alone(batch, folder):
    """Wall seconds of one ngspice run in a fresh folder, checked as the runner checks a run."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "deck.sp").write_text(batch.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    start = time.perf_counter()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=runner.DECK_TIMEOUT)
        returncode, log = done.returncode, done.stdout + done.stderr
    except subprocess.TimeoutExpired as error:
        returncode, log = "a time-out", str(error.stdout or "") + f"\nstopped after {runner.DECK_TIMEOUT} s"
    found = runner.problems(folder, batch, returncode, log)
    seconds = time.perf_counter() - start

    if found:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise BenchError(f"{batch.label}: {'; '.join(found[:4])}\ndeck {folder / 'deck.sp'}\nlog tail:\n{tail}")
    return seconds


class Clock:
    """Wall time and CPU time of this process and of its finished children."""

    def __enter__(self):
        self.wall = time.perf_counter()
        self.own = resource.getrusage(resource.RUSAGE_SELF)
        self.children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return self

    def __exit__(self, *failure):
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.wall = time.perf_counter() - self.wall
        self.own = own.ru_utime + own.ru_stime - self.own.ru_utime - self.own.ru_stime
        self.children = children.ru_utime + children.ru_stime - self.children.ru_utime - self.children.ru_stime


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Side:
    """Points run by one side, with its wall time, CPU times and deck count."""
    points:   int
    wall:     float
    children: float
    own:      float
    decks:    int


@dataclasses.dataclass(frozen=True)
class Figures:
    project:         Side
    naive:           Side
    total:           int
    load_section:    float
    load_combined:   float
    section_spread:  tuple = ()
    combined_spread: tuple = ()

    @property
    def project_rate(self):
        """Points per core-second, one core, by wall time."""
        return self.project.points / self.project.wall

    @property
    def naive_rate(self):
        return self.naive.points / self.naive.wall

    @property
    def ratio(self):
        return self.project_rate / self.naive_rate

    @property
    def cpu_ratio(self):
        project = self.project.points / (self.project.children + self.project.own)
        naive = self.naive.points / (self.naive.children + self.naive.own)
        return project / naive

    @property
    def naive_scaled(self):
        """Wall seconds of the naive flow on all the project's points, scaled by count."""
        return self.naive.wall * self.project.points / self.naive.points

    @property
    def load_share(self):
        """Share of the project's wall time spent loading models."""
        return self.load_section * self.project.decks / self.project.wall

    @property
    def naive_load_share(self):
        return self.load_combined * self.naive.decks / self.naive.wall


def report(figures, cpu, allowed):
    """The printed lines of a bench."""
    project, naive = figures.project, figures.naive
    rows = [
        ("pinned CPU",                            f"{cpu} of {len(allowed)} allowed ({','.join(map(str, sorted(allowed)))})"),
        ("cell, arc and corner",                  f"{CELL} A-Y at {CORNER}"),
        ("project points",                        f"{project.points} of {figures.total} grid points, both input edges"),
        ("project stages timed",                  "probe and grid, cold cache in a fresh build folder"),
        ("project decks run",                     f"{project.decks}"),
        ("project wall time",                     f"{project.wall:.3f} s"),
        ("project ngspice CPU time",              f"{project.children:.3f} s"),
        ("project own CPU time",                  f"{project.own:.3f} s"),
        ("project points per core-second",        f"{figures.project_rate:.4g}"),
        ("naive points",                          f"{naive.points} of {project.points}, one ngspice run each"),
        ("naive wall time",                       f"{naive.wall:.3f} s"),
        ("naive ngspice CPU time",                f"{naive.children:.3f} s"),
        ("naive own CPU time",                    f"{naive.own:.3f} s"),
        ("naive points per core-second",          f"{figures.naive_rate:.4g}"),
        ("naive wall time scaled to all points",  f"{figures.naive_scaled:.1f} s"),
        ("ratio of points per core-second",       f"{figures.ratio:.4g} by wall time, {figures.cpu_ratio:.4g} by CPU time"),
        ("model load, one-section file, cell, op", f"{figures.load_section:.3f} s, {spread(figures.section_spread)}"),
        ("model load, combined library, cell, op", f"{figures.load_combined:.3f} s, {spread(figures.combined_spread)}"),
        ("project wall time loading models",      f"{100 * figures.load_share:.1f} %"),
        ("naive wall time loading models",        f"{100 * figures.naive_load_share:.1f} %"),
    ]

    # The load decks run apart from the points, so a busy machine can push a
    # share past the whole
    if figures.load_share > 1 or figures.naive_load_share > 1:
        rows.append(("note", "a share above 100 % shows that the load decks ran slower than the points"))
    width = max(len(label) for label, _ in rows)
    return [f"{label.ljust(width)}  {value}" for label, value in rows]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def pin():
    """Pin this process, and so every ngspice it starts, to the last CPU it may use."""
    allowed = os.sched_getaffinity(0)
    cpu = max(allowed)
    os.sched_setaffinity(0, {cpu})
    return cpu, allowed


def project_side(corner, header, build, count, echo):
    """The probe and grid stages of characterise on the first count grid points."""
    cell = cells.cell(CELL)
    slews, loads = timing.committed_grid(cell, corner)
    pairs = [(slew, load) for slew in slews for load in loads]
    engine = Counted(build, echo)

    with Clock() as clock:
        bench = timing.Bench(corner, header, build)
        sets = timing.sets_of(cell)
        failed = {}
        estimate = timing.estimates(sets, {cell.name: (slews, loads)}, bench, engine, failed)
        work = [(chosen, pairs[:count], estimate[chosen]) for chosen in sets if chosen in estimate]
        found = timing.simulate(work, bench, engine, "grid", failed)

    if failed:
        (chosen, pair), reason = next(iter(failed.items()))
        raise BenchError(f"{len(failed)} project points failed; the first, {chosen.label} {pair}: {reason}")
    if len(found) != count * len(sets):
        raise BenchError(f"the project measured {len(found)} points of {count * len(sets)}")

    # The first grid decks, point by point in the project's order
    grid = [batches for stage, batches in engine.stages if stage == f"grid {corner.name}"]
    if len(grid) != 1:
        raise BenchError(f"the project ran {len(grid)} first grid stages, not one")
    points = [(batch, at) for batch in grid[0] for at in range(len(batch.rawfiles))]
    side = Side(len(found), clock.wall, clock.children, clock.own, engine.decks)
    return side, points


def naive_side(points, size, build, combined):
    """One ngspice run a point, on an evenly spread sample of the project's points."""
    chosen = [points[at] for at in sample(len(points), size)]
    folder = runner.worker_folder(build, 0, "naive")
    with Clock() as clock:
        for batch, at in chosen:
            alone(cut(batch, at, combined), folder)
    return Side(len(chosen), clock.wall, clock.children, clock.own, len(chosen))


def spread(seconds):
    """The words after a median load time: the run count, least and greatest."""
    if not seconds:
        return f"median of {LOAD_RUNS}"
    return f"median of {LOAD_RUNS}, {seconds[0]:.3f} to {seconds[1]:.3f} s"


def load_time(models, corner, bench, build):
    """(median, (least, greatest)) wall seconds of a deck that only loads the models and the cell."""
    folder = runner.worker_folder(build, 0, "load")
    seconds = [alone(load_deck(models, corner, bench), folder) for _ in range(LOAD_RUNS)]
    return statistics.median(seconds), (min(seconds), max(seconds))


def run(count=None, naive=NAIVE, echo=None):
    """(figures, cpu, allowed CPUs) of one bench, pinned to one CPU."""
    echo = echo if echo is not None else (lambda text: print(text, flush=True))
    corner = kit.corner(CORNER)
    header = kit.header(kit.nearest_shipped(corner).name)
    combined = kit.combined_models()
    slews, loads = timing.committed_grid(cells.cell(CELL), corner)
    total = len(slews) * len(loads)
    count = total if count is None else count
    if not 1 <= count <= total:
        raise BenchError(f"--points must lie from 1 to the {total} grid points of {CELL} at {corner.name}")
    if not 1 <= naive <= count:
        raise BenchError(f"--naive must lie from 1 to the {count} project points")
    runner.ngspice_version()

    cpu, allowed = pin()
    try:
        with tempfile.TemporaryDirectory(prefix="robustmargin-bench-") as folder:
            build = pathlib.Path(folder)
            project, points = project_side(corner, header, build, count, echo)
            echo(f"bench: naive flow on {naive} points")
            naive_run = naive_side(points, naive, build, combined)
            echo(f"bench: model loads, {LOAD_RUNS} runs each")
            bench = timing.Bench(corner, header, build)
            section = load_time(kit.model_file(corner.process, build), corner, bench, build)
            whole = load_time(combined, corner, bench, build)
    finally:
        os.sched_setaffinity(0, allowed)
    return Figures(project, naive_run, total, section[0], whole[0], section[1], whole[1]), cpu, allowed

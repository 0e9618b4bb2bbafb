# ==============================================================================
# cli.py
# The robustmargin command
# ==============================================================================

import argparse
import datetime
import json
import signal
import subprocess
import sys

from robustmargin import cells, kit, liberty, runner, timing

PENDING = cells.ROOT / "signoff" / "pending"


class PendingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run_name():
    """The start time and source revision that name a run."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=cells.ROOT, capture_output=True, text=True)
    revision = done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "no-git"
    return f"{stamp} {revision}"


def tables_path(corner, cell):
    return cells.BUILD / "tables" / corner / f"{cell}.json"


def library_path(corner):
    return cells.BUILD / "lib" / f"{cells.KIT_LIBRARY}__{corner}.lib"


def listed_arcs(path=PENDING):
    """The arc keys that the pending list names as left out."""
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("arc:"):
            continue
        key = words[0].removeprefix("arc:")
        if len(key.split("/")) != 3 or len(words) < 4:
            raise PendingError(f"{path.name} line {number}: an arc row needs CELL/CORNER/ARC and its reason")
        keys.append(key)
    return keys


def pending_mismatch(left, listed, built):
    """(arcs left out but not listed, listed arcs that were kept), among the built cells and corners."""
    listed = [key for key in listed if tuple(key.split("/")[:2]) in built]
    return sorted(set(left) - set(listed)), sorted(set(listed) - set(left))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def corners_command(arguments):
    rows = [("corner", "process", "vdd (V)", "temp (C)", "source", "note")]
    for corner in kit.corners():
        source = "shipped" if corner.shipped else "new"
        rows.append((corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", source, corner.note))
    widths = [max(len(row[at]) for row in rows) for at in range(len(rows[0]))]
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return 0


def characterise_command(arguments):
    names = [cells.cell(name).name for name in arguments.cell] or list(cells.BUILT)
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    print(f"run {run}: {len(names)} cells at {', '.join(corner_names)}, unseen-point check {arguments.unseen}", flush=True)

    left, rows = [], []
    for corner_name in corner_names:
        corner = kit.corner(corner_name)
        results = timing.characterise(corner, names, run, arguments.unseen, work)
        for result in results:
            path = tables_path(corner.name, result["cell"])
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            left += liberty.left_out(result)
            rows += liberty.left_out_rows(result)

        # The library holds every built cell with tables at this corner
        gathered = [json.loads(tables_path(corner.name, name).read_text())
                    for name in cells.BUILT if tables_path(corner.name, name).is_file()]
        header = kit.header(kit.nearest_shipped(corner).name)
        written = liberty.write(library_path(corner.name), corner, header, gathered, run)
        print(f"wrote {written.relative_to(cells.ROOT)} with {len(gathered)} cells", flush=True)

    # Arcs left out must stand on the pending list, and only those
    report = cells.BUILD / "reports" / "left_out.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("".join(row + "\n" for row in rows))
    if rows:
        print(f"{len(rows)} arcs left out, listed in {report.relative_to(cells.ROOT)}:\n" + "\n".join(rows), flush=True)
    if arguments.unseen == "none":
        print("note: the unseen-point check was off, so signoff/pending was not compared with the arcs kept", flush=True)
        return 0
    built = {(name, corner) for name in names for corner in corner_names}
    unlisted, stale = pending_mismatch(left, listed_arcs(), built)
    for key in unlisted:
        print(f"error: arc {key} was left out and is not listed in signoff/pending", file=sys.stderr)
    for key in stale:
        print(f"error: signoff/pending lists arc {key}, which passed and is in the library", file=sys.stderr)
    return 1 if unlisted or stale else 0


def refine_command(arguments):
    from robustmargin import refine
    names = [cells.cell(name).name for name in arguments.cell] or list(cells.BUILT)
    corner_names = [kit.corner(name).name for name in arguments.corner] or ["tt_025C_1v80", *(corner.name for corner in kit.NEW_CORNERS)]
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    found = []
    for corner_name in corner_names:
        found += refine.refine(kit.corner(corner_name), names, work)
    path = refine.write(found, run)
    for entry in found:
        state = "converged" if entry.converged else "not converged"
        print(f"{entry.cell} {entry.corner}: {len(entry.slews)} slews, {len(entry.loads)} loads, "
              f"worst midpoint {entry.worst:.2f} of the bound, {state}")
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


def report_command(arguments):
    from robustmargin import report
    corner_names = [kit.corner(name).name for name in arguments.corner] or ["tt_025C_1v80", *(corner.name for corner in kit.NEW_CORNERS)]
    text = report.render(report.gather(corner_names), arguments.command_line)
    path = cells.ROOT / arguments.output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


def paths_command(arguments):
    from robustmargin import paths
    return paths.main(arguments.liberty)


def map_command(arguments):
    from robustmargin import mapping
    paths = arguments.liberty or [str(path) for path in sorted((cells.BUILD / "lib").glob("*.lib"))]
    if not paths:
        print("error: no Liberty file to map", file=sys.stderr)
        return 1
    for path in paths:
        liberty.require_written(path)
    return mapping.main(paths)


def bench_command(arguments):
    from robustmargin import bench
    print(f"run {run_name()}", flush=True)
    try:
        figures, cpu, allowed = bench.run(arguments.points, arguments.naive)
    except bench.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(bench.report(figures, cpu, allowed)))
    return 0


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="robustmargin")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("corners", help="list the shipped and the new corners")

    build = commands.add_parser("characterise", help="characterise cells and write Liberty")
    build.add_argument("--cell", action="append", default=[], help="a cell to build (repeat; default all built so far)")
    build.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the two hot corners)")
    build.add_argument("--unseen", choices=("full", "ci", "none"), default="full",
                       help="unseen-point check at every cell centre, the fixed CI subset, or none")
    build.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")

    grids = commands.add_parser("refine", help="refine the index lists by the midpoint check (outside CI)")
    grids.add_argument("--cell", action="append", default=[], help="a cell (repeat; default all built so far)")
    grids.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the CI corners)")
    grids.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")

    check = commands.add_parser("map", help="map a small design onto each written Liberty")
    check.add_argument("liberty", nargs="*", help="Liberty files (default all in build/lib)")

    chains = commands.add_parser("paths", help="time short chains with OpenSTA and with ngspice")
    chains.add_argument("liberty", nargs="*", help="Liberty files (default all in build/lib)")

    summary = commands.add_parser("report", help="write a short timing report from the written tables")
    summary.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the CI corners)")
    summary.add_argument("--command-line", required=True, help="the characterise command that made the tables")
    summary.add_argument("--output", default="reports/timing.md", help="the report, relative to the repository")

    speed = commands.add_parser("bench", help="time the runner against one ngspice run a point, on one core")
    speed.add_argument("--points", type=int, default=None, help="the first N grid points of inv_1 (default all)")
    speed.add_argument("--naive", type=int, default=20, help="points of the naive flow, evenly spread (default 20)")

    arguments = parser.parse_args(argv)

    # SIGTERM and SIGHUP raised in the main thread, so that the runner ends
    # its ngspice runs as it does on Ctrl-C
    def stop(number, frame):
        raise runner.Stopped(number)

    before = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        return {"corners": corners_command, "characterise": characterise_command,
                "refine": refine_command, "map": map_command, "paths": paths_command, "report": report_command,
                "bench": bench_command}[arguments.command](arguments)
    except (cells.CellError, kit.KitError, runner.RunError, timing.TimingError, liberty.LibertyError, PendingError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, runner.Stopped) as error:
        number = getattr(error, "number", signal.SIGINT)
        print(f"error: stopped by {signal.Signals(number).name}, runs in progress ended and not cached", file=sys.stderr)
        return 128 + number
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)

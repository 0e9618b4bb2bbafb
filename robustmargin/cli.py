# ==============================================================================
# cli.py
# The robustmargin command
# ==============================================================================

import argparse
import datetime
import json
import re
import signal
import subprocess
import sys

from robustmargin import cells, kit
from robustmargin.checks import playback, unseen
from robustmargin.liberty import reader, writer
from robustmargin.methods import floor, noise, search, timing
from robustmargin.spice import runner

PENDING = cells.ROOT / "signoff" / "pending"


class PendingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run_name():
    """The start time and source revision that name a run."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    done = subprocess.run(["git", "describe", "--always"], cwd=cells.ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        return f"{stamp} no-git"

    # git describe --dirty does not see untracked files, such as a new module
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=cells.ROOT, capture_output=True, text=True)
    dirty = changed.returncode != 0 or bool(changed.stdout.strip())
    return f"{stamp} {done.stdout.strip()}" + ("-dirty" if dirty else "")


# Folders under build/ that the commands fill themselves
BUILT_FOLDERS = ("lib", "tables", "noise", "cache", "run", "failed", "reports", "models", "netlists", "signoff")


def tables_path(corner, cell, folder=cells.BUILD):
    return folder / "tables" / corner / f"{cell}.json"


def library_path(corner, folder=cells.BUILD):
    return folder / "lib" / f"{cells.KIT_LIBRARY}__{corner}.lib"


def library_folder(name):
    """The build folder of the main library, or of a separate one under build/NAME."""
    if name is None:
        return cells.BUILD
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in BUILT_FOLDERS:
        raise cells.CellError(f"library name {name!r} must be a lower-case word other than a build folder's")
    return cells.BUILD / name


def noise_path(corner, cell):
    return cells.BUILD / "noise" / corner / f"{cell}.json"


def full_path(corner, folder=cells.BUILD):
    """The fresh write of every noise table that the playback judges, one for each library."""
    return cells.BUILD / "noise" / corner / ("full.lib" if folder == cells.BUILD else f"full_{folder.name}.lib")


def pending_leave_out(corner, path=PENDING):
    """{(cell, pin, group): reason} of the noise tables that the pending list names at a corner."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1) if path.is_file() else ():
        words = line.split(maxsplit=1)
        if words and words[0].startswith("noise:"):
            cell, row_corner, pin, group = listed_noise_key(words, path, number)
            if row_corner == corner:
                found[cell, pin, group] = words[1].strip()
    return found


def configuration_of(folder):
    """The signoff configuration's name of a library folder."""
    return "robustmargin" if folder == cells.BUILD else folder.name


def listed_absent(configuration, corner, path=None):
    """{cell: reason} of the cells that the pending list names as absent from a configuration's library at a corner."""
    path = PENDING if path is None else path
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or not words[0].startswith(f"{configuration}:liberty:"):
            continue
        key = words[0].removeprefix(f"{configuration}:liberty:").split("/")

        # Rows on other liberty items, or with patterns, leave no cell out
        if len(key) != 3 or key[2] != "present" or "*" in words[0]:
            continue
        if len(words) < 2:
            raise PendingError(f"{path.name} line {number}: a cell row needs {configuration}:liberty:CELL/CORNER/"
                               f"present and its reason")
        cells.cell(key[0])
        kit.corner(key[1])
        if key[1] == corner:
            found[key[0]] = words[1].strip()
    return found


def write_library(corner, run, leave_out=None, target=None, quiet=False, folder=cells.BUILD, names=None):
    """The Liberty file of a corner, from every cell's tables and noise results at it.

    The noise tables that signoff/pending lists are left out, unless
    leave_out names others, and so are the cells that it lists as absent
    from the library at that corner.
    """
    built = cells.built(folder != cells.BUILD)
    absent = listed_absent(configuration_of(folder), corner.name)
    chosen = [name for name in built if (names is None or name in names) and name not in absent]
    gathered = [json.loads(tables_path(corner.name, name, folder).read_text())
                for name in chosen if tables_path(corner.name, name, folder).is_file()]
    timed = {result["cell"] for result in gathered}
    noises = [json.loads(noise_path(corner.name, name).read_text())
              for name in noise.CELLS if name in timed and noise_path(corner.name, name).is_file()]

    # A separate library, such as the release, takes no noise of the CI subset
    if folder != cells.BUILD:
        subset = [f"{result['cell']} {pin}" for result in noises for pin, found in result["pins"].items()
                  if found["grid"]["subset"] == "ci"]
        if subset:
            raise noise.NoiseError(f"the noise of {', '.join(subset)} at {corner.name} is on the CI subset of its "
                                   f"lists and cannot enter the library in {folder.relative_to(cells.ROOT)}")
    header = kit.header(kit.nearest_shipped(corner).name)
    leave_out = pending_leave_out(corner.name) if leave_out is None else leave_out

    # Only tables that the results hold can be left out
    present = {(result["cell"], noise.state_key(name, state)) for result in noises
               for name, pin in result["pins"].items() for state in pin["states"]}
    leave_out = {key: reason for key, reason in leave_out.items() if key[:2] in present}
    written = writer.write(target or library_path(corner.name, folder), corner, header, gathered, run, noises,
                           leave_out)
    if not quiet:
        with_noise = f", noise of {len(noises)}" if noises else ""
        left = f", {len(leave_out)} noise tables left out" if leave_out else ""
        print(f"wrote {written.relative_to(cells.ROOT)} with {len(gathered)} cells{with_noise}{left}", flush=True)
        for name in sorted(set(absent) & set(built)):
            print(f"note: {cells.cell(name).short} is left out of {written.name}, since signoff/pending lists it as "
                  f"absent", flush=True)
    return written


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


PIN_KEY = re.compile(r"([A-Z][A-Z0-9_]*)(?:\[([^\]]+)\])?")


def listed_noise_key(words, path, number):
    """(cell, corner, pin key, group) of a noise row, which must name a side state's noise table."""
    key = tuple(words[0].removeprefix("noise:").split("/"))
    if len(key) != 4 or len(words) < 2 or len(" ".join(words[1:]).split()) < 2:
        raise PendingError(f"{path.name} line {number}: a noise row needs CELL/CORNER/PIN/GROUP and its reason")
    cell, corner, pin_key, group = key
    match = PIN_KEY.fullmatch(pin_key)
    if (cell not in noise.CELLS or not cells.CORNER.fullmatch(corner) or match is None
            or group not in (*reader.IMMUNITY_GROUPS, *reader.PROPAGATED_GROUPS)):
        raise PendingError(f"{path.name} line {number}: {words[0]} names no noise table of a noise cell")
    if match[1] not in cells.cell(cell).inputs:
        raise PendingError(f"{path.name} line {number}: {words[0]}: {cell} has no input {match[1]}")
    try:
        side = noise.state_of(cells.cell(cell), match[1], match[2] or "")
    except (noise.NoiseError, cells.CellError) as error:
        raise PendingError(f"{path.name} line {number}: {words[0]}: {error}") from None
    named = noise.pin_key(match[1], noise.condition_of(cells.cell(cell), match[1], side))
    if named != pin_key:
        raise PendingError(f"{path.name} line {number}: {words[0]} must name the pin as {named}")
    return key


def listed_noise(path=PENDING):
    """(cell, corner, pin, group) of every noise table that the pending list names as left out."""
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("noise:"):
            keys.append(listed_noise_key(words, path, number))
    return keys


def noise_mismatch(found, listed, full=True):
    """(errors, notes) of played-back tables against the noise rows of the pending list.

    The CI subset cannot clear a table that a full playback found missing, so
    a listed table that passed is an error only in a full playback.
    """
    errors, notes, played = [], [], set()
    for _, corner, verdicts in found:
        for verdict in verdicts:
            table = verdict.table
            key = (table.cell, corner.name, table.key, table.group)
            played.add(key)
            if not verdict.passed and key not in listed:
                errors.append(f"{'/'.join(key)} misses and is not listed in signoff/pending")
            elif verdict.passed and key in listed:
                (errors if full else notes).append(f"signoff/pending lists {'/'.join(key)}, which passed")

    # A row of a played cell and corner that names no table can never be cleared
    cells_played = {key[:2] for key in played}
    for key in sorted(listed):
        if full and key[:2] in cells_played and key not in played:
            errors.append(f"signoff/pending lists {'/'.join(key)}, which names no noise table of the library")
    return errors, notes


def library_mismatch(full_tables, written_tables, listed, corner):
    """Why a written library does not hold the full library's noise tables less the listed ones."""
    problems = []
    written = {(table.cell, table.key, table.group): table for table in written_tables}
    for table in full_tables:
        key = (table.cell, table.key, table.group)
        name = "/".join((table.cell, corner, table.key, table.group))
        if (table.cell, corner, table.key, table.group) in listed:
            if key in written:
                problems.append(f"{name} is listed in signoff/pending but stands in the library")
        elif key not in written:
            problems.append(f"{name} is missing from the library and not listed in signoff/pending")
        elif written[key].axes != table.axes or not (written[key].values == table.values).all():
            problems.append(f"{name} in the library differs from a fresh write of the same results")
    expected = {(table.cell, table.key, table.group) for table in full_tables}
    problems += [f"{'/'.join((key[0], corner, *key[1:]))} stands in the library but not in a fresh write"
                 for key in written if key not in expected]
    return problems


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
    folder = library_folder(arguments.library)
    names = [cells.cell(name).name for name in arguments.cell] or list(cells.built(arguments.library is not None))
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]

    # The main library is the CI sample, which takes no cell built for
    # separate libraries alone
    if arguments.library is None:
        extra = [cells.cell(name).short for name in names if name not in cells.BUILT]
        if extra:
            raise cells.CellError(f"{', '.join(extra)} is built into separate libraries only, such as --library "
                                  f"release, and not into the main library")
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    print(f"run {run}: {len(names)} cells at {', '.join(corner_names)}, unseen-point check {arguments.unseen}", flush=True)

    left, rows = [], []
    for corner_name in corner_names:
        corner = kit.corner(corner_name)
        results, fresh = timing.characterise(corner, names, run, arguments.unseen, work)
        unseen.fill(results, fresh)
        for result in results:
            path = tables_path(corner.name, result["cell"], folder)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            left += writer.left_out(result)
            rows += writer.left_out_rows(result)

        write_library(corner, run, folder=folder)

    # Arcs left out must stand on the pending list, and only those
    report = folder / "reports" / "left_out.txt"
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


def noise_command(arguments):
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]
    folder = library_folder(arguments.library)
    built = cells.built(arguments.library is not None)
    outside = [cells.cell(name).short for name in arguments.cell if cells.cell(name).name not in built]
    if outside:
        raise cells.CellError(f"{', '.join(outside)} is not built into the library of "
                              f"{folder.relative_to(cells.ROOT)}; name a separate one, such as --library release")
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    failed = 0
    for corner_name in corner_names:
        corner = kit.corner(corner_name)
        if corner.shipped:
            raise noise.NoiseError(f"noise is characterised at the new corners only, not at {corner.name}")
        chosen = noise_pins(arguments, corner, built)
        named = ", ".join(f"{cells.cell(name).short} {' '.join(pins)}" for name, pins in chosen)
        print(f"run {run}: noise of {named or 'no pin'} at {corner.name}", flush=True)
        for name, pins in chosen:
            cell = cells.cell(name)
            path = noise_path(corner.name, cell.name)
            path.parent.mkdir(parents=True, exist_ok=True)

            # Pins of an earlier run are kept unless simulated again, and only
            # where they were measured with the same floor
            result = json.loads(path.read_text()) if path.is_file() else None
            if result is None or result.get("floor") != noise.FLOOR:
                result = noise.result_of(corner, cell)
            try:
                result["pins"] |= noise.characterise(corner, cell, pins, run, work, arguments.ci)
            except (noise.NoiseError, search.SearchError, runner.RunError) as error:

                # The pins run again one by one, so that only the pin that fails is left out
                if len(pins) > 1:
                    print(f"note: noise of {cell.short} {' '.join(pins)} at {corner.name} stopped: {error}; "
                          f"each pin runs again alone", flush=True)
                for pin in pins:
                    try:
                        result["pins"] |= noise.characterise(corner, cell, [pin], run, work, arguments.ci)
                    except (noise.NoiseError, search.SearchError, runner.RunError) as error:
                        print(f"error: noise of {cell.short} {pin} at {corner.name} left out: {error}", file=sys.stderr)
                        result["pins"].pop(pin, None)
                        failed += 1
            path.write_text(json.dumps(result, indent=1) + "\n")
        write_library(corner, run, folder=folder)
    return 1 if failed else 0


def write_command(arguments):
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]
    names = [cells.cell(name).name for name in arguments.cell] or None

    # Cells written alone must not replace a library that holds more
    if names and not arguments.into:
        print("error: --cell writes the named cells alone and needs --into", file=sys.stderr)
        return 1
    folder = (cells.ROOT / arguments.into).resolve() if arguments.into else None
    if folder and folder.is_relative_to(cells.BUILD.resolve()) and folder.name in BUILT_FOLDERS:
        print(f"error: --into {arguments.into} is a folder that robustmargin builds itself", file=sys.stderr)
        return 1
    run = run_name()
    for corner_name in corner_names:
        missing = [name for name in names or () if not tables_path(corner_name, name).is_file()]
        if missing:
            print(f"error: {', '.join(missing)} has no tables at {corner_name}", file=sys.stderr)
            return 1
        target = None
        if arguments.into:
            target = cells.ROOT / arguments.into / f"{cells.KIT_LIBRARY}__{corner_name}.lib"
        write_library(kit.corner(corner_name), run, target=target, names=names)
    return 0


def subset_pins(corner, ci):
    """(cell, pin) of the noise results on the CI subset at a corner, which a full playback refuses."""
    found = set()
    for name in noise.CELLS:
        if noise_path(corner.name, name).is_file():
            result = json.loads(noise_path(corner.name, name).read_text())
            found |= {(result["cell"], pin) for pin, entry in result["pins"].items() if entry["grid"]["subset"] == "ci"}
    if found and not ci:
        named = ", ".join(f"{cell} {pin}" for cell, pin in sorted(found))
        raise noise.NoiseError(f"the noise of {named} at {corner.name} is on the CI subset of its lists; a full "
                               f"playback needs the committed lists")
    return found


def playback_command(arguments):
    corner_names = ([kit.corner(name).name for name in arguments.corner] or
                    [corner.name for corner in kit.NEW_CORNERS if noise_path(corner.name, noise.CELLS[0]).parent.is_dir()])
    corners = [kit.corner(name) for name in corner_names]
    if not corners or not all(any(noise_path(corner.name, name).is_file() for name in noise.CELLS) for corner in corners):
        print(f"error: no noise results to play back at {', '.join(corner_names) or 'the new corners'}", file=sys.stderr)
        return 1
    folder = library_folder(arguments.library)
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    chosen = "the fixed CI subset of grid cells" if arguments.ci else "every grid cell"
    print(f"run {run}: playback at {', '.join(corner_names)} of {chosen}, each at a third and two thirds of its "
          f"diagonal", flush=True)

    # Every table is judged from a fresh write of all of them, and the built
    # library must hold those tables less the listed ones
    listed, found, errors = set(listed_noise()), [], []
    for corner in corners:
        on_subset = subset_pins(corner, arguments.ci)
        full = write_library(corner, run, {}, full_path(corner.name, folder), quiet=True, folder=folder)
        writer.require_written(library_path(corner.name, folder))
        _, written_tables = reader.read(library_path(corner.name, folder))
        played_corner, verdicts = playback.play(full, arguments.ci, work, on_subset)
        errors += library_mismatch([verdict.table for verdict in verdicts], written_tables, listed, corner.name)
        found.append((str(library_path(corner.name, folder)), played_corner, verdicts))
    print("\n".join(playback.summary(found)), flush=True)

    # Rows of the tables that missed, in the form of signoff/pending
    rows = [playback.pending_row(corner, verdict, run, not arguments.ci) for _, corner, verdicts in found
            for verdict in verdicts if not verdict.passed]
    listing = cells.BUILD / "reports" / "noise_rows.txt"
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text("".join(row + "\n" for row in rows))
    if arguments.report:
        target = cells.ROOT / arguments.report
        target.parent.mkdir(parents=True, exist_ok=True)
        results = [json.loads(noise_path(corner.name, name).read_text()) for corner in corners
                   for name in noise.CELLS if noise_path(corner.name, name).is_file()]
        target.write_text(playback.report(found, run, arguments.command_line or "robustmargin noise", results,
                                          arguments.ci))
        print(f"wrote {target.relative_to(cells.ROOT)}")

    # Misses must stand on the pending list, and only those
    mismatched, notes = noise_mismatch(found, listed, full=not arguments.ci)
    errors += mismatched
    for note in notes:
        print(f"note: {note}; only a full playback can clear it")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)

    # Verdict line
    total = sum(len(verdicts) for _, _, verdicts in found)
    misses = sum(not verdict.passed for _, _, verdicts in found for verdict in verdicts)
    if errors:
        print(f"PLAYBACK FAIL: {misses} of {total} noise tables miss, {len(errors)} errors")
    elif misses:
        print(f"PLAYBACK OPEN: {misses} of {total} noise tables miss, each listed in signoff/pending and left out")
    else:
        print(f"PLAYBACK PASS: {total} of {total} noise tables within their bound")
    return 1 if errors else 0


def refine_command(arguments):
    from robustmargin.methods import refine
    if arguments.start and (not arguments.noise or arguments.resume or arguments.ci_subset):
        print("error: --start goes with --noise alone, not with --resume or --ci-subset", file=sys.stderr)
        return 1
    if arguments.noise:
        return refine_noise_command(arguments)
    names = [cells.cell(name).name for name in arguments.cell] or list(cells.RELEASE)
    corner_names = [kit.corner(name).name for name in arguments.corner] or ["tt_025C_1v80", *(corner.name for corner in kit.NEW_CORNERS)]
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    found = []
    for corner_name in corner_names:
        found += refine.refine(kit.corner(corner_name), names, work, arguments.resume)
    path = refine.write(found, run)
    for entry in found:
        state = "converged" if entry.converged else "not converged"
        print(f"{entry.cell} {entry.corner}: {len(entry.slews)} slews, {len(entry.loads)} loads, "
              f"worst midpoint {entry.worst:.2f} of the bound, {state}")
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


def noise_pins(arguments, corner=None, built=None):
    """[(cell, [pins])] named by --cell and --pin, or at a corner every pin with a committed noise grid.

    With built, the cells not named are those of the noise cells built into
    the library.
    """
    names = [cells.cell(name).name for name in arguments.cell] or [name for name in noise.CELLS
                                                                   if built is None or name in built]
    committed = noise.grids() if corner is not None and not arguments.cell and not arguments.pin else None
    chosen = []
    for name in names:
        inputs = cells.cell(name).inputs
        unknown = [pin for pin in arguments.pin if pin not in inputs]
        if unknown and len(names) == 1:
            raise cells.CellError(f"{name} has no input {', '.join(unknown)}")
        if committed is not None:
            pins = [pin for pin in inputs if (name, corner.name, pin) in committed]
        else:
            pins = [pin for pin in inputs if pin in arguments.pin] if arguments.pin else list(inputs)
        if pins:
            chosen.append((name, pins))
    return chosen


def refine_noise_command(arguments):
    from robustmargin.methods import refine
    chosen = noise_pins(arguments)
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]
    run = run_name()

    # The CI subset is cut from the committed lists, with no simulation
    if arguments.ci_subset:
        keys = [(name, corner_name, pin) for corner_name in corner_names for name, pins in chosen for pin in pins]
        path = refine.write_ci_subset(keys, run)
        print(f"wrote {path.relative_to(cells.ROOT)} with {len(keys)} pins")
        return 0
    work = runner.Runner(jobs=arguments.jobs)
    found = []
    for corner_name in corner_names:
        for name, pins in chosen:
            for pin in pins:
                if arguments.start:
                    entry = refine.start_noise(kit.corner(corner_name), cells.cell(name), pin, work)
                    found.append(entry)
                    print(f"{entry.cell} {entry.pin} {entry.corner}: starting lists of {len(entry.widths)} widths "
                          f"and {len(entry.loads)} loads, not refined", flush=True)
                    refine.write_noise(found, run)
                    continue
                entry = refine.refine_noise(kit.corner(corner_name), cells.cell(name), pin, work, arguments.resume)
                found.append(entry)
                state = "converged" if entry.converged else "not converged"
                print(f"{entry.cell} {entry.pin} {entry.corner}: {len(entry.widths)} widths, {len(entry.loads)} loads, "
                      f"heights {', '.join(str(len(shares)) for shares in entry.heights.values())}, "
                      f"worst midpoint {entry.worst:.2f} of the bound, {state}", flush=True)
                refine.write_noise(found, run)
    print(f"wrote {noise.GRIDS.relative_to(cells.ROOT)}")
    return 0


def floor_command(arguments):
    corner_names = [kit.corner(name).name for name in arguments.corner] or [corner.name for corner in kit.NEW_CORNERS]
    run = run_name()
    work = runner.Runner(jobs=arguments.jobs)
    found = {name: floor.study(kit.corner(name), work, run) for name in corner_names}
    measured = floor.report(found, run)
    for name, records in found.items():
        print(f"{name}: floor {1000 * floor.floor_of(records):g} mV")
    print(f"floor {1000 * measured:g} mV over {', '.join(corner_names)}; wrote {floor.REPORT.relative_to(cells.ROOT)}")

    # The committed floor must be the measured one
    if abs(measured - noise.FLOOR) > 1e-9:
        print(f"error: noise.FLOOR is {1000 * noise.FLOOR:g} mV, the study measured {1000 * measured:g} mV",
              file=sys.stderr)
        return 1
    return 0


def report_command(arguments):
    from robustmargin.checks import report
    corner_names = [kit.corner(name).name for name in arguments.corner] or ["tt_025C_1v80", *(corner.name for corner in kit.NEW_CORNERS)]
    folder = library_folder(arguments.library)
    names = [cells.cell(name).name for name in arguments.cell] or cells.built(arguments.library is not None)
    text = report.render(report.gather(corner_names, folder, names), arguments.command_line)
    path = cells.ROOT / arguments.output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


def paths_command(arguments):
    from robustmargin.checks import paths
    return paths.main(arguments.liberty)


def map_command(arguments):
    from robustmargin.checks import mapping
    paths = arguments.liberty or [str(path) for path in sorted((cells.BUILD / "lib").glob("*.lib"))]
    if not paths:
        print("error: no Liberty file to map", file=sys.stderr)
        return 1
    for path in paths:
        writer.require_written(path)
    return mapping.main(paths)


def bench_command(arguments):
    from robustmargin.checks import bench
    print(f"run {run_name()}", flush=True)
    try:
        figures, cpu, allowed = bench.run(arguments.points, arguments.naive)
    except bench.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(bench.report(figures, cpu, allowed)))
    return 0


def devices_command(arguments):
    from robustmargin.checks import attribution
    from robustmargin.methods import devices

    # The CI run is one flavour at one corner on one cell pin
    corner_names = arguments.corner or ([devices.CI_CORNER] if arguments.ci else
                                        [corner.name for corner in kit.NEW_CORNERS])
    flavour_names = arguments.flavour or ([devices.CI_FLAVOUR] if arguments.ci else [])
    cell_names = arguments.cell or ([devices.CI_CELL] if arguments.ci else
                                  [name for name in noise.CELLS if name in cells.BUILT])
    pins = arguments.pin or ([devices.CI_PIN] if arguments.ci else [])
    if arguments.ci and not (len(corner_names) == len(flavour_names) == len(cell_names) == len(pins) == 1):
        print("error: --ci runs one corner, one flavour, one cell and one pin", file=sys.stderr)
        return 2
    run = run_name()

    # Points taken from the cache, which the report states
    counted = {"points": 0, "cached": 0}

    def echo(text):
        print(text, flush=True)
        match = re.search(r": (\d+) of (\d+) points from the cache", text)
        if match:
            counted["cached"] += int(match[1])
            counted["points"] += int(match[2])

    work = runner.Runner(jobs=arguments.jobs, echo=echo)
    given = [f"--{name} {value}" for name in ("corner", "flavour", "cell", "pin")
             for value in getattr(arguments, name)]
    command = arguments.command_line or " ".join(["robustmargin devices", *given, *(["--ci"] if arguments.ci else []),
                                                  *([f"--jobs {arguments.jobs}"] if arguments.jobs else [])])
    print(f"run {run}: devices of {', '.join(flavour_names) or 'every flavour'} at {', '.join(corner_names)}, "
          f"immunity of {', '.join(cells.cell(name).short for name in cell_names)} "
          f"{' '.join(pins) or 'every pin'}", flush=True)
    try:
        results = devices.study(corner_names, flavour_names, cell_names, pins, work, run, reference=not arguments.ci)
        listed = devices.listed()
    except (devices.DeviceError, noise.NoiseError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report, figures and the rows of every miss
    figures = [] if arguments.ci else attribution.plots(results)
    report = cells.ROOT / (arguments.report or ("build/reports/devices_ci.md" if arguments.ci else
                                                "reports/devices.md"))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(attribution.render(results, command, listed, figures, counted))
    listing = cells.BUILD / "reports" / "devices_rows.txt"
    listing.parent.mkdir(parents=True, exist_ok=True)
    rows = attribution.rows(results)
    listing.write_text("".join(row + "\n" for row in rows))
    print(f"wrote {report.relative_to(cells.ROOT)}" + "".join(f", {path.relative_to(cells.ROOT)}" for path in figures))

    # Verdict line
    found = attribution.misses(results)
    unlisted = [item for item in found if item.key not in listed]
    for item in unlisted:
        print(f"error: {item.key} missed and is not listed in signoff/pending:\n  {item.row(run)}", file=sys.stderr)
    total = len(results.ions) + len(results.immunities)
    if unlisted:
        print(f"DEVICES FAIL: {len(found)} of {total} deltas and ranks miss, {len(unlisted)} not listed")
    elif found:
        print(f"DEVICES OPEN: {len(found)} of {total} deltas and ranks miss, each listed in signoff/pending")
    else:
        print(f"DEVICES PASS: {total} of {total} deltas and ranks agree with the direct runs")
    return 1 if unlisted else 0


# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

def histograms_command(arguments):
    from robustmargin.studies import reference
    setting = reference.configuration(cells.ROOT / arguments.config)
    by_corner, judged = reference.gather(setting)
    if not by_corner:
        print(f"error: {arguments.config} judges no shipped corner, so there is no reference row", file=sys.stderr)
        return 1
    folder = cells.ROOT / arguments.output
    summaries = [entry for corner in sorted(by_corner) for entry in reference.summarise(corner, by_corner[corner])]
    written = reference.draw(by_corner, folder) + reference.write_summary(summaries, judged, setting, folder)
    print("\n".join(reference.table_lines(summaries)))
    for corner in sorted(judged):
        if not judged[corner].passed:
            print(f"miss  {corner}: signoff's kit median error is {judged[corner].median:.2f} %. The corner must be "
                  f"left out of the library and listed.", flush=True)
    for corner in setting.dropped:
        print(f"note: {corner} has no Liberty file in {arguments.config} and was not compared")
    print(f"wrote {', '.join(str(path.relative_to(cells.ROOT)) for path in written)}")
    return 0


def library_report_command(arguments):
    from robustmargin.studies import library, reference
    setting = reference.configuration(cells.ROOT / arguments.config)
    text = library.render(setting, arguments.command_line, arguments.histograms)
    path = cells.ROOT / arguments.output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


def study_command(arguments):
    from robustmargin.studies import coarse_step, temperature

    # An option of the other study is refused, not ignored
    foreign = {"temperature": [("--pin", arguments.pin), ("--width", arguments.width), ("--load", arguments.load),
                               ("--step", arguments.step != coarse_step.STEP_PS)],
               "coarse-step": [("--library", arguments.library), ("--hot-library", arguments.hot_library),
                               ("--noise", arguments.noise)]}[arguments.study]
    named = [option for option, given in foreign if given]
    if named:
        print(f"error: {', '.join(named)} does not apply to the {arguments.study} study", file=sys.stderr)
        return 1
    run = run_name()
    command = ("robustmargin " + " ".join(arguments.words)) if arguments.command_line is None else arguments.command_line
    path = cells.ROOT / arguments.output if arguments.output else None
    if arguments.study == "temperature":
        names = [cells.cell(name).name for name in arguments.cell] or list(cells.BUILT)
        print(f"run {run}: temperature study of {len(names)} cells", flush=True)
        found = temperature.timing_study(names, library_folder(arguments.library), library_folder(arguments.hot_library))
        noise_found = None
        if arguments.noise:
            chosen = [name for name in names if name in noise.CELLS]
            if not chosen:
                print("error: --noise names no cell whose noise is built", file=sys.stderr)
                return 1
            noise_found = temperature.noise_study(chosen, runner.Runner(jobs=arguments.jobs))
        time_unit = kit.header(kit.nearest_shipped(kit.corner(temperature.HOT[0])).name).time_unit
        text = temperature.render(found, noise_found, command, time_unit)
        path = path or cells.BUILD / "reports" / "temperature.md"
    else:
        cell = cells.cell(arguments.cell[0] if arguments.cell else coarse_step.CELL)
        if len(arguments.cell) > 1:
            print("error: the coarse-step study takes one cell", file=sys.stderr)
            return 1
        print(f"run {run}: coarse-step study of {cell.short} at {coarse_step.CORNER}, output step {arguments.step:g} ps",
              flush=True)
        verdicts, skipped = coarse_step.study(runner.Runner(jobs=arguments.jobs), cell.name, arguments.pin,
                                              arguments.width or noise.WIDTHS, arguments.load, arguments.step)
        text = coarse_step.render(verdicts, skipped, command, run, arguments.step)
        path = path or cells.BUILD / "reports" / "coarse_step.md"
        table = path.with_suffix(".csv")
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text("".join(",".join(str(field) for field in row) + "\n" for row in coarse_step.rows(verdicts)))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    print(f"wrote {path.relative_to(cells.ROOT)}")
    return 0


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="robustmargin")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("corners", help="list the shipped and the new corners")

    build = commands.add_parser("characterise", help="characterise cells and write Liberty")
    build.add_argument("--cell", action="append", default=[], help="a cell to build (repeat; default all built so far "
                                                                   "into the library named)")
    build.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the two hot corners)")
    build.add_argument("--unseen", choices=("full", "ci", "none"), default="full",
                       help="unseen-point check at every cell centre, the fixed CI subset, or none")
    build.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    build.add_argument("--library", default=None, help="a separate library under build/NAME, for cells judged "
                                                       "at other corners than the main library's")

    grids = commands.add_parser("refine", help="refine the index lists by the midpoint check (outside CI)")
    grids.add_argument("--cell", action="append", default=[], help="a cell (repeat; default all built so far, "
                                                                  "those of the release too)")
    grids.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the CI corners)")
    grids.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    grids.add_argument("--noise", action="store_true", help="refine the noise grids of the hot corners instead")
    grids.add_argument("--pin", action="append", default=[], help="with --noise, an input pin (repeat; default all)")
    grids.add_argument("--resume", action="store_true", help="start from the committed lists where they exist")
    grids.add_argument("--ci-subset", action="store_true", help="with --noise, write the fixed CI subset of the "
                                                                "committed lists of the pins named, and simulate nothing")
    grids.add_argument("--start", action="store_true", help="with --noise, write the starting lists of the pins "
                                                            "named, unrefined, simulating only a three-state "
                                                            "output's capacitance")

    glitch = commands.add_parser("noise", help="characterise noise immunity and propagated noise, and rewrite Liberty")
    glitch.add_argument("--cell", action="append", default=[], help="a cell (repeat; default every noise cell)")
    glitch.add_argument("--pin", action="append", default=[], help="an input pin (repeat; default all)")
    glitch.add_argument("--corner", action="append", default=[], help="a new corner (repeat; default both)")
    glitch.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    glitch.add_argument("--ci", action="store_true", help="the fixed CI subset of each pin's committed lists")
    glitch.add_argument("--library", default=None, help="the separate library under build/NAME to rewrite, for a "
                                                        "cell built into separate libraries only")

    rewrite = commands.add_parser("write", help="rewrite Liberty from the stored tables and noise results")
    rewrite.add_argument("--corner", action="append", default=[], help="a corner (repeat; default both new ones)")
    rewrite.add_argument("--cell", action="append", default=[], help="a cell to write alone (repeat; default all)")
    rewrite.add_argument("--into", default=None, help="a folder for the files, relative to the repository "
                                                      "(default build/lib)")

    replay = commands.add_parser("playback", help="hold the written noise tables against fresh runs")
    replay.add_argument("--corner", action="append", default=[], help="a new corner (repeat; default those with noise)")
    replay.add_argument("--ci", action="store_true", help="the fixed CI subset of grid cells, not every one")
    replay.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    replay.add_argument("--report", default=None, help="a short report to write, relative to the repository")
    replay.add_argument("--command-line", default=None, help="the command that made the noise tables, for the report")
    replay.add_argument("--library", default=None, help="the separate library under build/NAME to play back "
                                                        "(default the main one)")

    check = commands.add_parser("map", help="map a small design onto each written Liberty")
    check.add_argument("liberty", nargs="*", help="Liberty files (default all in build/lib)")

    chains = commands.add_parser("paths", help="time short chains with OpenSTA and with ngspice")
    chains.add_argument("liberty", nargs="*", help="Liberty files (default all in build/lib)")

    least = commands.add_parser("floor", help="measure the resolution floor of the output bump (outside CI)")
    least.add_argument("--corner", action="append", default=[], help="a new corner (repeat; default both)")
    least.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")

    summary = commands.add_parser("report", help="write a short timing report from the written tables")
    summary.add_argument("--corner", action="append", default=[], help="a corner (repeat; default the CI corners)")
    summary.add_argument("--command-line", required=True, help="the characterise command that made the tables")
    summary.add_argument("--output", default="reports/timing.md", help="the report, relative to the repository")
    summary.add_argument("--library", default=None, help="a separate library under build/NAME, such as the release")
    summary.add_argument("--cell", action="append", default=[], help="a cell (repeat; default all built into the "
                                                                    "library named)")

    attribute = commands.add_parser("devices", help="rank device parameters by their effect on Ion and immunity")
    attribute.add_argument("--corner", action="append", default=[], help="a new corner (repeat; default both)")
    attribute.add_argument("--flavour", action="append", default=[], help="a device flavour (repeat; default all)")
    attribute.add_argument("--cell", action="append", default=[], help="a noise cell (repeat; default all)")
    attribute.add_argument("--pin", action="append", default=[], help="an input pin (repeat; default all)")
    attribute.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    attribute.add_argument("--ci", action="store_true", help="the cross-check of one flavour at one corner on one "
                                                             "cell pin, with no margin-loss trace")
    attribute.add_argument("--report", default=None, help="the report, relative to the repository")
    attribute.add_argument("--command-line", default=None, help="the command line that the report names")

    speed = commands.add_parser("bench", help="time the runner against one ngspice run a point, on one core")
    speed.add_argument("--points", type=int, default=None, help="the first N grid points of inv_1 (default all)")
    speed.add_argument("--naive", type=int, default=20, help="points of the naive flow, evenly spread (default 20)")

    drawn = commands.add_parser("histograms", help="histograms of the error against the kit's tables, from signoff's "
                                                    "reference rows")
    drawn.add_argument("--config", default="signoff/library.toml", help="the signoff configuration that was run")
    drawn.add_argument("--output", default="build/reports/reference", help="a folder, relative to the repository")

    whole = commands.add_parser("library-report", help="write the whole-library report from signoff's report")
    whole.add_argument("--config", default="signoff/library.toml", help="the signoff configuration that was run")
    whole.add_argument("--command-line", required=True, help="the characterise command that made the library")
    whole.add_argument("--output", default="reports/library.md", help="the report, relative to the repository")
    whole.add_argument("--histograms", default="build/reports/reference", help="the folder of the histograms")

    studies = commands.add_parser("study", help="the temperature and coarse-step studies (outside CI)")
    studies.add_argument("study", choices=("temperature", "coarse-step"))
    studies.add_argument("--cell", action="append", default=[], help="a cell (repeat; temperature: default all "
                                                                     "built so far; coarse-step: one, default o21ai_2)")
    studies.add_argument("--library", default=None, help="temperature: the library under build/NAME that holds the "
                                                          "tables of the colder corners (default the main one)")
    studies.add_argument("--hot-library", default=None, help="temperature: the library that holds the hot-corner "
                                                              "tables (default the main one)")
    studies.add_argument("--noise", action="store_true", help="temperature: also compare the in-rail immunity tables, "
                                                              "searching the colder corners afresh")
    studies.add_argument("--pin", action="append", default=[], help="coarse-step: an input pin (repeat; default all)")
    studies.add_argument("--width", action="append", type=float, default=[],
                         help="coarse-step: a glitch width in ns (repeat; default the eight of the noise axis)")
    studies.add_argument("--load", action="append", type=float, default=[],
                         help="coarse-step: a load in pF (repeat; default the first, middle and last kit index)")
    studies.add_argument("--step", type=float, default=50.0, help="coarse-step: the output step in ps (default 50)")
    studies.add_argument("--jobs", type=int, default=None, help="ngspice workers (default the number of cores)")
    studies.add_argument("--output", default=None, help="the report, relative to the repository "
                                                        "(default build/reports/STUDY.md)")
    studies.add_argument("--command-line", default=None, help="the command to name in the report")

    arguments = parser.parse_args(argv)
    arguments.words = list(argv) if argv is not None else sys.argv[1:]
    if getattr(arguments, "jobs", None) is not None and arguments.jobs < 1:
        print(f"error: --jobs must be 1 or more, not {arguments.jobs}", file=sys.stderr)
        return 2

    # SIGTERM and SIGHUP raised in the main thread, so that the runner ends
    # its ngspice runs as it does on Ctrl-C
    def stop(number, frame):
        raise runner.Stopped(number)

    before = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        return {"corners": corners_command, "characterise": characterise_command, "noise": noise_command,
                "write": write_command, "playback": playback_command,
                "refine": refine_command, "floor": floor_command, "map": map_command, "paths": paths_command,
                "report": report_command, "devices": devices_command, "bench": bench_command,
                "histograms": histograms_command, "library-report": library_report_command,
                "study": study_command}[arguments.command](arguments)
    except (cells.CellError, kit.KitError, runner.RunError, timing.TimingError, noise.NoiseError, search.SearchError,
            floor.FloorError, writer.LibertyError, PendingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, runner.Stopped) as error:
        number = getattr(error, "number", signal.SIGINT)
        print(f"error: stopped by {signal.Signals(number).name}, runs in progress ended and not cached", file=sys.stderr)
        return 128 + number
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)

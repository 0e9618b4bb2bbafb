# ==============================================================================
# runner.py
# ngspice runs in worker folders, with a rawfile cache
# ==============================================================================

import concurrent.futures
import dataclasses
import functools
import hashlib
import os
import pathlib
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time

from robustmargin import cells
from robustmargin.spice import rawfile

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
BOUND     = pathlib.Path(__file__).resolve().parent / "bound.py"
INCLUDE   = re.compile(r"(?im)^\s*\.(include|inc|lib)\s+(.*?)\s*$")
ERROR     = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                       r"no such command|unable to open|cannot open|could not find|singular matrix|"
                       r"is not a valid .* line|undefined parameter|unknown subckt|too (few|many) parameters")

# A run that hangs is a failure, never a pass; the limit is far above the
# longest batch seen
DECK_TIMEOUT = 3600

# Polls of a stopped ngspice before it is killed
STOP_POLLS    = 40
STOP_INTERVAL = 0.05


class RunError(RuntimeError):
    pass


class Cancelled(Exception):
    pass


class Stopped(BaseException):
    """SIGTERM as an exception in the main thread, as KeyboardInterrupt is for SIGINT."""

    def __init__(self, number):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


@dataclasses.dataclass(frozen=True)
class Batch:
    """A deck and what it must write: each rawfile with the stop time of each of its plots.

    A DC sweep names its sweep vector as the scale, and its stop is the last
    swept value.
    """
    deck:     str
    rawfiles: tuple
    stops:    tuple
    vectors:  tuple
    label:    str
    scale:    str = "time"

    def plots(self, at):
        stop = self.stops[at]
        return stop if isinstance(stop, tuple) else (stop,)


# ------------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------------

@functools.cache
def ngspice_version():
    """The version line of the ngspice on PATH."""
    if not shutil.which("ngspice"):
        raise RunError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise RunError(f"ngspice -v printed no version line: {done.stdout[-200:]!r}")
    return lines[0]


def _words(text):
    return [word.strip("\"'") for word in text.split()]


@functools.cache
def _section(path, name):
    """The text of one .lib section of a model file."""
    text = path.read_text(errors="replace")
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        raise RunError(f"{path} has no section {name}")
    return match[1]


@functools.cache
def _file_digest(path, section):
    """Digest of a model file or one of its sections, with what it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"included file {path} is missing")
    text = _section(path, section) if section else path.read_text(errors="replace")
    digest = hashlib.sha256(f"{path.name}\0{section}\0{text}".encode())
    for line in INCLUDE.finditer(text):
        words = _words(line[2])
        if line[1].lower() == "lib" and len(words) == 1:
            digest.update(_file_digest(path, words[0]).encode())
        elif words:
            target = path.parent / words[0]
            digest.update(_file_digest(target.resolve(), words[1] if line[1].lower() == "lib" and len(words) > 1 else "").encode())
    return digest.hexdigest()


def included(deck):
    """(path, section) of every file a deck includes."""
    found = []
    for line in INCLUDE.finditer(deck):
        words = _words(line[2])
        if not words:
            raise RunError(f"an include line names no file: {line[0].strip()!r}")
        found.append((pathlib.Path(words[0]), words[1] if line[1].lower() == "lib" and len(words) > 1 else ""))
    return found


def worker_folder(build, worker, process=None):
    """One folder a worker, under one folder a process, so that runs side by side never meet."""
    return pathlib.Path(build) / "run" / str(process or os.getpid()) / f"worker-{worker}"


def from_worker(path, build=cells.BUILD):
    """A build file's path as a deck in any worker folder reaches it."""
    return os.path.relpath(path, worker_folder(build, 0))


def cache_key(deck, build=cells.BUILD):
    """SHA-256 of the deck, every file it includes, the start-up file and the ngspice version."""
    digest = hashlib.sha256(ngspice_version().encode() + b"\0" + SPICEINIT.encode() + b"\0" + deck.encode())
    for path, section in included(deck):
        if not path.is_absolute():
            path = worker_folder(build, 0) / path
        digest.update(_file_digest(path.resolve(), section).encode())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Good runs
# ------------------------------------------------------------------------------

def problems(folder, batch, returncode, log):
    """Why a finished run is no good, or an empty list."""
    found = []
    if returncode != 0:
        found.append(f"ngspice exited with {returncode}")
    found += [f"log line: {match[0].strip()}" for match in ERROR.finditer(log)][:5]
    for at, name in enumerate(batch.rawfiles):
        path = folder / name
        if not path.is_file():
            found.append(f"{name} was not written")
            continue
        try:
            plots = rawfile.read(path)
        except rawfile.RawfileError as error:
            found.append(str(error))
            continue
        stops = batch.plots(at)
        if len(plots) != len(stops):
            found.append(f"{name} holds {len(plots)} plots of {len(stops)}")
            continue
        for number, (plot, stop) in enumerate(zip(plots, stops), 1):
            missing = [vector for vector in (batch.scale, *batch.vectors) if vector not in plot.vectors]
            if missing:
                found.append(f"{name} plot {number} lacks {', '.join(missing)}")
                continue
            scale = plot.vectors[batch.scale].real
            unit = "s" if batch.scale == "time" else "V"
            if plot.points < 2 or scale[-1] < stop * (1 - 1e-6):
                found.append(f"{name} plot {number} stops at {scale[-1]:.6g} {unit} of {stop:.6g} {unit}")
    return found


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, build=cells.BUILD, jobs=None, echo=None):
        if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
            raise RunError(f"the number of ngspice workers must be 1 or more, not {jobs!r}")
        self.build  = pathlib.Path(build)
        self.jobs   = jobs or len(os.sched_getaffinity(0))
        self.echo   = echo if echo is not None else (lambda text: print(text, flush=True))
        self.cache  = self.build / "cache"
        self.failed = self.build / "failed"
        self.lock   = threading.Lock()
        self.live   = set()
        self.halted = False

    def entry(self, key):
        return self.cache / key[:2] / key

    def cached(self, batch, key):
        """The cached rawfiles of a batch, or None; an entry that does not read is removed."""
        folder = self.entry(key)
        if not folder.is_dir():
            return None
        found = problems(folder, batch, 0, "")
        if not found:
            return tuple(folder / name for name in batch.rawfiles)
        reason = "; ".join(found[:2]).replace("\n", " ")
        self.echo(f"cache entry {folder} does not read ({reason}), removed and run again")

        # Renamed aside first, so that a run beside this one never meets a
        # half-removed entry
        aside = self.cache / "staging" / f"removed.{key}.{os.getpid()}.{threading.get_ident()}"
        aside.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.rename(folder, aside)
        except FileNotFoundError:
            return None
        shutil.rmtree(aside)
        return None

    def stop(self, futures):
        """End every running ngspice and start no more."""
        for future in futures:
            future.cancel()
        with self.lock:
            self.halted = True
            running = list(self.live)
        for process in running:
            process.terminate()
        for _ in range(STOP_POLLS):
            if all(process.poll() is not None for process in running):
                break
            time.sleep(STOP_INTERVAL)
        for process in running:
            if process.poll() is None:
                process.kill()

    def run(self, batches, stage, keep_going=False):
        """The rawfile paths of each batch, simulated or from the cache.

        With keep_going, a failed batch gives its RunError in place of paths
        and the others still run; otherwise the first failure raises.
        """
        planned = sum(len(batch.rawfiles) for batch in batches)
        results, done, lock = [None] * len(batches), 0, threading.Lock()
        keys, work = [cache_key(batch.deck, self.build) for batch in batches], []
        for at, (batch, key) in enumerate(zip(batches, keys)):
            results[at] = self.cached(batch, key)
            if results[at] is None:
                work.append(at)
            else:
                done += len(batch.rawfiles)
        self.echo(f"{stage}: {done} of {planned} points from the cache, {len(work)} decks to run on {self.jobs} workers")
        if not work:
            return results

        workers = queue.Queue()
        for number in range(min(self.jobs, len(work))):
            workers.put(number)
        step = max(1, planned // 10)

        def one(at):
            nonlocal done
            worker = workers.get()
            try:
                paths = self.simulate(batches[at], keys[at], worker)
            finally:
                workers.put(worker)
            with lock:
                before, done = done, done + len(batches[at].rawfiles)
                if done // step != before // step or done == planned:
                    self.echo(f"{stage}: {done} of {planned} points")
            return paths

        errors, futures = [], {}
        self.halted = False
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=min(self.jobs, len(work))) as pool:
                try:
                    futures = {pool.submit(one, at): at for at in work}
                    for future in concurrent.futures.as_completed(futures):
                        try:
                            results[futures[future]] = future.result()
                        except RunError as error:
                            errors.append(error)
                            if keep_going:
                                results[futures[future]] = error
                                continue
                            for other in futures:
                                other.cancel()

                # Ended here, because the pool's shutdown waits for every
                # running thread and so for its ngspice
                except BaseException:
                    self.stop(futures)
                    raise
        finally:
            shutil.rmtree(worker_folder(self.build, 0).parent, ignore_errors=True)
        if errors and keep_going:
            self.echo(f"{stage}: {len(errors)} of {len(work)} decks failed; their points are left out")
        elif errors:
            raise RunError(f"{len(errors)} of {len(work)} decks of {stage} failed; the first:\n{errors[0]}")
        return results

    def simulate(self, batch, key, worker):
        folder = worker_folder(self.build, worker)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(batch.deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

        # Each ngspice runs in a process group of its own, so that a Ctrl-C
        # reaches the runner alone. ngspice -b answers SIGINT by ending its
        # tran and exiting 0 with a cut-off rawfile. It is started through
        # bound.py, which asks the kernel to kill it when this process dies.
        with self.lock:
            if self.halted:
                raise Cancelled(batch.label)
            command = [sys.executable, "-S", str(BOUND), str(os.getpid()), "ngspice", "-b", "deck.sp"]
            process = subprocess.Popen(command, cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True, errors="replace", process_group=0)
            self.live.add(process)
        try:
            stdout, stderr = process.communicate(timeout=DECK_TIMEOUT)
            returncode, log = process.returncode, stdout + stderr
        except subprocess.TimeoutExpired:
            process.kill()
            stdout, _ = process.communicate()
            returncode, log = "a time-out", stdout + f"\nstopped after {DECK_TIMEOUT} s"
        finally:
            with self.lock:
                self.live.discard(process)
                halted = self.halted
        if halted:
            raise Cancelled(batch.label)
        (folder / "ngspice.log").write_text(log)

        found = problems(folder, batch, returncode, log)
        if found:
            kept = self.failed / key
            if kept.exists():
                shutil.rmtree(kept)
            shutil.copytree(folder, kept)
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise RunError(f"{batch.label}: {'; '.join(found[:4])}\ndeck {kept / 'deck.sp'}\nlog tail:\n{tail}")

        # Written under a temporary name and renamed, so that a reader never
        # sees a half-written entry
        final = self.entry(key)
        staging = self.cache / "staging" / f"{key}.{os.getpid()}.{worker}"
        if staging.exists():
            shutil.rmtree(staging)
        staging.mkdir(parents=True)
        for name in (*batch.rawfiles, "deck.sp", "ngspice.log"):
            shutil.move(folder / name, staging / name)
        final.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.rename(staging, final)
        except OSError:
            # Another run cached the same deck first. Its entry stays if it
            # reads, and is otherwise removed and replaced by this one.
            if self.cached(batch, key):
                shutil.rmtree(staging)
            else:
                os.rename(staging, final)
        return tuple(final / name for name in batch.rawfiles)

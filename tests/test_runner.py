# ==============================================================================
# test_runner.py
# Tests of the ngspice runner and its cache
# ==============================================================================

import os
import pathlib
import shutil
import signal
import subprocess
import sys
import threading
import time

import pytest

from robustmargin import cells
from robustmargin.spice import rawfile, runner
from robustmargin.spice.runner import Batch, RunError, Runner

LONG_RUN = pathlib.Path(__file__).resolve().parent / "cases" / "runner" / "long_run.py"

RC_DECK = """rc step for the runner tests
.include "{include}"
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 {capacitance}
.control
set filetype=binary
save v(in) v(out)
tran 1p 5n 0 10p
write step.raw v(in) v(out)
quit
.endc
.end
"""


def deck(tmp_path, capacitance="1p", body=RC_DECK):
    include = tmp_path / "params.spice"
    if not include.exists():
        include.write_text("* parameters of the runner tests\n.param unused=1\n")
    return body.format(include=include, capacitance=capacitance)


def batch(text, stop=5e-9):
    return Batch(text, ("step.raw",), (stop,), ("v(in)", "v(out)"), "runner test")


def quiet(tmp_path, jobs=1):
    said = []
    return Runner(build=tmp_path / "build", jobs=jobs, echo=said.append), said


# ------------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------------

def test_key_changes_with_the_deck_text(tmp_path):
    assert runner.cache_key(deck(tmp_path, "1p")) != runner.cache_key(deck(tmp_path, "2p"))


def test_key_changes_when_an_included_file_changes(tmp_path):
    text = deck(tmp_path)
    before = runner.cache_key(text)
    (tmp_path / "params.spice").write_text("* parameters of the runner tests\n.param unused=2\n")
    runner._file_digest.cache_clear()
    runner._section.cache_clear()
    assert runner.cache_key(text) != before


def test_key_follows_nested_includes(tmp_path):
    nested = tmp_path / "nested.spice"
    nested.write_text(".param inner=1\n")
    text = deck(tmp_path)
    (tmp_path / "params.spice").write_text(f".include \"nested.spice\"\n")
    runner._file_digest.cache_clear()
    before = runner.cache_key(text)
    nested.write_text(".param inner=2\n")
    runner._file_digest.cache_clear()
    assert runner.cache_key(text) != before


def test_key_holds_the_ngspice_version(monkeypatch, tmp_path):
    text = deck(tmp_path)
    before = runner.cache_key(text)
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-99 : another build")
    assert runner.cache_key(text) != before


def test_missing_include_raises(tmp_path):
    text = deck(tmp_path).replace("params.spice", "absent.spice")
    with pytest.raises(RunError, match="missing"):
        runner.cache_key(text)


def test_only_the_named_model_section_is_hashed(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param a=1\n.endl tt\n.lib ss\n.param a=2\n.endl ss\n")
    text = f"title\n.lib \"{library}\" tt\n.end\n"
    before = runner.cache_key(text)
    library.write_text(".lib tt\n.param a=1\n.endl tt\n.lib ss\n.param a=3\n.endl ss\n")
    runner._file_digest.cache_clear()
    runner._section.cache_clear()
    assert runner.cache_key(text) == before
    library.write_text(".lib tt\n.param a=4\n.endl tt\n.lib ss\n.param a=3\n.endl ss\n")
    runner._file_digest.cache_clear()
    runner._section.cache_clear()
    assert runner.cache_key(text) != before


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_good_run_is_cached_and_served_again(tmp_path):
    work, said = quiet(tmp_path)
    first, = work.run([batch(deck(tmp_path))], "test")
    assert first[0].is_file() and "cache" in first[0].parts
    assert (first[0].parent / "deck.sp").read_text() == deck(tmp_path)
    second, = work.run([batch(deck(tmp_path))], "test")
    assert second == first
    assert said[-1].startswith("test: 1 of 1 points from the cache")


def test_worker_folder_sets_one_thread(tmp_path):
    work, _ = quiet(tmp_path)
    path, = work.run([batch(deck(tmp_path))], "test")[0]
    assert (path.parent / "ngspice.log").is_file()
    assert "set num_threads=1" in runner.SPICEINIT
    assert not (tmp_path / "build/run" / str(runner.os.getpid())).exists()


def test_garbled_deck_raises_and_leaves_no_cache_entry(tmp_path):
    text = deck(tmp_path).replace("r1 in out 1k", "r1 in out one kilo-ohm")
    work, _ = quiet(tmp_path)
    with pytest.raises(RunError) as caught:
        work.run([batch(text)], "test")
    message = str(caught.value)
    assert "deck " in message and "log tail" in message
    assert not work.entry(runner.cache_key(text)).exists()
    assert (tmp_path / "build/failed" / runner.cache_key(text) / "deck.sp").is_file()


def test_unknown_command_in_control_block_fails(tmp_path):
    text = deck(tmp_path).replace("write step.raw", "wirte step.raw")
    work, _ = quiet(tmp_path)
    with pytest.raises(RunError):
        work.run([batch(text)], "test")


def test_run_that_stops_short_of_its_time_is_rejected(tmp_path):
    # The deck runs to 5 ns, the batch expects 6 ns, as after an aborted tran
    work, _ = quiet(tmp_path)
    text = deck(tmp_path)
    with pytest.raises(RunError, match="stops at"):
        work.run([batch(text, stop=6e-9)], "test")
    assert not work.entry(runner.cache_key(text)).exists()


def test_cut_off_rawfile_is_rejected(tmp_path):
    work, _ = quiet(tmp_path)
    path, = work.run([batch(deck(tmp_path))], "test")[0]
    folder = tmp_path / "cut"
    folder.mkdir()
    data = path.read_bytes()
    (folder / "step.raw").write_bytes(data[:-100])
    found = runner.problems(folder, batch(""), 0, "")
    assert found and "step.raw" in found[0]


def test_missing_rawfile_and_error_line_are_problems(tmp_path):
    found = runner.problems(tmp_path, batch(""), 0, "Error: unknown parameter\n")
    assert any("log line" in entry for entry in found)
    assert any("was not written" in entry for entry in found)


def test_nonzero_exit_is_a_problem(tmp_path):
    work, _ = quiet(tmp_path)
    path, = work.run([batch(deck(tmp_path))], "test")[0]
    folder = tmp_path / "copy"
    folder.mkdir()
    shutil.copy(path, folder / "step.raw")
    assert runner.problems(folder, batch(""), 0, "") == []
    assert runner.problems(folder, batch(""), 1, "") == ["ngspice exited with 1"]


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    runner.ngspice_version.cache_clear()
    try:
        with pytest.raises(RunError, match="not on PATH"):
            runner.ngspice_version()
    finally:
        runner.ngspice_version.cache_clear()


def test_relative_include_is_hashed_from_the_worker_folder(tmp_path):
    netlists = tmp_path / "build" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "cell.spice").write_text(".subckt cell a y\nr1 a y 1k\n.ends\n")
    reach = runner.from_worker(netlists / "cell.spice", tmp_path / "build")
    assert reach == "../../../netlists/cell.spice"
    text = f"title\n.include \"{reach}\"\n.end\n"
    before = runner.cache_key(text, tmp_path / "build")
    (netlists / "cell.spice").write_text(".subckt cell a y\nr1 a y 2k\n.ends\n")
    runner._file_digest.cache_clear()
    assert runner.cache_key(text, tmp_path / "build") != before


def test_key_holds_the_start_up_file(monkeypatch, tmp_path):
    text = deck(tmp_path)
    before = runner.cache_key(text)
    monkeypatch.setattr(runner, "SPICEINIT", runner.SPICEINIT + "set ngbehavior=ps\n")
    assert runner.cache_key(text) != before


def test_keep_going_returns_the_failure_in_place(tmp_path):
    work, _ = quiet(tmp_path)
    good, bad = batch(deck(tmp_path)), batch(deck(tmp_path).replace("r1 in out 1k", "r1 in out one kilo-ohm"))
    results = work.run([bad, good], "test", keep_going=True)
    assert isinstance(results[0], RunError)
    assert results[1][0].is_file()


# ------------------------------------------------------------------------------
# Damaged cache entries
# ------------------------------------------------------------------------------

def damaged_entry(tmp_path, damage):
    work, said = quiet(tmp_path)
    path, = work.run([batch(deck(tmp_path))], "test")[0]
    size = path.stat().st_size
    damage(path)
    return work, said, path, size


@pytest.mark.parametrize("damage, reason", [
    (lambda path: path.write_bytes(path.read_bytes()[:-100]), "step.raw"),
    (lambda path: path.unlink(),                              "step.raw was not written"),
], ids=["cut short", "missing"])
def test_damaged_entry_is_reported_removed_and_run_again(tmp_path, damage, reason):
    work, said, path, size = damaged_entry(tmp_path, damage)
    again, = work.run([batch(deck(tmp_path))], "test")
    reports = [line for line in said if line.startswith("cache entry")]
    assert len(reports) == 1 and str(path.parent) in reports[0] and reason in reports[0]
    assert "\n" not in reports[0]
    assert again[0] == path and path.stat().st_size == size
    assert rawfile.read(again[0])[0].vectors["v(out)"].real[-1] > 0.9
    assert not list((work.cache / "staging").iterdir())
    said.clear()
    work.run([batch(deck(tmp_path))], "test")
    assert said == ["test: 1 of 1 points from the cache, 0 decks to run on 1 workers"]


def test_damaged_entry_met_at_the_rename_is_replaced(tmp_path):
    # Another run's entry under the same key, found when this run renames its own
    work, said, path, size = damaged_entry(tmp_path, lambda path: path.write_bytes(b"garbled"))
    again = work.simulate(batch(deck(tmp_path)), runner.cache_key(deck(tmp_path)), 0)
    assert again == (path,) and path.stat().st_size == size
    assert any(line.startswith("cache entry") for line in said)


# ------------------------------------------------------------------------------
# Stops
# ------------------------------------------------------------------------------

def ngspice_under(folder):
    """Process ids of ngspice runs whose working folder lies under a folder."""
    found = []
    for entry in pathlib.Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "comm").read_text().strip()
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command == "ngspice" and where.startswith(str(folder) + os.sep):
            found.append(int(entry.name))
    return found


def within(done, polls):
    """Whether a condition holds within a count of 50 ms polls."""
    for _ in range(polls):
        if done():
            return True
        time.sleep(0.05)
    return done()


def test_no_ngspice_starts_after_a_stop(tmp_path):
    work, _ = quiet(tmp_path)
    work.halted = True
    with pytest.raises(runner.Cancelled):
        work.simulate(batch(deck(tmp_path)), runner.cache_key(deck(tmp_path)), 0)
    assert not work.cache.exists() and not work.failed.exists()
    assert not list(runner.worker_folder(work.build, 0).glob("*.raw"))


def test_ngspice_deaf_to_sigterm_is_killed(monkeypatch, tmp_path):
    work, _ = quiet(tmp_path)
    key = runner.cache_key(deck(tmp_path))
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} -c 'import signal, time; signal.signal(signal.SIGTERM, "
                    f"signal.SIG_IGN); open(\"ready\", \"w\").close(); time.sleep(60)'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    caught = []

    def simulate():
        try:
            work.simulate(batch(deck(tmp_path)), key, 0)
        except runner.Cancelled as error:
            caught.append(error)

    thread = threading.Thread(target=simulate)
    thread.start()
    try:
        assert within(lambda: (runner.worker_folder(work.build, 0) / "ready").exists(), 200)
        process, = work.live
        work.stop([])
        assert within(lambda: not thread.is_alive(), 200) and caught
        assert process.returncode == -signal.SIGKILL
        assert not work.cache.exists() and not work.failed.exists()
    finally:
        for process in list(work.live):
            process.kill()
        within(lambda: not thread.is_alive(), 200)


# A terminal's Ctrl-C reaches the whole foreground process group, while kill
# reaches the process alone
@pytest.mark.parametrize("number, send", [
    (signal.SIGTERM, os.kill),
    (signal.SIGHUP,  os.kill),
    (signal.SIGINT,  os.killpg),
])
def test_signal_ends_the_runs_and_keeps_nothing(tmp_path, number, send):
    build = tmp_path / "build"
    environment = dict(os.environ, PYTHONPATH=str(cells.ROOT))
    # A shell that starts a job in the background sets SIGINT to ignored, and
    # Python keeps it so. The child is given the default, as a terminal gives it.
    child = subprocess.Popen([sys.executable, str(LONG_RUN), str(build)], env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True, process_group=0,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        started = within(lambda: ngspice_under(build / "run") or child.poll() is not None, 400)
        assert started and ngspice_under(build / "run"), "the long run never started its ngspice"
        assert all(os.getpgid(pid) != child.pid for pid in ngspice_under(build / "run"))
        send(child.pid, number)
        assert within(lambda: child.poll() is not None, 100), "the runner did not end within 100 polls of the signal"
        _, err = child.communicate()
        assert child.returncode == 128 + number
        assert err.splitlines() == [f"error: stopped by {signal.Signals(number).name}, runs in progress ended and not cached"]
        assert ngspice_under(build) == []
        assert not (build / "run" / str(child.pid)).exists()
        assert not list((build / "cache").glob("*/*")) and not (build / "failed").exists()
    finally:
        for pid in ngspice_under(build):
            os.kill(pid, signal.SIGKILL)
        if child.poll() is None:
            child.kill()
            child.communicate()

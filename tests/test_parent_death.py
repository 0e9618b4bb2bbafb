# ==============================================================================
# test_parent_death.py
# ngspice ends with the Python process that started it
# ==============================================================================

import os
import pathlib
import signal
import subprocess
import sys
import time

import pytest

from robustmargin import cells
from robustmargin.spice import bound

LONG_RUN = pathlib.Path(__file__).resolve().parent / "cases" / "runner" / "long_run.py"


def running_under(folder, name="ngspice"):
    """Process ids of the runs of a command, or of any command, whose working folder lies under a folder."""
    found = []
    for entry in pathlib.Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "comm").read_text().strip()
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if name in (None, command) and where.startswith(str(folder) + os.sep):
            found.append(int(entry.name))
    return found


def ngspice_under(folder):
    return running_under(folder)


def within(done, polls):
    """Whether a condition holds within a count of 50 ms polls."""
    for _ in range(polls):
        if done():
            return True
        time.sleep(0.05)
    return done()


# ------------------------------------------------------------------------------
# A killed runner leaves no ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("send", [os.kill, os.killpg], ids=["process", "process group"])
def test_sigkill_of_the_runner_ends_its_ngspice(tmp_path, send):
    build = tmp_path / "build"
    environment = dict(os.environ, PYTHONPATH=str(cells.ROOT))
    child = subprocess.Popen([sys.executable, str(LONG_RUN), str(build)], env=environment, stdout=subprocess.DEVNULL,
                             stderr=subprocess.DEVNULL, process_group=0)
    try:
        started = within(lambda: ngspice_under(build / "run") or child.poll() is not None, 400)
        assert started and ngspice_under(build / "run"), "the long run never started its ngspice"
        running = ngspice_under(build / "run")

        # ngspice runs in a group of its own, so the group's SIGKILL misses it
        assert all(os.getpgid(pid) != child.pid for pid in running)
        send(child.pid, signal.SIGKILL)
        child.wait(timeout=10)
        assert within(lambda: ngspice_under(build) == [], 40), f"ngspice {running} outlived its parent"
    finally:
        for pid in ngspice_under(build):
            os.kill(pid, signal.SIGKILL)
        if child.poll() is None:
            child.kill()
            child.wait()


# ngspice writes its progress to a pipe and so dies of SIGPIPE soon after its
# parent. A stand-in that sleeps without a word shows the death signal alone.
def test_sigkill_of_the_runner_ends_a_silent_run(tmp_path):
    build = tmp_path / "build"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!{sys.executable}\nimport sys, time\n"
                    f"if '-v' in sys.argv:\n    print('** ngspice-45 : Circuit level simulation program')\n"
                    f"    sys.exit(0)\nopen('ready', 'w').close()\ntime.sleep(60)\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PYTHONPATH=str(cells.ROOT), PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    child = subprocess.Popen([sys.executable, str(LONG_RUN), str(build)], env=environment, stdout=subprocess.DEVNULL,
                             stderr=subprocess.DEVNULL, process_group=0)
    try:
        assert within(lambda: list((build / "run").glob("*/worker-0/ready")) or child.poll() is not None, 400)
        running = running_under(build / "run", None)
        assert running, "the stand-in never started"
        os.kill(child.pid, signal.SIGKILL)
        child.wait(timeout=10)
        assert within(lambda: running_under(build, None) == [], 40), f"{running} outlived its parent"
    finally:
        for pid in running_under(build, None):
            os.kill(pid, signal.SIGKILL)
        if child.poll() is None:
            child.kill()
            child.wait()


# ------------------------------------------------------------------------------
# The starter itself
# ------------------------------------------------------------------------------

def test_starter_runs_the_program_in_its_own_process():
    # The program replaces the starter, so its parent is the caller
    done = subprocess.run([sys.executable, "-S", str(pathlib.Path(bound.__file__)), str(os.getpid()), "sh", "-c",
                           "echo $PPID; exit 3"], capture_output=True, text=True, timeout=30)
    assert done.returncode == 3
    assert done.stdout.split() == [str(os.getpid())]


def test_starter_whose_parent_is_gone_does_not_start_the_program(tmp_path):
    marker = tmp_path / "started"
    done = subprocess.run([sys.executable, "-S", str(pathlib.Path(bound.__file__)), "1", "touch", str(marker)],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 1 and not marker.exists()


@pytest.mark.parametrize("arguments", [[], ["123"], ["x", "true"], ["-5", "true"]])
def test_starter_refuses_missing_or_garbled_arguments(arguments):
    done = subprocess.run([sys.executable, "-S", str(pathlib.Path(bound.__file__)), *arguments],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 2 and done.stderr.startswith("usage: bound.py")

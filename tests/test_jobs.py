# ==============================================================================
# test_jobs.py
# Worker counts below one are refused
# ==============================================================================

import os
import subprocess
import sys

import pytest

from robustmargin import cells, cli
from robustmargin.spice import runner


@pytest.mark.parametrize("jobs", ["0", "-2"])
@pytest.mark.parametrize("command", ["characterise", "noise", "playback", "refine", "floor"])
def test_count_below_one_is_refused_in_one_line(command, jobs, capsys):
    assert cli.main([command, "--jobs", jobs]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err == f"error: --jobs must be 1 or more, not {jobs}\n"


def test_refusal_exits_non_zero_before_any_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "robustmargin", "characterise", "--cell", "inv_1", "--jobs", "0"],
                          cwd=cells.ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert done.stderr.splitlines() == ["error: --jobs must be 1 or more, not 0"]
    assert "run " not in done.stdout


@pytest.mark.parametrize("jobs", [0, -2, 1.5, True, "2"])
def test_runner_refuses_a_count_below_one_or_not_a_whole_number(tmp_path, jobs):
    with pytest.raises(runner.RunError, match="1 or more"):
        runner.Runner(build=tmp_path, jobs=jobs)


@pytest.mark.parametrize("jobs", [1, 3])
def test_runner_takes_a_count_of_one_or_more(tmp_path, jobs):
    assert runner.Runner(build=tmp_path, jobs=jobs).jobs == jobs


def test_runner_without_a_count_takes_every_core_it_may_use(tmp_path):
    assert runner.Runner(build=tmp_path).jobs == len(os.sched_getaffinity(0))

# ==============================================================================
# test_three_state_pull.py
# Enabled ebufn_2 output against the pull of a disable run
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

from robustmargin import kit
from robustmargin.kit import netlist
from robustmargin.spice import runner

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "three_state" / "pull.sp"
VDD  = 1.6

# Z in V with A high and the pull to ground, and with A low and the pull to
# vdd, at ss_125C_1v60 and ss_150C_1v60 with TE_B low
HELD = {
    (125, "10k"):  (0.7097,  0.3885),
    (125, "100k"): (1.5070,  0.03885),
    (125, "1meg"): (1.5907,  0.003886),
    (150, "10k"):  (0.7383,  0.4070),
    (150, "100k"): (1.5076,  0.04102),
    (150, "1meg"): (1.5907,  0.004106),
}


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pull")
    return kit.model_file("ss", folder / "build"), netlist.write("sky130_fd_sc_hd__ebufn_2", folder)


def held(files, folder, pull, a, rail, temp=125):
    models, cell_netlist = files
    deck = folder / "pull.sp"
    deck.write_text(DECK.read_text().format(models=models, netlist=cell_netlist, pull=pull, a=a, rail=rail,
                                            temp=temp))

    # The runner's own start-up file, one thread and the kit's behaviour
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.findall(r"(?m)^v\(z\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("temp, pull", sorted(HELD))
def test_enabled_output_against_the_pull(files, tmp_path, temp, pull):
    high, low = HELD[temp, pull]
    assert held(files, tmp_path, pull, VDD, 0, temp) == pytest.approx(high, rel=1e-3)
    assert held(files, tmp_path, pull, 0, VDD, temp) == pytest.approx(low, rel=1e-3)


def test_ten_kilohm_holds_a_high_output_below_half_of_vdd(files, tmp_path):
    # The disable run of 10 kOhm would start more than 10 % of vdd from the
    # rail, and a keeper of 10 kOhm would stop the enabled output short of
    # the 50 % threshold
    assert held(files, tmp_path, "10k", VDD, 0) < 0.5 * VDD

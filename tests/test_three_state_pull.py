# ==============================================================================
# test_three_state_pull.py
# Enabled ebufn_2 output against the pull of a disable run
# ==============================================================================

import pathlib
import re
import subprocess

import pytest

from robustmargin import kit, netlist

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "three_state" / "pull.sp"
VDD  = 1.6

# Z in V with A high and the pull to ground, and with A low and the pull to
# vdd, at ss_125C_1v60 with TE_B low
HELD = {
    "10k":  (0.7112, 0.3885),
    "100k": (1.5072, 0.03885),
    "1meg": (1.5907, 0.003886),
}


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pull")
    return kit.model_file("ss", folder / "build"), netlist.write("sky130_fd_sc_hd__ebufn_2", folder)


def held(files, folder, pull, a, rail):
    models, cell_netlist = files
    deck = folder / "pull.sp"
    deck.write_text(DECK.read_text().format(models=models, netlist=cell_netlist, pull=pull, a=a, rail=rail))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.findall(r"(?m)^v\(z\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("pull", sorted(HELD))
def test_enabled_output_against_the_pull(files, tmp_path, pull):
    high, low = HELD[pull]
    assert held(files, tmp_path, pull, VDD, 0) == pytest.approx(high, rel=1e-3)
    assert held(files, tmp_path, pull, 0, VDD) == pytest.approx(low, rel=1e-3)


def test_ten_kilohm_holds_a_high_output_below_half_of_vdd(files, tmp_path):
    # The disable run of 10 kOhm would start more than 10 % of vdd from the
    # rail, and a keeper of 10 kOhm would stop the enabled output short of
    # the 50 % threshold
    assert held(files, tmp_path, "10k", VDD, 0) < 0.5 * VDD

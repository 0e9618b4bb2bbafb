# ==============================================================================
# test_netlist.py
# Tests of the kit subcircuit reader and writer
# ==============================================================================

import os
import pathlib

import pytest

from robustmargin.kit import netlist
from robustmargin.cells import CELLS, PREFIX
from robustmargin.kit.netlist import NetlistError

KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INVERTER    = PREFIX + "inv_1"
A2111OI     = PREFIX + "a2111oi_1"
INVERTER_X0 = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
INVERTER_X1 = "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def kit_block(cell):
    """Split lines of cell's subcircuit in the kit file, read plainly."""
    text  = (pathlib.Path(os.environ["PDK_ROOT"]) / KIT_NETLIST).read_text()
    block = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            block = []
        if block is not None and fields and not fields[0].startswith("*"):
            block.append(fields)
            if fields[0] == ".ends":
                return block
    raise AssertionError(f"{cell} not found in the kit file")


def inverter_file(folder, *body, name="inverter.spice"):
    """A small netlist holding inv_1 with the given body lines."""
    path = folder / name
    path.write_text("\n".join(("* test netlist", "", f".subckt {INVERTER} A VGND VNB VPB VPWR Y",
                               *body, ".ends", "")))
    return path


# ------------------------------------------------------------------------------
# Round trip of the eight cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_written_cell_equals_kit(cell, tmp_path):
    written = netlist.write(cell, tmp_path)
    assert written == tmp_path / f"{cell}.spice"
    assert netlist.devices_equal(netlist.read(cell), netlist.read(cell, path=written)) == []

    # Token by token against the kit's own lines
    text   = written.read_text()
    fields = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    block  = kit_block(cell)
    assert not any(line[0].startswith("+") for line in block)
    assert fields == block
    assert len(fields) >= 4

    # Banner
    assert text.startswith("* ====")
    assert "$PDK_ROOT/" + KIT_NETLIST in text
    assert os.environ["PDK_ROOT"] not in text


def test_rewrite_is_identical_and_leaves_no_temporary(tmp_path):
    first  = netlist.write(INVERTER, tmp_path).read_bytes()
    second = netlist.write(INVERTER, tmp_path).read_bytes()
    assert first == second
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{INVERTER}.spice"]


def test_default_folder_is_build_netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "BUILD", tmp_path / "build")
    assert netlist.write(INVERTER) == tmp_path / "build" / "netlists" / f"{INVERTER}.spice"


def test_emit_rejects_spaced_field():
    device = netlist.Device("X0", "VGND", "A B", "Y", "VNB", "sky130_fd_pr__nfet_01v8", (("w", "650000u"),))
    with pytest.raises(NetlistError, match="X0"):
        netlist.emit(netlist.Subcircuit(INVERTER, ("A", "Y"), (device,)))


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------

def test_planted_length_is_reported(tmp_path):
    lines   = [" ".join(fields) for fields in kit_block(A2111OI)]
    planted = [line.replace("l=150000u", "l=300000u") if line.startswith("X3 ") else line for line in lines]
    assert planted != lines
    path = tmp_path / "planted.spice"
    path.write_text("\n".join(planted) + "\n")

    kit, copy = netlist.read(A2111OI), netlist.read(A2111OI, path=path)
    assert copy.devices[3].length_um == 0.3
    for differences in (netlist.devices_equal(kit, copy), netlist.devices_equal(copy, kit)):
        assert len(differences) == 1
        assert differences[0].startswith("X3: length")


@pytest.mark.parametrize("changed, expected", [
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u",          "X0: width"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",          "X0: nodes"),
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u",      "X0: model"),
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2",   "X0: parameters"),
    ("X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",          "X0/X2: name"),
])
def test_each_difference_is_reported(changed, expected, tmp_path):
    reference = netlist.read(INVERTER, path=inverter_file(tmp_path, INVERTER_X0, INVERTER_X1))
    other     = netlist.read(INVERTER, path=inverter_file(tmp_path, changed, INVERTER_X1, name="other.spice"))
    assert netlist.devices_equal(reference, other)[0].startswith(expected)
    assert len(netlist.devices_equal(other, reference)) == 1


def test_missing_device_is_reported_in_both_orders(tmp_path):
    whole   = netlist.read(INVERTER, path=inverter_file(tmp_path, INVERTER_X0, INVERTER_X1))
    partial = netlist.read(INVERTER, path=inverter_file(tmp_path, INVERTER_X0, name="partial.spice"))
    assert netlist.devices_equal(whole, partial) == ["2 and 1 devices", "X1: only in the first"]
    assert netlist.devices_equal(partial, whole) == ["1 and 2 devices", "X1: only in the second"]


def test_sizes_compare_as_numbers(tmp_path):
    kit  = netlist.read(INVERTER)
    same = netlist.read(INVERTER, path=inverter_file(
        tmp_path, "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1000000u L=.15"))
    assert netlist.devices_equal(kit, same) == []


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X9 a b c",
    ".model nshort nmos level=54",
    "M0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    "X0 VGND A Y VNB VPB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u w=1",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000uF l=150000u",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u",
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w==1 l=150000u",
])
def test_garbled_line_names_its_number(line, tmp_path):
    path = inverter_file(tmp_path, INVERTER_X1, line)
    with pytest.raises(NetlistError, match=r"line 5\b"):
        netlist.read(INVERTER, path=path)


def test_continuation_is_joined_and_numbered_from_its_first_line(tmp_path):
    joined = inverter_file(tmp_path, "X0 VGND A Y VNB", "+ sky130_fd_pr__nfet_01v8 w=650000u l=150000u", INVERTER_X1)
    assert netlist.devices_equal(netlist.read(INVERTER), netlist.read(INVERTER, path=joined)) == []

    garbled = inverter_file(tmp_path, INVERTER_X0, "X1 VPWR A", "+ Y VPB", name="garbled.spice")
    with pytest.raises(NetlistError, match=r"line 5\b"):
        netlist.read(INVERTER, path=garbled)


def test_leading_continuation_raises(tmp_path):
    path = tmp_path / "leading.spice"
    path.write_text("+ A\n")
    with pytest.raises(NetlistError, match=r"line 1\b"):
        netlist.read(INVERTER, path=path)


def test_missing_ends_raises(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(f".subckt {INVERTER} A VGND VNB VPB VPWR Y\n{INVERTER_X0}\n")
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.read(INVERTER, path=path)


def test_ends_of_another_cell_raises(tmp_path):
    path = tmp_path / "crossed.spice"
    path.write_text(f".subckt {INVERTER} A VGND VNB VPB VPWR Y\n{INVERTER_X0}\n.ends {A2111OI}\n")
    with pytest.raises(NetlistError, match=r"line 3\b"):
        netlist.read(INVERTER, path=path)


def test_repeated_subcircuit_and_device_raise(tmp_path):
    twice = inverter_file(tmp_path, INVERTER_X0)
    twice.write_text(twice.read_text() * 2)
    with pytest.raises(NetlistError, match="defined on lines"):
        netlist.read(INVERTER, path=twice)

    repeated = inverter_file(tmp_path, INVERTER_X0, INVERTER_X0, name="repeated.spice")
    with pytest.raises(NetlistError, match="device twice"):
        netlist.read(INVERTER, path=repeated)


def test_missing_cell_raises():
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.read(PREFIX + "nocell_1")


def test_missing_and_undecodable_files_raise(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        netlist.read(INVERTER, path=tmp_path / "nokit" / "sky130_fd_sc_hd.spice")

    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(NetlistError, match="UTF-8"):
        netlist.read(INVERTER, path=binary)


def test_made_up_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.kit_netlist_path()
    with pytest.raises(NetlistError):
        netlist.write(INVERTER, tmp_path)
    assert list(tmp_path.iterdir()) == []

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError, match="PDK_ROOT"):
        netlist.kit_netlist_path()


def test_replaced_file_is_read_again(tmp_path):
    path = inverter_file(tmp_path, INVERTER_X0)
    assert netlist.read(INVERTER, path=path).devices[0].length_um == 0.15

    other = inverter_file(tmp_path, INVERTER_X0.replace("l=150000u", "l=180000u"), name="other.spice")
    os.replace(other, path)
    assert netlist.read(INVERTER, path=path).devices[0].length_um == 0.18


# ------------------------------------------------------------------------------
# Sizes and flavours
# ------------------------------------------------------------------------------

def test_inverter_sizes():
    x0 = netlist.read(INVERTER).devices[0]
    assert (x0.name, x0.model) == ("X0", "sky130_fd_pr__nfet_01v8")
    assert (x0.width_um, x0.length_um) == (0.65, 0.15)


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65),
    ("1e+06u",  1.0),
    ("0.15",    0.15),
    ("150n",    1.5e-7),
    ("2k",      2000.0),
    ("1Meg",    1e6),
    ("1M",      1e-3),
    ("1mil",    25.4e-6),
    ("-.5p",    -0.5e-12),
])
def test_spice_numbers(text, value):
    assert float(netlist.spice_decimal(text)) == value


@pytest.mark.parametrize("text", ["", "u", "1e", "1.2.3u", "1uF", "1 u", "abc"])
def test_garbled_spice_numbers_raise(text):
    with pytest.raises(NetlistError):
        netlist.spice_decimal(text)


def test_flavours_of_the_eight_cells():
    found = netlist.flavours(CELLS)
    assert sorted(found) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert {width for width, _ in found["sky130_fd_pr__nfet_01v8"]} == {0.42, 0.65}
    assert {width for width, _ in found["sky130_fd_pr__pfet_01v8_hvt"]} == {0.64, 0.94, 1.0}
    assert {length for sizes in found.values() for _, length in sizes} == {0.15}
    for sizes in found.values():
        assert list(sizes) == sorted(set(sizes))

# ==============================================================================
# test_rawfile.py
# Tests of the ngspice binary rawfile reader
# ==============================================================================

import pathlib

import numpy as np
import pytest

from robustmargin.spice import rawfile
from robustmargin.spice.rawfile import RawfileError

CASES    = pathlib.Path(__file__).resolve().parent / "cases" / "rawfile"
INVERTER = CASES / "inverter_ramp.raw"
POINTS   = 2020
NAMES    = ["time", "v(in)", "v(out)", "i(vin)"]
TYPES    = ["time", "voltage", "voltage", "current"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def header_text(variables, points, flags="real", extra=""):
    lines = ["Title: * synthetic plot",
             "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: AC Analysis",
             f"Flags: {flags}",
             f"No. Variables: {len(variables)}",
             f"No. Points: {points}"]
    if extra:
        lines.append(extra)
    lines.append("Variables:")
    for index, variable in enumerate(variables):
        lines.append(f"\t{index}\t{variable}")
    lines.append("Binary:")
    return ("\n".join(lines) + "\n").encode("ascii")


def write(tmp_path, data, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def inverter_bytes():
    return INVERTER.read_bytes()


# ------------------------------------------------------------------------------
# Committed rawfile
# ------------------------------------------------------------------------------

def test_inverter_header():
    plot = rawfile.read_one(INVERTER)
    assert plot.title    == ("* inverter_ramp.sp generates inverter_ramp.raw "
                             "for the rawfile reader tests")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags    == "real"
    assert plot.names    == NAMES
    assert plot.types    == TYPES
    assert plot.points   == POINTS


def test_inverter_size_matches_header():
    data = inverter_bytes()
    body = len(data) - (data.index(b"Binary:\n") + len(b"Binary:\n"))
    assert body == POINTS * len(NAMES) * 8


def test_inverter_vectors():
    plot = rawfile.read_one(INVERTER)
    for name in NAMES:
        assert plot[name].dtype == np.float64
        assert plot[name].shape == (POINTS,)

    time = plot["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0.0)


def test_inverter_input_levels():
    plot = rawfile.read_one(INVERTER)
    vin  = plot["v(in)"]
    assert vin[0] == pytest.approx(0.0, abs=1e-12)
    assert vin[-1] == pytest.approx(0.0, abs=1e-12)
    assert vin.max() == pytest.approx(1.8, rel=1e-12)
    middle = np.interp(1.0e-9, plot["time"], vin)
    assert middle == pytest.approx(1.8, rel=1e-12)


def test_missing_vector_names_vector_and_file():
    plot = rawfile.read_one(INVERTER)
    with pytest.raises(KeyError) as error:
        plot["v(nothing)"]
    assert "v(nothing)" in str(error.value)
    assert "inverter_ramp.raw" in str(error.value)


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

def test_cut_off_file(tmp_path):
    path = write(tmp_path, inverter_bytes()[:-100])
    with pytest.raises(RawfileError, match="cut off"):
        rawfile.read(path)


def test_header_cut_before_binary(tmp_path):
    data = inverter_bytes()
    path = write(tmp_path, data[:data.index(b"Binary:")])
    with pytest.raises(RawfileError, match="file ends"):
        rawfile.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Plotname:",          b"Plotnane:",          "unknown header line"),
    (b"Plotname: Trans",    b"Plotname Trans",     "unknown header line"),
    (b"No. Points: 2020",   b"No. Points: 2O20",   "not a count"),
    (b"No. Points: 2020",   b"No. Points: -2020",  "not a count"),
    (b"No. Variables: 4",   b"No. Variables: x",   "not a count"),
    (b"No. Variables: 4",   b"No. Variables: 5",   "variable lines found"),
    (b"No. Variables: 4",   b"No. Variables: 3",   "more variable lines"),
    (b"No. Variables: 4",   b"No. Variables: 0",   "Variables: 0"),
    (b"\t2\tv(out)",        b"\t5\tv(out)",        "variable index"),
    (b"\t2\tv(out)",        b"\tx\tv(out)",        "variable index"),
    (b"\tcurrent\n",        b"\n",                 "needs an index"),
    (b"\tcurrent\n",        b"\tcurrent size=3\n", "unknown variable"),
    (b"\t3\ti(vin)",        b"\t3\tv(in)",         "second variable"),
    (b"Flags: real",        b"Flags: real dense",  "unknown flag"),
    (b"Flags: real",        b"Flags: padded",      "real or complex"),
    (b"Flags: real",        b"Flags: real complex", "real or complex"),
    (b"Binary:\n",          b"Binary: \n",         "expected 'Binary:'"),
    (b"Binary:\n",          b"",                   "Binary"),
    (b"Variables:\n",       b"Variables: 4\n",     "after 'Variables:'"),
    (b"Title: * inv",       b"Titel: * inv",       "Title:"),
    (b"Date: ",             b"Plotname: ",         "second 'Plotname:'"),
    (b"Flags: real\n",      b"",                   "without 'Flags:'"),
    (b"Plotname:",          b"Plotname: \xff\nX:", "not a text line"),
])
def test_garbled_header_line(tmp_path, old, new, message):
    data = inverter_bytes()
    assert data.count(old) == 1
    path = write(tmp_path, data.replace(old, new))
    with pytest.raises(RawfileError, match=message) as error:
        rawfile.read(path)
    assert "case.raw" in str(error.value)


def test_garbled_line_is_named(tmp_path):
    data = inverter_bytes().replace(b"No. Points: 2020", b"No. Points: 2O20")
    with pytest.raises(RawfileError, match="header line 7"):
        rawfile.read(write(tmp_path, data))


def test_ascii_rawfile(tmp_path):
    text = ("Title: * ascii\n"
            "Date: Thu Jan  1 00:00:00  1970\n"
            "Plotname: Transient Analysis\n"
            "Flags: real\n"
            "No. Variables: 2\n"
            "No. Points: 1\n"
            "Variables:\n"
            "\t0\ttime\ttime\n"
            "\t1\tv(out)\tvoltage\n"
            "Values:\n"
            " 0\t0.000000000000000e+00\n"
            "\t1.800000000000000e+00\n")
    with pytest.raises(RawfileError, match="ASCII"):
        rawfile.read(write(tmp_path, text.encode("ascii")))


def test_empty_file(tmp_path):
    with pytest.raises(RawfileError, match="empty"):
        rawfile.read(write(tmp_path, b""))


def test_missing_file(tmp_path):
    with pytest.raises(RawfileError, match="absent.raw"):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("tail", [b"\n", b"Title", b"\x00" * 8, b"Date: x\n"])
def test_trailing_bytes(tmp_path, tail):
    path = write(tmp_path, inverter_bytes() + tail)
    with pytest.raises(RawfileError, match="not another plot"):
        rawfile.read(path)


def test_trailing_plot_cut_off(tmp_path):
    data = inverter_bytes()
    path = write(tmp_path, data + data[:-8])
    with pytest.raises(RawfileError, match="plot 2 is cut off"):
        rawfile.read(path)


# ------------------------------------------------------------------------------
# Several plots
# ------------------------------------------------------------------------------

def test_two_plots(tmp_path):
    data  = inverter_bytes()
    path  = write(tmp_path, data + data)
    plots = rawfile.read(path)
    assert len(plots) == 2
    for plot in plots:
        assert plot.names  == NAMES
        assert plot.points == POINTS
    for name in NAMES:
        np.testing.assert_array_equal(plots[0][name], plots[1][name])


def test_read_one_rejects_two_plots(tmp_path):
    data = inverter_bytes()
    with pytest.raises(RawfileError, match="2 plots"):
        rawfile.read_one(write(tmp_path, data + data))


# ------------------------------------------------------------------------------
# Complex and unpadded plots
# ------------------------------------------------------------------------------

def test_complex_plot(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    voltage   = np.array([1.0 - 0.5j, 0.25 + 2.0j, -3.0 + 0.125j])
    current   = np.array([-1e-3 + 2e-6j, 4e-6 - 5e-3j, 0.0 + 7e-9j])
    rows      = np.column_stack([frequency + 0j, voltage, current])
    header    = header_text(["frequency\tfrequency grid=3",
                             "v(out)\tvoltage",
                             "i(v1)\tcurrent"], 3, flags="complex")
    path      = write(tmp_path, header + rows.astype("<c16").tobytes())

    plot = rawfile.read_one(path)
    assert plot.flags == "complex"
    assert plot.names == ["frequency", "v(out)", "i(v1)"]
    assert plot.types == ["frequency", "voltage", "current"]
    for name in plot.names:
        assert plot[name].dtype == np.complex128
    np.testing.assert_array_equal(plot["frequency"], frequency + 0j)
    np.testing.assert_array_equal(plot["v(out)"], voltage)
    np.testing.assert_array_equal(plot["i(v1)"], current)


def test_complex_plot_cut_off(tmp_path):
    header = header_text(["frequency\tfrequency", "v(out)\tvoltage"], 3,
                         flags="complex")
    path   = write(tmp_path, header + np.zeros(11, dtype="<f8").tobytes())
    with pytest.raises(RawfileError, match="promises 96 data bytes, 88"):
        rawfile.read(path)


def test_dimensions_line(tmp_path):
    header = header_text(["time\ttime", "v(out)\tvoltage"], 6,
                         extra="Dimensions: 2,3")
    values = np.arange(12, dtype="<f8")
    plot   = rawfile.read_one(write(tmp_path, header + values.tobytes()))
    np.testing.assert_array_equal(plot["v(out)"], values[1::2])


def test_dimensions_do_not_hold_points(tmp_path):
    header = header_text(["time\ttime", "v(out)\tvoltage"], 6,
                         extra="Dimensions: 2,4")
    path   = write(tmp_path, header + np.zeros(12, dtype="<f8").tobytes())
    with pytest.raises(RawfileError, match="do not hold 6 points"):
        rawfile.read(path)


def test_padded_short_vector(tmp_path):
    header = header_text(["time\ttime", "v(out)\tvoltage dims=2"], 3)
    values = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 0.0])
    plot   = rawfile.read_one(write(tmp_path, header + values.tobytes()))
    np.testing.assert_array_equal(plot["time"], [0.0, 2.0, 4.0])
    np.testing.assert_array_equal(plot["v(out)"], [1.0, 3.0])


def test_unpadded_short_vector(tmp_path):
    header = header_text(["time\ttime", "v(out)\tvoltage dims=2"], 3,
                         flags="real unpadded")
    values = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    plot   = rawfile.read_one(write(tmp_path, header + values.tobytes()))
    np.testing.assert_array_equal(plot["time"], [0.0, 2.0, 4.0])
    np.testing.assert_array_equal(plot["v(out)"], [1.0, 3.0])


def test_vector_longer_than_plot(tmp_path):
    header = header_text(["time\ttime", "v(out)\tvoltage dims=4"], 3)
    path   = write(tmp_path, header + np.zeros(6).tobytes())
    with pytest.raises(RawfileError, match="holds 4 points"):
        rawfile.read(path)

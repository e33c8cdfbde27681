import os

import numpy as np
import pytest

from measure import rawfile
from helpers import raw_cases, write_raw



@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_ac_files(kind):
    plot = rawfile.read_plot(os.path.join(raw_cases(), f"rc_ac_{kind}.raw"))
    assert plot.name == "AC Analysis" and plot.complex
    assert plot.scale.tolist() == [1e6, 250.75e6, 500.5e6, 750.25e6, 1e9]
    # first-order RC, 1 kohm and 1 pF
    expected = 1 / (1 + 2j * np.pi * plot.scale * 1e-9)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9)
    assert np.allclose(plot["V(IN)"], 1)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_tran_files(kind):
    plot = rawfile.read_plot(os.path.join(raw_cases(), f"rc_tran_{kind}.raw"), "transient")
    assert not plot.complex
    assert plot.names == ["time", "v(out)", "i(vin)"]
    assert plot.scale[0] == 0 and abs(plot.scale[-1] - 6e-9) < 1e-15
    assert np.all(np.diff(plot.scale) > 0)


def test_binary_and_ascii_agree():
    binary = rawfile.read_plot(os.path.join(raw_cases(), "rc_tran_binary.raw"))
    ascii = rawfile.read_plot(os.path.join(raw_cases(), "rc_tran_ascii.raw"))
    assert np.allclose(binary["v(out)"], ascii["v(out)"], rtol=1e-12)


def test_several_plots_in_one_file():
    plots = rawfile.read(os.path.join(raw_cases(), "rc_both.raw"))
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert rawfile.read_plot(os.path.join(raw_cases(), "rc_both.raw"), "transient").names[0] == "time"
    with pytest.raises(rawfile.RawFileError, match="no 'noise' plot"):
        rawfile.read_plot(os.path.join(raw_cases(), "rc_both.raw"), "noise")


@pytest.mark.parametrize("ascii", [False, True])
def test_written_complex_round_trip(tmp_path, ascii):
    frequency = np.array([1.0, 2.0, 3.0])
    values = np.array([1 + 2j, -3 + 0.5j, 0.25 - 1j])
    path = str(tmp_path / "case.raw")
    write_raw(path, [("AC Analysis", [("frequency", "frequency", frequency), ("v(a)", "voltage", values)])], ascii)
    plot = rawfile.read_plot(path)
    assert np.array_equal(plot.scale, frequency)
    assert np.allclose(plot["v(a)"], values)


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(str(tmp_path / "absent.raw"))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(str(path))


def test_truncated_binary(tmp_path):
    content = open(os.path.join(raw_cases(), "rc_tran_binary.raw"), "rb").read()
    path = tmp_path / "short.raw"
    path.write_bytes(content[:-20])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(str(path))


def test_garbled_header(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"this is not a raw file\nat all\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(path))


def test_garbled_ascii_number(tmp_path):
    text = open(os.path.join(raw_cases(), "rc_tran_ascii.raw")).read()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("e-13", "x-13", 1))
    with pytest.raises(rawfile.RawFileError, match="bad number"):
        rawfile.read(str(path))


def test_nan_rejected(tmp_path):
    path = str(tmp_path / "nan.raw")
    write_raw(path, [("Transient Analysis", [("time", "time", [0.0, 1.0]), ("v(a)", "voltage", [0.0, np.nan])])])
    with pytest.raises(rawfile.RawFileError, match="NaN"):
        rawfile.read(path)

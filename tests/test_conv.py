import math

import numpy as np
import pytest

from measure import common, conv
from helpers import write_raw, write_text
from test_analysis import uneven_time

RF_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)
RUN_NETLIST = """conv case
.subckt core rf out vdd gnd
xcb c1 vb rf gnd npn13G2 Nx=2
xsw out lo c1 gnd npn13G2 Nx=1
.ends core
xdut rf if_i vdd 0 core
xfollow vdd if_i if_q 0 npn13G2
.end
"""
HBT_NODES = ["xdut.c1", "rf", "if_i", "vdd", "if_q"]


def conv_folder(folder, gain_i=4.0, gain_q=4.0, phase_i=30.0, phase_q=120.0, vce=None, drop=(), netlist=RUN_NETLIST,
                ripple_i=2e-3, ripple_q=3e-3):
    time = uneven_time()
    omega_if = 2 * np.pi * 40e6
    if_amplitude_i = 10 ** (gain_i / 20) * RF_AMPLITUDE / 2
    if_amplitude_q = 10 ** (gain_q / 20) * RF_AMPLITUDE / 2
    ramp = 1.1 + 2e6 * time
    feedthrough = 1e-3 * np.sin(2 * np.pi * 5.8e9 * time)
    signals = {
        "v(if_i)": ramp + 0.2 + if_amplitude_i * np.cos(omega_if * time + np.radians(phase_i)) + feedthrough
        + ripple_i * np.cos(2 * np.pi * 11.52e9 * time),
        "v(if_q)": ramp + if_amplitude_q * np.cos(omega_if * time + np.radians(phase_q)) - feedthrough
        + ripple_q * np.sin(2 * np.pi * 11.52e9 * time + 1.0),
        "v(rf_open)": RF_AMPLITUDE * np.sin(2 * np.pi * 5.8e9 * time),
        "v(lo_open)": math.sqrt(8 * 50 * 1e-3 * 10 ** (-0.4)) * np.sin(2 * np.pi * 5.76e9 * time),
        "v(vdd)": np.full_like(time, 2.5),
        "i(vsupply)": np.full_like(time, -4e-3),
        "i(vref_pin)": np.full_like(time, 100e-6),
        "i(l.xdut.xbal.lb2)": 12 * (500e-6 + 50e-6 * np.sin(2 * np.pi * 5.8e9 * time)),
        "v(xdut.lo_ip)": 1.8 + 0.1 * np.sin(2 * np.pi * 5.76e9 * time),
        "v(xdut.lo_in)": 1.8 - 0.1 * np.sin(2 * np.pi * 5.76e9 * time),
        "v(xdut.lo_qp)": 1.8 + 0.15 * np.cos(2 * np.pi * 5.76e9 * time),
        "v(xdut.lo_qn)": 1.8 - 0.15 * np.cos(2 * np.pi * 5.76e9 * time),
        "v(xdut.c1)": np.full_like(time, 1.0),
        "v(rf)": np.zeros_like(time),
    }
    for node, peak in (vce or {}).items():
        signals[node] = signals[node] + peak * np.exp(-((time - 20e-9) / 1e-10) ** 2)
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items() if name not in drop]
    write_raw(str(folder / "conv.raw"), [("Transient Analysis", vectors)])
    write_text(str(folder), "run.sp", netlist)
    return str(folder)


@pytest.mark.parametrize("phase_i", [0.0, 45.0, 90.0])
def test_perfect_pair(tmp_path, phase_i):
    figures = conv.measure(conv_folder(tmp_path, phase_i=phase_i, phase_q=phase_i + 90))
    assert figures["gain_i_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["gain_diff_db"] < 0.01
    assert figures["phase_err_deg"] < 0.1


def test_other_figures(tmp_path):
    figures = conv.measure(conv_folder(tmp_path))
    assert figures["power_mw"] == pytest.approx(10.0, rel=1e-6)
    assert figures["cb_current_ua"] == pytest.approx(500.0, abs=0.1)
    assert figures["iref_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["lo_amp_i_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["lo_amp_q_mv"] == pytest.approx(300.0, rel=1e-3)
    assert figures["plo_dbm"] == pytest.approx(-4.0, abs=1e-3)
    # xfollow from vdd to if_q at the start of the run is the largest drop
    assert figures["vce_max_v"] == pytest.approx(1.4, abs=0.01)


def test_if_level_and_ripple(tmp_path):
    figures = conv.measure(conv_folder(tmp_path))
    # the ramp 1.1 V + 2e6 V/s averages to its value at the window's middle; I sits 0.2 V higher
    middle = 1.1 + 2e6 * sum(conv.WINDOW) / 2
    assert figures["if_dc_i_v"] == pytest.approx(middle + 0.2, abs=1e-4)
    assert figures["if_dc_q_v"] == pytest.approx(middle, abs=1e-4)
    assert figures["if_ripple_mv"] == pytest.approx(3.0, rel=5e-3)


@pytest.mark.parametrize("ripple_i, ripple_q", [(4e-3, 1e-3), (1e-3, 4e-3)])
def test_ripple_worst_in_both_orders(tmp_path, ripple_i, ripple_q):
    figures = conv.measure(conv_folder(tmp_path, ripple_i=ripple_i, ripple_q=ripple_q))
    assert figures["if_ripple_mv"] == pytest.approx(4.0, rel=5e-3)


@pytest.mark.parametrize("gain_i, gain_q", [(6.0, 4.0), (4.0, 6.0)])
def test_unequal_gains_in_both_orders(tmp_path, gain_i, gain_q):
    figures = conv.measure(conv_folder(tmp_path, gain_i=gain_i, gain_q=gain_q))
    assert figures["gain_min_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["gain_diff_db"] == pytest.approx(2.0, abs=0.01)


def test_factor_two_caught(tmp_path):
    figures = conv.measure(conv_folder(tmp_path, gain_q=4.0 + 20 * math.log10(2)))
    assert figures["gain_diff_db"] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("phase_q", [30.0 - 90.0, 30.0 + 90.0 + 180.0])
def test_swapped_or_inverted_q_reads_180(tmp_path, phase_q):
    figures = conv.measure(conv_folder(tmp_path, phase_i=30.0, phase_q=phase_q))
    assert figures["phase_err_deg"] == pytest.approx(180.0, abs=0.1)


def test_phase_error_is_a_magnitude(tmp_path):
    figures = conv.measure(conv_folder(tmp_path, phase_i=30.0, phase_q=30.0 + 88.0))
    assert figures["phase_err_deg"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("peaks, expected", [
    ({"v(xdut.c1)": 1.5, "v(if_q)": -0.3}, 2.5),
    ({"v(xdut.c1)": 0.3, "v(if_q)": -1.0}, 2.36),
])
def test_vce_max_in_both_orders(tmp_path, peaks, expected):
    # xcb (c1 to rf) and xfollow (vdd to if_q) take turns holding the worst pulse
    figures = conv.measure(conv_folder(tmp_path, vce=peaks))
    assert figures["vce_max_v"] == pytest.approx(expected, abs=0.01)


def test_missing_hbt_node_is_named(tmp_path):
    folder = conv_folder(tmp_path, drop=("v(xdut.c1)",))
    with pytest.raises(common.MeasureError, match="xdut.xcb collector xdut.c1"):
        conv.measure(folder)


def test_missing_vector(tmp_path):
    with pytest.raises(common.MeasureError, match="v\\(if_q\\)"):
        conv.measure(conv_folder(tmp_path, drop=("v(if_q)",)))


def test_main_reports_missing_empty_and_garbled(tmp_path, capsys):
    assert common.main(conv.measure, ["conv", str(tmp_path)]) == 1
    assert "conv.raw" in capsys.readouterr().err
    (tmp_path / "conv.raw").write_bytes(b"")
    assert common.main(conv.measure, ["conv", str(tmp_path)]) == 1
    assert "empty" in capsys.readouterr().err
    (tmp_path / "conv.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n1234")
    assert common.main(conv.measure, ["conv", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    folder = conv_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    assert common.main(conv.measure, ["conv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:5] == ["gain_i_db", "gain_q_db", "gain_min_db", "gain_diff_db", "phase_err_deg"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert common.main(conv.measure, ["conv"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

import math

import numpy as np
import pytest

from measure import common, lo_law
from helpers import write_raw
from test_analysis import uneven_time

RF_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)


def law_folder(folder, phase_i=-30.0, phase_q=-30.0, gain_i=11.0, gain_q=11.0, drop=()):
    """I and Q outputs for RF sin at 5.8 GHz, LO_I sin and LO_Q -cos at 5.76 GHz."""
    time = uneven_time()
    omega_if = 2 * np.pi * 40e6
    omega_lo = 2 * np.pi * 5.76e9
    amplitude = {c: 10 ** (g / 20) * RF_AMPLITUDE / 2 for c, g in (("i", gain_i), ("q", gain_q))}
    # ideal mixing gives cos(w_if t) on I and cos(w_if t + 90) on Q, before each channel's own phase
    signals = {
        "v(rf_open)": RF_AMPLITUDE * np.sin(2 * np.pi * 5.8e9 * time),
        "v(loi_open)": 0.2 * np.sin(omega_lo * time),
        "v(loq_open)": -0.3 * np.cos(omega_lo * time),
        "v(if_i)": 0.9 + amplitude["i"] * np.cos(omega_if * time + np.radians(phase_i)),
        "v(if_q)": 0.9 + amplitude["q"] * np.cos(omega_if * time + np.radians(phase_q + 90.0)),
        "v(lo_ip)": 1.5 + 0.09 * np.sin(omega_lo * time),
        "v(lo_in)": 1.5 - 0.09 * np.sin(omega_lo * time),
        "v(lo_qp)": 1.5 - 0.15 * np.cos(omega_lo * time),
        "v(lo_qn)": 1.5 + 0.15 * np.cos(omega_lo * time),
    }
    vectors = [("time", "time", time)] + [(n, "voltage", v) for n, v in signals.items() if n not in drop]
    write_raw(str(folder / "lo_law.raw"), [("Transient Analysis", vectors)])
    return str(folder)


@pytest.mark.parametrize("phase_i, phase_q", [(-30.0, -45.0), (-45.0, -30.0), (10.0, 170.0)])
def test_channel_phases_in_both_orders(tmp_path, phase_i, phase_q):
    figures = lo_law.measure(law_folder(tmp_path, phase_i=phase_i, phase_q=phase_q))
    assert figures["phase_i_deg"] == pytest.approx(phase_i, abs=0.1)
    assert figures["phase_q_deg"] == pytest.approx(phase_q, abs=0.1)
    assert figures["phase_err_deg"] == pytest.approx(abs(phase_q - phase_i), abs=0.1)


def test_inverted_output_reads_180_apart(tmp_path):
    figures = lo_law.measure(law_folder(tmp_path, phase_i=-30.0, phase_q=150.0))
    assert abs(lo_law.analysis.wrap_degrees(figures["phase_q_deg"] - figures["phase_i_deg"])) == pytest.approx(180.0, abs=0.1)


def test_gains_and_drive(tmp_path):
    figures = lo_law.measure(law_folder(tmp_path, gain_i=11.0, gain_q=11.0 - 20 * math.log10(2)))
    assert figures["gain_i_db"] == pytest.approx(11.0, abs=0.01)
    assert figures["gain_diff_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["lo_amp_i_mv"] == pytest.approx(180.0, rel=1e-3)
    assert figures["lo_amp_q_mv"] == pytest.approx(300.0, rel=1e-3)
    assert figures["lo_cm_mv"] < 0.01


def test_missing_vector(tmp_path):
    with pytest.raises(common.MeasureError, match="loq_open"):
        lo_law.measure(law_folder(tmp_path, drop=("v(loq_open)",)))


def test_missing_file(tmp_path):
    assert common.main(lo_law.measure, ["lo_law", str(tmp_path)]) == 1

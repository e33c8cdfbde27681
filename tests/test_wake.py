import math

import numpy as np
import pytest

from measure import common, wake
from helpers import write_raw
from test_analysis import uneven_time

RF_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)


def wake_folder(folder, start_i=100e-9, start_q=100e-9, final_gain=12.0, growth=None, drop=(), stop=wake.STOP):
    """IF tones that switch on at start_i and start_q with their DC level, with RF feedthrough."""
    time = uneven_time(stop=stop, step=10e-12)
    amplitude = 10 ** (final_gain / 20) * RF_AMPLITUDE / 2
    signals = {"v(rf_open)": RF_AMPLITUDE * np.sin(2 * np.pi * 5.8e9 * time)}
    for channel, start, phase in (("i", start_i, 0.3), ("q", start_q, 0.3 + math.pi / 2)):
        envelope = (time >= start).astype(float)
        if growth is not None:
            envelope = envelope * np.minimum(1.0, growth * time)
        level = 0.7 * envelope + 2e3 * time
        signals[f"v(if_{channel})"] = (level + amplitude * envelope * np.cos(2 * np.pi * 40e6 * time + phase)
                                       + 1e-3 * np.sin(2 * np.pi * 5.8e9 * time))
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items()
                                          if name not in drop]
    write_raw(str(folder / "wake.raw"), [("Transient Analysis", vectors)])
    return str(folder)


@pytest.mark.parametrize("start, low, high", [(50e-9, 60, 65), (100e-9, 110, 115)])
def test_step_on_is_dated_by_the_window_end(tmp_path, start, low, high):
    figures = wake.measure(wake_folder(tmp_path, start, start))
    assert low <= figures["wake_ns"] <= high + 0.5
    assert figures["gain_i_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("start_i, start_q", [(60e-9, 120e-9), (120e-9, 60e-9)])
def test_slower_channel_sets_the_wake_time(tmp_path, start_i, start_q):
    figures = wake.measure(wake_folder(tmp_path, start_i, start_q))
    assert 130 <= figures["wake_ns"] <= 135.5
    assert figures["wake_ns"] == max(figures["wake_i_ns"], figures["wake_q_ns"])
    assert 70 <= min(figures["wake_i_ns"], figures["wake_q_ns"]) <= 75.5


def test_gain_still_rising_at_the_end_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="still moves"):
        wake.measure(wake_folder(tmp_path, 20e-9, 20e-9, growth=1 / 400e-9))


def test_short_run_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="stops at"):
        wake.measure(wake_folder(tmp_path, stop=200e-9))


def test_missing_output_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="v\\(if_q\\)"):
        wake.measure(wake_folder(tmp_path, drop=("v(if_q)",)))


def test_main_reports_missing_and_garbled(tmp_path, capsys):
    assert common.main(wake.measure, ["wake", str(tmp_path)]) == 1
    assert "wake.raw" in capsys.readouterr().err
    (tmp_path / "wake.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                                        b"No. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n12")
    assert common.main(wake.measure, ["wake", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err

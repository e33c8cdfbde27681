import numpy as np
import pytest

from measure import common, en_pulse
from helpers import write_raw, write_text

RUN_NETLIST = """en_pulse case
.subckt half c b e
xq c b e 0 npn13G2 Nx=1
.ends half
xdut top mid 0 half
.end
"""
FULL = 2.5


def pulse_folder(folder, widths=en_pulse.WIDTHS, restarts=None, peaks=(), lo_on=False, dead=None, drop=(),
                 stop=None):
    """en pulses of the given widths, one a slot with 1 ns edges; en_core falls 5 ns after en and rises
    restarts[k] after en returns (None: the pulse is rejected); each peak is (time, height) on the HBT."""
    slot = en_pulse.LO_ON_SLOT if lo_on else en_pulse.SLOT
    if stop is None:
        stop = en_pulse.FIRST + len(widths) * slot
    if restarts is None:
        restarts = [None] * len(widths)
    time = np.linspace(0, stop, 60001)
    enable = np.full_like(time, FULL)
    core = np.full_like(time, FULL)
    for index, width in enumerate(widths):
        start = en_pulse.FIRST + index * slot
        # 1 ns edges whose half-supply points lie width apart
        enable = np.minimum(enable, np.clip(np.abs(time - (start + 0.5e-9 + width / 2)) - width / 2 + 0.5e-9,
                                            0, 1e-9) / 1e-9 * FULL)
        if restarts[index] is not None:
            back = start + 0.5e-9 + width
            core[(time >= start + 5e-9) & (time < back + restarts[index])] = 0.0
    if dead is not None:
        core[time >= dead] = 0.0
    top = np.full_like(time, 1.0)
    for at, height in peaks:
        top += height * np.exp(-((time - at) / 1e-9) ** 2)
    lo = 0.3 * np.sin(2 * np.pi * 5.76e9 * time) if lo_on else np.zeros_like(time)
    signals = {"v(vdd)": np.full_like(time, FULL), "v(en)": enable, "v(lo)": lo, "v(xdut.en_core)": core,
               "v(top)": top, "v(mid)": np.full_like(time, 0.8)}
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items()
                                          if name not in drop]
    write_raw(str(folder / "en_pulse.raw"), [("Transient Analysis", vectors)])
    write_text(str(folder), "run.sp", RUN_NETLIST)
    return str(folder)


def test_restart_times(tmp_path):
    restarts = [100e-9, 110e-9, None, 90e-9, None, 80e-9, 60e-9]
    figures = en_pulse.measure(pulse_folder(tmp_path, restarts=restarts))
    assert figures["restart_w15_ns"] == pytest.approx(100, abs=0.2)
    assert figures["restart_w17p5_ns"] == pytest.approx(110, abs=0.2)
    assert figures["restart_w12p5_ns"] == 0.0
    assert figures["restart_w10_ns"] == 0.0
    assert figures["restart_w60_ns"] == pytest.approx(60, abs=0.2)
    assert figures["vce_max_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_peak_lands_in_its_slot_in_both_orders(tmp_path, first, second):
    # a peak in the 17.5 ns slot and one in the 30 ns slot
    peaks = [(en_pulse.FIRST + 1.5 * en_pulse.SLOT, first), (en_pulse.FIRST + 5.5 * en_pulse.SLOT, second)]
    figures = en_pulse.measure(pulse_folder(tmp_path, peaks=peaks))
    assert figures["vce_w17p5_v"] == pytest.approx(1.0 + first, abs=1e-3)
    assert figures["vce_w30_v"] == pytest.approx(1.0 + second, abs=1e-3)
    assert figures["vce_w15_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.0 + max(first, second), abs=1e-3)


def test_lo_on_runs_one_pulse_of_its_own_width(tmp_path):
    folder = pulse_folder(tmp_path, widths=(30e-9,), restarts=[70e-9], lo_on=True,
                          peaks=[(en_pulse.FIRST + 120e-9, 0.2)])
    figures = en_pulse.measure(folder)
    assert figures["restart_w30_ns"] == pytest.approx(70, abs=0.2)
    assert figures["vce_w30_v"] == pytest.approx(1.2, abs=1e-3)
    assert "vce_w15_v" not in figures


def test_wrong_width_fails(tmp_path):
    widths = list(en_pulse.WIDTHS)
    widths[3] = 25e-9
    with pytest.raises(common.MeasureError, match="slot 4"):
        en_pulse.measure(pulse_folder(tmp_path, widths=widths))


def test_cores_that_never_restart_fail(tmp_path):
    with pytest.raises(common.MeasureError, match="not running"):
        en_pulse.measure(pulse_folder(tmp_path, dead=1000e-9))


def test_short_run_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="stops at"):
        en_pulse.measure(pulse_folder(tmp_path, stop=1500e-9))


@pytest.mark.parametrize("name", ["v(xdut.en_core)", "v(en)", "v(lo)", "v(top)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(common.MeasureError):
        en_pulse.measure(pulse_folder(tmp_path, drop=(name,)))


def test_record_reads_post_figures(tmp_path):
    from runs import en_pulse_lo
    write_text(str(tmp_path), "post.log", "vce_w15_v = 1.25\nrestart_w15_ns = 110\n")
    assert en_pulse_lo.figures(tmp_path) == {"vce_w15_v": 1.25, "restart_w15_ns": 110.0}


@pytest.mark.parametrize("text", [None, "vce_w15_v 1.25\n", "vce_w15_v = high\n"])
def test_record_fails_on_missing_or_garbled_post(tmp_path, text):
    from runs import en_pulse_lo
    if text is not None:
        write_text(str(tmp_path), "post.log", text)
    with pytest.raises(SystemExit):
        en_pulse_lo.figures(tmp_path)

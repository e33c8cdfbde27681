import numpy as np
import pytest

from measure import common, supply_sag
from helpers import write_raw, write_text

RUN_NETLIST = """supply_sag case
.subckt half c b e
xq c b e 0 npn13G2 Nx=1
.ends half
xdut top mid 0 half
.end
"""


def sag_folder(folder, restarts=(0, 0, 0, 40e-9, 60e-9), peak=None, dead=None, drop=(), stop=supply_sag.STOP,
               floating=0.0):
    """Supply and en_core through the sags; each restart is the cores' delay after the supply returns."""
    time = np.linspace(0, stop, 40001)
    supply = np.full_like(time, 2.5)
    core = np.full_like(time, 2.5)
    for (name, start), restart in zip(supply_sag.SAGS, restarts):
        level = {"2v1": 2.1, "1v9": 1.9, "1v6": 1.6, "1v2": 1.2, "0v": 0.0}[name]
        low = (time >= start) & (time < start + supply_sag.SAG_LENGTH)
        supply[low] = level
        core[low] = level if restart == 0 else (floating if level == 0.0 else 0.0)
        if restart:
            back = start + supply_sag.SAG_LENGTH
            core[(time >= back) & (time < back + restart)] = 0.0
    if dead is not None:
        core[time >= dead] = 0.0
    top = np.full_like(time, 1.0)
    if peak is not None:
        at, height = peak
        top += height * np.exp(-((time - at) / 2e-9) ** 2)
    signals = {"v(vdd)": supply, "v(xdut.en_core)": core, "v(top)": top, "v(mid)": np.full_like(time, 0.8)}
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items()
                                          if name not in drop]
    write_raw(str(folder / "supply_sag.raw"), [("Transient Analysis", vectors)])
    write_text(str(folder), "run.sp", RUN_NETLIST)
    return str(folder)


def test_restart_times(tmp_path):
    figures = supply_sag.measure(sag_folder(tmp_path))
    assert figures["restart_sag_2v1_ns"] == 0.0
    assert figures["restart_sag_1v2_ns"] == pytest.approx(40, abs=0.2)
    assert figures["restart_sag_0v_ns"] == pytest.approx(60, abs=0.2)
    assert figures["vce_max_v"] == pytest.approx(1.0, abs=1e-6)


def test_restart_after_loss_with_en_core_left_floating(tmp_path):
    # with the supply at 0 V en_core may sit above it, which does not count as running
    figures = supply_sag.measure(sag_folder(tmp_path, floating=0.45))
    assert figures["restart_sag_0v_ns"] == pytest.approx(60, abs=0.2)
    assert figures["restart_sag_1v2_ns"] == pytest.approx(40, abs=0.2)


@pytest.mark.parametrize("at, state", [(700e-9, "sag_2v1"), (2500e-9, "sag_0v"), (350e-9, "glitch")])
def test_peak_lands_in_its_state(tmp_path, at, state):
    figures = supply_sag.measure(sag_folder(tmp_path, peak=(at, 0.3)))
    assert figures[f"vce_{state}_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["vce_ramp_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=0.01)


def test_cores_that_never_restart_fail(tmp_path):
    with pytest.raises(common.MeasureError, match="not running"):
        supply_sag.measure(sag_folder(tmp_path, dead=2000e-9))


def test_short_run_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="stops at"):
        supply_sag.measure(sag_folder(tmp_path, stop=2000e-9))


@pytest.mark.parametrize("name", ["v(xdut.en_core)", "v(top)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(common.MeasureError):
        supply_sag.measure(sag_folder(tmp_path, drop=(name,)))

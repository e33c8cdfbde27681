import numpy as np
import pytest

from measure import common, hold_lo
from helpers import write_raw, write_text

RUN_NETLIST = """hold_lo case
.subckt half c b e
xq c b e 0 npn13G2 Nx=1
.ends half
xdut top mid 0 half
.end
"""


def hold_folder(folder, lost=1.2, down=1.1, awake=False, drop=(), stop=hold_lo.STOP):
    time = np.linspace(0, stop, 16001)
    top = np.full_like(time, 1.0)
    top[(time >= hold_lo.REFERENCE_LOST) & (time < hold_lo.EN_FALL)] = lost
    top[(time >= hold_lo.EN_FALL) & (time < hold_lo.EN_FALL + 30e-9)] = down
    top[time >= hold_lo.EN_FALL + 30e-9] = 0.4
    core = np.where(time < hold_lo.EN_FALL + 10e-9, 2.5, 0.0)
    if awake:
        core[:] = 2.5
    signals = {"v(top)": top, "v(mid)": np.full_like(time, 0.8), "v(xdut.en_core)": core}
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items()
                                          if name not in drop]
    write_raw(str(folder / "hold_lo.raw"), [("Transient Analysis", vectors)])
    write_text(str(folder), "run.sp", RUN_NETLIST)
    return str(folder)


@pytest.mark.parametrize("lost, down", [(1.2, 1.1), (1.1, 1.25)])
def test_worst_state_in_both_orders(tmp_path, lost, down):
    figures = hold_lo.measure(hold_folder(tmp_path, lost=lost, down=down))
    assert figures["vce_reference_lost_v"] == pytest.approx(lost, abs=1e-6)
    assert figures["vce_power_down_v"] == pytest.approx(down, abs=1e-6)
    assert figures["vce_power_down_end_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["vce_running_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(max(lost, down), abs=1e-6)


def test_cores_still_enabled_fail(tmp_path):
    with pytest.raises(common.MeasureError, match="still enabled"):
        hold_lo.measure(hold_folder(tmp_path, awake=True))


def test_short_run_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="stops at"):
        hold_lo.measure(hold_folder(tmp_path, stop=100e-9))


@pytest.mark.parametrize("name", ["v(xdut.en_core)", "v(top)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(common.MeasureError):
        hold_lo.measure(hold_folder(tmp_path, drop=(name,)))

import numpy as np
import pytest

from measure import bias_start, common
from helpers import write_raw, write_text

STACK = "i(@q.xdut.xbias.xdcn.qnpn13g2[ic])"
MODELS = {"p": "sg13_hv_pmos", "n": "sg13_hv_nmos"}
# each start-up branch's device, with its model: PMOS for the gates and pull-ups, NMOS for the holds
PMOS = {"xpcas", "xptmr", "xtdis", "xthp", "xecp", "xinvp", "xenfp", "xnorp1", "xdonp", "xproff", "xlatep",
        "xgoff", "xhup", "xfup"}
# drain currents with en high: the stack, the copy's hold and each core's pull-up conduct
CURRENTS = {"xbias.xpcas": 4e-6, "xbias.xcollh": 1e-6, "xcore.xi.xhup": 1e-6, "xcore.xq.xhup": -1e-6}


def model(branch):
    return MODELS["p" if branch.rsplit(".", 1)[1] in PMOS else "n"]


def run_netlist(drawn=False, leave_out=()):
    """A run netlist with an HBT pair and every start-up branch's device, the cores' as in the schematic
    (xi.xhup) or as in a drawn core's merged netlist (xi_xhup)."""
    bias = [f"{branch.split('.')[1]} a g 0 0 {model(branch)} w=1u l=1u"
            for branch in bias_start.START_UP_BRANCHES if branch.startswith("xbias.") and branch not in leave_out]
    core = [f"{branch.split('.')[2]} a g 0 0 {model(branch)} w=1u l=1u"
            for branch in bias_start.START_UP_BRANCHES if branch.startswith("xcore.xi.")]
    drawn_core = [f"{branch.split('.')[1]}_{branch.split('.')[2]} a g 0 0 {model(branch)} w=1u l=1u"
                  for branch in bias_start.START_UP_BRANCHES if branch.startswith("xcore.")]
    if drawn:
        cores = [".subckt iq a g", *drawn_core, ".ends iq"]
    else:
        cores = [".subckt mixer a g", *core, ".ends mixer", ".subckt iq a g", "xi a g mixer", "xq a g mixer",
                 ".ends iq"]
    return "\n".join(["bias_start case", ".subckt bias a g", *bias, ".ends bias", *cores,
                      ".subckt half c b e", "xq c b e 0 npn13G2 Nx=1", "xbias a g bias", "xcore a g iq",
                      ".ends half", "xdut top mid 0 half", "xcopy vdd mid top 0 npn13G2 Nx=1", ".end", ""])


def branch_vectors(time, drawn=False):
    vectors = {}
    for branch in bias_start.START_UP_BRANCHES:
        path = "xdut." + branch
        if drawn:
            path = path.replace(".xi.", ".xi_").replace(".xq.", ".xq_")
        vectors[f"i(@n.{path}.n{model(branch)}[ids])"] = np.full_like(time, CURRENTS.get(branch, 0.0))
    return vectors


def levels(time, pieces):
    """Piecewise-constant waveform: pieces of (start, value) in time order."""
    values = np.zeros_like(time)
    for start, value in pieces:
        values[time >= start] = value
    return values


def start_folder(folder, start=60e-9, wake=45e-9, restart=70e-9, peaks=(0.0, 0.0), drop=(), stop=bias_start.STOP,
                 drawn=False, leave_out=()):
    time = np.linspace(0, stop, 20001)
    supply = np.full_like(time, 2.5)
    core = levels(time, [(0, 0.0), (start, 2.5), (bias_start.EN_FALL + 3e-9, 0.0),
                         (bias_start.EN_RISE + wake, 2.5), (bias_start.EN_FALL_AGAIN + 3e-9, 0.0),
                         (bias_start.SUPPLY_BACK + restart, 2.5)])
    current = levels(time, [(0, 4.4e-3), (bias_start.EN_FALL, 0.3e-6), (bias_start.EN_RISE, 4.4e-3),
                            (bias_start.REFERENCE_OFF, 1.5e-3), (bias_start.EN_FALL_AGAIN, 0.7e-6),
                            (bias_start.SUPPLY_BACK, 4.4e-3)])
    pulse = lambda at: np.exp(-((time - at) / 2e-9) ** 2)
    signals = {
        "v(vdd)": supply,
        "i(vsupply)": -current,
        "v(xdut.en_core)": core,
        "v(iref)": levels(time, [(0, 0.85), (bias_start.EN_FALL, 0.2), (bias_start.EN_RISE, 0.85)]),
        "v(if_i)": levels(time, [(0, 0.7), (bias_start.EN_FALL, 2e-6), (bias_start.EN_RISE, 0.7)]),
        "v(if_q)": levels(time, [(0, 0.7), (bias_start.EN_FALL, -5e-6), (bias_start.EN_RISE, 0.7)]),
        STACK: np.full_like(time, 4e-6),
        "v(top)": 1.0 + peaks[0] * pulse(700e-9),
        "v(mid)": np.full_like(time, 0.8),
        "v(vdd)": supply + peaks[1] * pulse(1250e-9),
        **branch_vectors(time, drawn),
    }
    vectors = [("time", "time", time)] + [(name, "voltage", value) for name, value in signals.items()
                                          if name not in drop]
    write_raw(str(folder / "bias_start.raw"), [("Transient Analysis", vectors)])
    write_text(str(folder), "run.sp", run_netlist(drawn, leave_out))
    return str(folder)


def test_currents_levels_and_times(tmp_path):
    figures = bias_start.measure(start_folder(tmp_path))
    assert figures["pd_current_ua"] == pytest.approx(0.7, rel=1e-6)
    assert figures["pd_current_drift_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pd_current_ref_on_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["reference_lost_current_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["on_current_ma"] == pytest.approx(4.4, rel=1e-6)
    # 7 uA in the branches at 2.5 V; the stack alone 4 uA
    assert figures["extra_power_mw"] == pytest.approx(0.0175, rel=1e-6)
    assert figures["stack_power_mw"] == pytest.approx(0.01, rel=1e-6)
    assert figures["iref_pd_v"] == pytest.approx(0.2, rel=1e-6)
    assert figures["if_pd_mv"] == pytest.approx(5e-3, rel=1e-3)
    assert figures["core_start_ns"] == pytest.approx(60, abs=0.2)
    assert figures["core_wake_ns"] == pytest.approx(45, abs=0.2)
    assert figures["core_restart_ns"] == pytest.approx(70, abs=0.2)
    # xcopy, from vdd at 2.5 V to top at 1.0 V, is the largest steady drop
    assert figures["vce_max_v"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("peaks, expected", [((0.4, 0.1), 1.6), ((0.1, 0.4), 1.9)])
def test_vce_max_in_both_orders(tmp_path, peaks, expected):
    # a pulse on top raises xdut.xq (top to gnd), one on vdd raises xcopy (vdd to top)
    figures = bias_start.measure(start_folder(tmp_path, peaks=peaks))
    assert figures["vce_max_v"] == pytest.approx(expected, abs=0.01)


def test_core_that_never_wakes_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="no rise"):
        bias_start.measure(start_folder(tmp_path, wake=400e-9))


def test_short_run_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="stops at"):
        bias_start.measure(start_folder(tmp_path, stop=1800e-9))


@pytest.mark.parametrize("name", ["v(xdut.en_core)", STACK, "v(top)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(common.MeasureError):
        bias_start.measure(start_folder(tmp_path, drop=(name,)))


def test_extra_power_reads_a_drawn_cores_names(tmp_path):
    figures = bias_start.measure(start_folder(tmp_path, drawn=True))
    assert figures["extra_power_mw"] == pytest.approx(0.0175, rel=1e-6)


def test_a_branch_missing_from_the_netlist_fails(tmp_path):
    # ngspice saves a probe of a device that does not exist as zeros: the netlist decides
    with pytest.raises(common.MeasureError, match="no MOS xdut.xbias.xcollh"):
        bias_start.measure(start_folder(tmp_path, leave_out=("xbias.xcollh",)))


def test_a_branch_vector_missing_fails(tmp_path):
    with pytest.raises(common.MeasureError, match="missing"):
        bias_start.measure(start_folder(tmp_path, drop=("i(@n.xdut.xcore.xq.xhup.nsg13_hv_pmos[ids])",)))

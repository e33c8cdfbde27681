"""HBT voltages, power-down current and start-up times from the start-up testbench."""

import sys

import numpy as np

from measure import analysis, netlist
from measure.common import MeasureError, main, vector, transient
from measure.conv import vce_max

# events of benches/bias_start.sp, s
EN_FALL = 300e-9
EN_RISE = 600e-9
REFERENCE_OFF = 900e-9
EN_FALL_AGAIN = 1200e-9
SUPPLY_BACK = 2200e-9
STOP = 2500e-9
STACK_PROBE = "i(@q.xdut.xbias.xdcn.qnpn13g2[ic])"
MOS_CELLS = ("sg13_hv_nmos", "sg13_hv_pmos")
# The supply-side device of each branch that the start-up and power-down circuits add, by its schematic
# name: each gate's PMOS (its NMOS carries the same current), each hold, switch and pull-up. With en high
# only the cascode-gate stack (xpcas), the copy's hold (xcollh, fed through the replica) and each core's
# pull-up on its sinks' gate (xhup) conduct; the rest add their leakage.
START_UP_BRANCHES = (
    [f"xbias.{name}" for name in ("xpcas", "xptmr", "xtdis", "xthp", "xecp", "xinvp", "xenfp", "xnorp1",
                                  "xdonp", "xproff", "xcollh", "xcollp", "xcasoff", "xtmrr", "xshunt", "xvbh",
                                  "xcth", "xcqh", "xtaph", "xboostt", "xboostb", "xcoffp", "xvbsw")]
    + [f"xcore.{core}.{name}" for core in ("xi", "xq")
       for name in ("xinvp", "xlatep", "xgoff", "xhup", "xfup", "xhd", "xho", "xsinkp", "xsinkn", "xfcoff")]
)
# the last 100 ns of each state, ending 10 ns before the next event. The taps drain
# for about 500 ns after en falls, so the first power-down window is read while they
# still do; the second is read from 690 ns, when the current still falls by more than
# half of itself a 100 ns, so it reads high of the settled figure.
ON = (190e-9, 290e-9)
POWER_DOWN = (490e-9, 590e-9)
REFERENCE_LOST = (1090e-9, 1190e-9)
POWER_DOWN_NO_REFERENCE = (1890e-9, 1990e-9)
BEFORE_SETTLED = (1790e-9, 1890e-9)


def first_rise(time, signal, level, after, before):
    """First time between after and before at which the signal crosses level upward, by linear interpolation."""
    index = np.nonzero((time[1:] > after) & (time[1:] < before) & (signal[:-1] < level) & (signal[1:] >= level))[0]
    if index.size == 0:
        raise MeasureError(f"no rise through {level:.3g} V from {after * 1e9:.0f} to {before * 1e9:.0f} ns")
    i = index[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def branch_probes(mos):
    """Drain-current vector of each start-up branch's device, under the name that the run's netlist gives it:
    xdut.xcore.xi.xhup in the schematic, xdut.xcore.xi_xhup in a drawn core's merged netlist."""
    by_path = {device.path: device.cell for device in mos}
    probes = []
    for branch in START_UP_BRANCHES:
        schematic = "xdut." + branch
        drawn = "xdut." + branch.replace(".xi.", ".xi_").replace(".xq.", ".xq_")
        found = [path for path in dict.fromkeys((schematic, drawn)) if path in by_path]
        if len(found) != 1:
            raise MeasureError(f"the run netlist has no MOS {schematic} (nor {drawn}): cannot add up the "
                               "start-up branches")
        probes.append(f"i(@n.{found[0]}.n{by_path[found[0]]}[ids])")
    return probes


def measure(folder):
    plot = transient(folder, "bias_start.raw", STOP)
    time = plot.scale
    supply = vector(plot, "v(vdd)")
    current = -vector(plot, "i(vsupply)")
    core_enable = vector(plot, "v(xdut.en_core)")
    half = 0.5 * float(np.max(supply))

    paths = netlist.run_netlists(folder)
    figures = {"vce_max_v": vce_max(plot, netlist.flatten(paths))}

    # supply current in each hold state
    figures["pd_current_ua"] = analysis.average(time, current, *POWER_DOWN_NO_REFERENCE) * 1e6
    # how far the power-down figure still moves: the previous 100 ns against it
    figures["pd_current_drift_ua"] = analysis.average(time, current, *BEFORE_SETTLED) * 1e6 - figures["pd_current_ua"]
    figures["pd_current_ref_on_ua"] = analysis.average(time, current, *POWER_DOWN) * 1e6
    figures["reference_lost_current_ma"] = analysis.average(time, current, *REFERENCE_LOST) * 1e3

    # Extra power: the sum of every branch that the start-up and power-down circuits add, each read at its
    # supply-side device, times the supply. The cascode-gate stack alone is printed beside it.
    branches = sum(abs(analysis.average(time, vector(plot, probe), *ON))
                   for probe in branch_probes(netlist.flatten(paths, cells=MOS_CELLS)))
    stack = analysis.average(time, vector(plot, STACK_PROBE), *ON)
    figures["extra_power_mw"] = analysis.average(time, supply, *ON) * branches * 1e3
    figures["stack_power_mw"] = analysis.average(time, supply, *ON) * stack * 1e3
    figures["on_current_ma"] = analysis.average(time, current, *ON) * 1e3

    # pins in power-down with the reference still on
    figures["iref_pd_v"] = analysis.average(time, vector(plot, "v(iref)"), *POWER_DOWN)
    outputs = [vector(plot, f"v({name})") for name in ("if_i", "if_q")]
    window = (time >= POWER_DOWN[0]) & (time <= POWER_DOWN[1])
    figures["if_pd_mv"] = 1e3 * max(float(np.max(np.abs(output[window]))) for output in outputs)

    # cores released after each supply ramp and after the enable's rising edge
    figures["core_start_ns"] = first_rise(time, core_enable, half, 0.0, EN_FALL) * 1e9
    figures["core_wake_ns"] = (first_rise(time, core_enable, half, EN_RISE, REFERENCE_OFF) - EN_RISE) * 1e9
    figures["core_restart_ns"] = (first_rise(time, core_enable, half, SUPPLY_BACK, STOP) - SUPPLY_BACK) * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

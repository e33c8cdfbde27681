"""Largest HBT voltage in each hold state of the LO-on testbench."""

import sys

import numpy as np

from measure import netlist
from measure.common import MeasureError, main, vector, transient
from measure.conv import vce_max

# events of benches/hold_lo.sp, s
REFERENCE_LOST = 10e-9
EN_FALL = 60e-9
STOP = 130e-9


def measure(folder):
    plot = transient(folder, "hold_lo.raw", STOP)
    time = plot.scale
    devices = netlist.flatten(netlist.run_netlists(folder))
    figures = {
        "vce_running_v": vce_max(plot, devices, (time >= 5e-9) & (time < REFERENCE_LOST)),
        "vce_reference_lost_v": vce_max(plot, devices, (time >= REFERENCE_LOST) & (time < EN_FALL)),
        "vce_power_down_v": vce_max(plot, devices, time >= EN_FALL),
    }
    # the hold has settled: the last 20 ns of power-down against the 20 ns before them
    late = vce_max(plot, devices, time >= STOP - 20e-9)
    figures["vce_power_down_end_v"] = late
    core_enable = vector(plot, "v(xdut.en_core)")
    if float(np.max(core_enable[time >= STOP - 20e-9])) > 0.1:
        raise MeasureError("the cores are still enabled at the end of the power-down state")
    figures["vce_max_v"] = max(figures["vce_reference_lost_v"], figures["vce_power_down_v"])
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

"""Largest HBT voltage in each state of the supply-sag testbench, and the restart after each."""

import sys

import numpy as np

from measure import netlist
from measure.common import MeasureError, main, vector, transient
from measure.conv import vce_max

# events of benches/supply_sag.sp, s: each state runs from its start to the next one's
GLITCH = 300e-9
SAGS = (("2v1", 600e-9), ("1v9", 1050e-9), ("1v6", 1500e-9), ("1v2", 1950e-9), ("0v", 2400e-9))
SAG_LENGTH = 200e-9
STOP = 2850e-9


def measure(folder):
    plot = transient(folder, "supply_sag.raw", STOP)
    time = plot.scale
    devices = netlist.flatten(netlist.run_netlists(folder))
    supply = vector(plot, "v(vdd)")
    core_enable = vector(plot, "v(xdut.en_core)")
    full = float(supply[-1])

    starts = [("ramp", 0.0), ("glitch", GLITCH)] + [(f"sag_{name}", start) for name, start in SAGS]
    ends = [start for _, start in starts[1:]] + [STOP]
    figures = {}
    for (name, start), end in zip(starts, ends):
        window = (time >= start) & (time <= end)
        figures[f"vce_{name}_v"] = vce_max(plot, devices, window)
        # the cores run again before the next state starts
        settled = (time >= end - 20e-9) & (time <= end)
        if float(np.min(core_enable[settled])) < 0.9 * full:
            raise MeasureError(f"the cores are not running 20 ns before the end of the {name} state")
        if name.startswith("sag"):
            back = start + SAG_LENGTH
            after = (time >= back) & (time <= end) & (core_enable > 0.5 * full)
            # With the supply near 0 V, en_core's level means nothing, so it is judged only where the
            # supply stands at a quarter of its full value or more.
            during = (time >= start) & (time <= end) & (supply > 0.25 * full)
            dropped = bool(np.any(core_enable[during] < 0.5 * supply[during]))
            # time from the supply's return until the cores run again, 0 when they never stopped
            figures[f"restart_{name}_ns"] = (float(time[after][0]) - back) * 1e9 if dropped else 0.0
    figures["vce_max_v"] = max(value for key, value in figures.items() if key.startswith("vce_"))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

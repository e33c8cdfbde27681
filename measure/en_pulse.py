"""Largest HBT voltage through each en low pulse of the pulse testbench, and the restart after it."""

import sys

import numpy as np

from measure import netlist
from measure.common import MeasureError, main, vector, transient
from measure.conv import vce_max

# events of benches/en_pulse.sp, s: one pulse a slot, in this order, or with the LO on one pulse of any width
FIRST = 20e-9
SLOT = 300e-9
WIDTHS = (15e-9, 17.5e-9, 12.5e-9, 20e-9, 10e-9, 30e-9, 60e-9)
LO_ON_SLOT = 200e-9
LO_ON_LEVEL = 0.1
WIDTH_TOLERANCE = 0.3e-9


def width_name(width):
    return f"{round(width * 2e9) / 2:g}".replace(".", "p")


def low_pulse(time, enable, level, start, end):
    """Falling and rising times of the one low pulse of en between start and end, at level."""
    inside = (time >= start) & (time <= end)
    above = enable[inside] >= level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    if len(steps) != 2 or above[steps[0] + 1]:
        raise MeasureError(f"en does not go low once from {start * 1e9:.0f} to {end * 1e9:.0f} ns")
    window_time, window_enable = time[inside], enable[inside]

    def crossing(i):
        t0, t1, v0, v1 = window_time[i], window_time[i + 1], window_enable[i], window_enable[i + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))

    return crossing(steps[0]), crossing(steps[1])


def measure(folder):
    plot = transient(folder, "en_pulse.raw", FIRST + LO_ON_SLOT)
    time = plot.scale
    lo_on = float(np.max(np.abs(vector(plot, "v(lo)")))) > LO_ON_LEVEL
    slot = LO_ON_SLOT if lo_on else SLOT
    slots = 1 if lo_on else len(WIDTHS)
    stop = FIRST + slots * slot
    if time[-1] < stop * 0.999:
        raise MeasureError(f"the run stops at {time[-1] * 1e9:.0f} ns, before {stop * 1e9:.0f} ns")
    devices = netlist.flatten(netlist.run_netlists(folder))
    supply = vector(plot, "v(vdd)")
    enable = vector(plot, "v(en)")
    core_enable = vector(plot, "v(xdut.en_core)")
    full = float(np.max(supply))

    figures = {"vce_running_v": vce_max(plot, devices, time < FIRST)}
    for index in range(slots):
        start = FIRST + index * slot
        end = start + slot
        fall, back = low_pulse(time, enable, 0.5 * full, start, end)
        width = back - fall
        if not lo_on and abs(width - WIDTHS[index]) > WIDTH_TOLERANCE:
            raise MeasureError(f"the pulse of slot {index + 1} is {width * 1e9:.2f} ns wide, not "
                               f"{WIDTHS[index] * 1e9:g} ns")
        name = width_name(width)
        window = (time >= start) & (time <= end)
        figures[f"vce_w{name}_v"] = vce_max(plot, devices, window)

        # the cores run again before the slot ends
        settled = (time >= end - 20e-9) & (time <= end)
        if float(np.min(core_enable[settled])) < 0.9 * full:
            raise MeasureError(f"the cores are not running 20 ns before the end of the {name} ns slot")

        # time from en's return until the cores run again, 0 when they never stopped
        off = window & (core_enable < 0.5 * full)
        if np.any(off):
            after = (time > time[off][0]) & (time <= end) & (core_enable > 0.5 * full)
            figures[f"restart_w{name}_ns"] = (float(time[after][0]) - back) * 1e9
        else:
            figures[f"restart_w{name}_ns"] = 0.0
    figures["vce_max_v"] = max(value for key, value in figures.items() if key.startswith("vce_w"))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

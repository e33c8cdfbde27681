"""IF response and CB current of the held-switched testbenches (ifbw, ifloop, noise)."""

import numpy as np

from measure import rawfile
from measure.common import MeasureError, run_file, vector

# The bench's return inductor on rfp carries the emitter current of twelve CB units,
# six in each core. Device probes are avoided because extraction renames the devices.
CB_PROBE = "i(lreturn_p)"
CB_UNITS_PER_SIDE = 12
CHANNELS = ("if_i", "if_q")


def responses(folder, name):
    """Frequency and the transfer from the differential drive to each IF output."""
    plot = rawfile.read_plot(run_file(folder, name), "ac")
    drive = vector(plot, "v(drive_p)") - vector(plot, "v(drive_n)")
    if np.any(drive == 0):
        raise MeasureError(f"{name}: drive voltage is zero at some frequency")
    frequency = plot.scale
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequency sweep is too short or not increasing")
    return frequency, {channel: vector(plot, f"v({channel})") / drive for channel in CHANNELS}


def cb_current_ua(folder, name):
    """Emitter current of one CB unit at the operating point, as the mean over the rfp side."""
    plot = rawfile.read_plot(run_file(folder, name), "operating")
    return float(np.real(vector(plot, CB_PROBE)[0])) / CB_UNITS_PER_SIDE * 1e6

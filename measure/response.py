"""IF response and CB current of the held-switched testbenches (ifbw, ifloop, noise)."""

import numpy as np

from measure import rawfile
from measure.common import MeasureError, run_file, vector

CB_PROBE = "i(@q.xcore.xi.xcbp1.qnpn13g2[ic])"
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
    """Collector current of the first positive CB unit of the I core at the operating point."""
    plot = rawfile.read_plot(run_file(folder, name), "operating")
    probe = CB_PROBE if CB_PROBE in plot else CB_PROBE[2:-1]
    return float(np.real(vector(plot, probe)[0])) * 1e6

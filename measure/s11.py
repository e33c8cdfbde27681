"""Worst RF input reflection over the band from the S11 testbench."""

import sys

import numpy as np

from measure import analysis, rawfile
from measure.common import MeasureError, main, run_file, vector

BAND = (5.6e9, 5.9e9)


def s11_max_db(frequency, port, source):
    """Largest |S11| in dB over the band, with S11 = 2 v(port)/v(source) - 1 for a 50 ohm source."""
    source = np.asarray(source)
    if np.any(source == 0):
        raise MeasureError("RF source voltage is zero at some frequency")
    reflection = 2 * np.asarray(port) / source - 1
    mask = analysis.band(frequency, *BAND)
    return float(20 * np.log10(np.max(np.abs(reflection[mask]))))


def measure(folder):
    plot = rawfile.read_plot(run_file(folder, "s11.raw"), "ac")
    value = s11_max_db(plot.scale, vector(plot, "v(rf)"), vector(plot, "v(rf_open)"))
    return {"s11_max_db": value}


if __name__ == "__main__":
    sys.exit(main(measure))

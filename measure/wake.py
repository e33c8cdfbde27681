"""Wake-up time: from the enable's rising edge to conversion gain within 0.5 dB of its final value."""

import sys

import numpy as np

from measure import analysis, conv
from measure.common import MeasureError, main, vector, transient

EN_EDGE = 10e-9
STOP = 280e-9
# one IF period, slid in 1 ns steps; a window's gain is dated by its end
WINDOW = 25e-9
STEP = 1e-9
TOLERANCE_DB = 0.5
# the last two windows must agree this well, or the run ended before it settled
SETTLED_DB = 0.05


SPURS = conv.SPURS + tuple(harmonic * conv.IF_FREQUENCY for harmonic in (2, 3, 4))


def gain_track(time, output, rf_open, ends):
    """Gain in dB over the window that ends at each time in ends, against the RF source's last period."""
    rf, _ = analysis.fit_tone(time, rf_open, conv.RF_FREQUENCY, ends[-1] - WINDOW, ends[-1], SPURS)
    if rf <= 0:
        raise MeasureError("RF source amplitude is zero")
    track = []
    for end in ends:
        amplitude, _ = analysis.fit_tone(time, output, conv.IF_FREQUENCY, end - WINDOW, end, SPURS)
        track.append(20 * np.log10(max(amplitude, 1e-12) / (rf / 2)))
    return np.array(track)


def settle_time(ends, track, final, tolerance=TOLERANCE_DB):
    """First window end from which every later window is within tolerance of final."""
    outside = np.nonzero(np.abs(track - final) > tolerance)[0]
    if outside.size == 0:
        return ends[0]
    if outside[-1] == len(track) - 1:
        raise MeasureError("the gain is not within tolerance by the end of the run")
    return ends[outside[-1] + 1]


def measure(folder):
    plot = transient(folder, "wake.raw", STOP)
    time = plot.scale
    ends = np.arange(EN_EDGE + WINDOW, STOP + STEP / 2, STEP)
    rf_open = vector(plot, "v(rf_open)")

    figures = {}
    worst = 0.0
    for channel in ("i", "q"):
        track = gain_track(time, vector(plot, f"v(if_{channel})"), rf_open, ends)
        final = track[-1]
        last_period = int(round(WINDOW / STEP))
        if abs(track[-1 - last_period] - final) > SETTLED_DB:
            raise MeasureError(f"if_{channel} gain still moves by {abs(track[-1 - last_period] - final):.3f} dB "
                               "over the last IF period")
        wake = settle_time(ends, track, final) - EN_EDGE
        figures[f"wake_{channel}_ns"] = wake * 1e9
        figures[f"gain_{channel}_db"] = float(final)
        worst = max(worst, wake)
    figures["wake_ns"] = worst * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

"""Gain and IF phase of each channel against its own LO drive, from the lo_law testbench."""

import sys

from measure import analysis, rawfile
from measure.common import MeasureError, main, run_file, vector
from measure.conv import CM_TONES, IF_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, SPURS, WINDOW, gains

CHANNELS = {
    "i": ("v(if_i)", "v(loi_open)", "v(lo_ip)", "v(lo_in)"),
    "q": ("v(if_q)", "v(loq_open)", "v(lo_qp)", "v(lo_qn)"),
}


def channel_phase(time, output, rf_open, lo_open):
    """IF phase of one channel against the phase that ideal mixing of its RF and LO sources gives."""
    start, stop = WINDOW
    _, rf_phase = analysis.fit_tone(time, rf_open, RF_FREQUENCY, start, stop, SPURS)
    lo_amplitude, lo_phase = analysis.fit_tone(time, lo_open, LO_FREQUENCY, start, stop, SPURS)
    if lo_amplitude <= 0:
        raise MeasureError("LO source amplitude is zero")
    _, if_phase = analysis.fit_tone(time, output, IF_FREQUENCY, start, stop, SPURS)
    return analysis.wrap_degrees(if_phase - (rf_phase - lo_phase))


def measure(folder):
    plot = rawfile.read_plot(run_file(folder, "lo_law.raw"), "transient")
    time = plot.scale
    start, stop = WINDOW
    rf_open = vector(plot, "v(rf_open)")

    figures = gains(time, vector(plot, "v(if_i)"), vector(plot, "v(if_q)"), rf_open)
    for channel, (output, lo_open, positive, negative) in CHANNELS.items():
        figures[f"phase_{channel}_deg"] = channel_phase(time, vector(plot, output), rf_open, vector(plot, lo_open))
        drive = vector(plot, positive) - vector(plot, negative)
        amplitude, _ = analysis.fit_tone(time, drive, LO_FREQUENCY, start, stop, SPURS)
        figures[f"lo_amp_{channel}_mv"] = amplitude * 1e3

    # a parasitic oscillation of the quads shows up in the LO pins' common mode
    figures["lo_cm_mv"] = 1e3 * max(
        analysis.residual_rms(time, (vector(plot, positive) + vector(plot, negative)) / 2, start, stop, CM_TONES)
        for _, _, positive, negative in CHANNELS.values()
    )
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

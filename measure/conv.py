"""Conversion gain, I/Q balance, HBT voltages and power from the conversion testbench."""

import sys

import numpy as np

from measure import analysis, netlist, rawfile, response
from measure.common import MeasureError, main, run_file, vector

RF_FREQUENCY = 5.8e9
LO_FREQUENCY = 5.76e9
IF_FREQUENCY = 40e6
WINDOW = (30e-9, 55e-9)
# the balun's shorted end on rfp returns the emitter current of the CB units on that side
CB_PROBE = "i(l.xdut.xbal.lb2)"
# mixing products near the RF, up to the third LO harmonic
SPURS = tuple(harmonic * LO_FREQUENCY + offset * IF_FREQUENCY for harmonic in (1, 2, 3) for offset in (-1, 0, 1))
# LO harmonics with their RF sidebands, up to the sixth harmonic
CM_TONES = tuple(sorted({abs(harmonic * LO_FREQUENCY + offset * IF_FREQUENCY)
                         for harmonic in range(0, 7) for offset in (-1, 0, 1)} - {0.0}))
LO_PAIRS = {"i": ("xdut.lo_ip", "xdut.lo_in"), "q": ("xdut.lo_qp", "xdut.lo_qn")}


def gains(time, if_i, if_q, rf_open, rf_frequency=RF_FREQUENCY, lo_frequency=LO_FREQUENCY):
    """Conversion gain of each channel in dB and the I/Q phase error in degrees."""
    start, stop = WINDOW
    if_frequency = rf_frequency - lo_frequency
    # IF harmonics too, which grow near compression
    spurs = tuple(harmonic * lo_frequency + offset * if_frequency for harmonic in (1, 2, 3) for offset in (-1, 0, 1))
    spurs += tuple(harmonic * if_frequency for harmonic in (2, 3, 4))
    rf_amplitude, _ = analysis.fit_tone(time, rf_open, rf_frequency, start, stop, spurs)
    if rf_amplitude <= 0:
        raise MeasureError("RF source amplitude is zero")
    amplitude_i, phase_i = analysis.fit_tone(time, if_i, if_frequency, start, stop, spurs)
    amplitude_q, phase_q = analysis.fit_tone(time, if_q, if_frequency, start, stop, spurs)
    if amplitude_i <= 0 or amplitude_q <= 0:
        raise MeasureError("no IF output on one of the channels")
    gain_i = 20 * np.log10(amplitude_i / (rf_amplitude / 2))
    gain_q = 20 * np.log10(amplitude_q / (rf_amplitude / 2))
    return {
        "gain_i_db": float(gain_i),
        "gain_q_db": float(gain_q),
        "gain_min_db": float(min(gain_i, gain_q)),
        "gain_diff_db": float(abs(gain_i - gain_q)),
        "phase_err_deg": analysis.quadrature_error(phase_i, phase_q),
    }


def vce_max(plot, devices, window=None):
    """Largest collector-emitter voltage of any HBT over the whole run, or over the samples in window.

    Fails, naming the instances, when a collector or emitter node was not saved.
    """
    if not devices:
        raise MeasureError("the run netlist contains no npn13G2 instance")
    missing = []
    for device in devices:
        for role, node in (("collector", device.collector), ("emitter", device.emitter)):
            if node != "0" and f"v({node})" not in plot:
                missing.append(f"{device.path} {role} {node}")
    if missing:
        listed = ", ".join(missing[:20]) + (f" and {len(missing) - 20} more" if len(missing) > 20 else "")
        raise MeasureError(
            f"{len(missing)} HBT nodes not saved (regenerate benches/hbt_nodes.inc "
            f"with python3 -m measure.hbt_nodes): {listed}"
        )
    if window is None:
        window = np.ones(len(plot.scale), dtype=bool)
    if not np.any(window):
        raise MeasureError("no sample in the window of the HBT voltages")
    zero = np.zeros_like(plot.scale)
    worst = -np.inf
    for device in devices:
        collector = zero if device.collector == "0" else plot[f"v({device.collector})"]
        emitter = zero if device.emitter == "0" else plot[f"v({device.emitter})"]
        worst = max(worst, float(np.max((collector - emitter)[window])))
    return worst


def measure(folder):
    plot = rawfile.read_plot(run_file(folder, "conv.raw"), "transient")
    time = plot.scale
    start, stop = WINDOW

    figures = gains(time, vector(plot, "v(if_i)"), vector(plot, "v(if_q)"), vector(plot, "v(rf_open)"))

    devices = netlist.flatten(netlist.run_netlists(folder))
    figures["vce_max_v"] = vce_max(plot, devices)

    # supply draws the reference current too
    supply = analysis.average(time, vector(plot, "v(vdd)"), start, stop)
    current = -analysis.average(time, vector(plot, "i(vsupply)"), start, stop)
    figures["power_mw"] = supply * current * 1e3

    # IF output level and its ripple at twice the LO, which the next stage must accept
    outputs = {"i": vector(plot, "v(if_i)"), "q": vector(plot, "v(if_q)")}
    for channel, output in outputs.items():
        figures[f"if_dc_{channel}_v"] = analysis.average(time, output, start, stop)
    figures["if_ripple_mv"] = 1e3 * max(
        analysis.fit_tone(time, output, 2 * LO_FREQUENCY, start, stop, SPURS)[0] for output in outputs.values()
    )

    for channel, (positive, negative) in LO_PAIRS.items():
        drive = vector(plot, f"v({positive})") - vector(plot, f"v({negative})")
        amplitude, _ = analysis.fit_tone(time, drive, LO_FREQUENCY, start, stop, SPURS)
        figures[f"lo_amp_{channel}_mv"] = amplitude * 1e3

    # Anything at the LO pins' common mode that is not the LO, the RF or their
    # products is a parasitic oscillation of the quad.
    figures["lo_cm_mv"] = 1e3 * max(
        analysis.residual_rms(time, (vector(plot, f"v({positive})") + vector(plot, f"v({negative})")) / 2,
                              start, stop, CM_TONES)
        for positive, negative in LO_PAIRS.values()
    )

    # LO available power as simulated, to confirm the plo setting took effect
    lo_open, _ = analysis.fit_tone(time, vector(plot, "v(lo_open)"), LO_FREQUENCY, start, stop, SPURS)
    figures["plo_dbm"] = 10 * np.log10(lo_open ** 2 / (8 * 50) * 1e3)

    figures["iref_ua"] = analysis.average(time, vector(plot, "i(vref_pin)"), start, stop) * 1e6
    figures["cb_current_ua"] = analysis.average(time, vector(plot, CB_PROBE), start, stop) / response.CB_UNITS_PER_SIDE * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))

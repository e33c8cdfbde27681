"""Model bench: characterise the core at this corner, then compare the model converter with the transistors."""

import concurrent.futures
import math
import os
import re
import sys

from measure import analysis, conv, ip3
from measure.common import MeasureError, format_figures, vector
from measure.rawfile import RawFileError
from model import characterise, spice

PLO = -4
LO_SKEW_DB = 3
# two-tone levels per tone below the intercept that the model's cubic predicts; IM3 is then
# 34 to 50 dB under the tones, clear of the simulator's noise and of compression
TWO_TONE_BELOW_DB = (25, 17)
TWO_TONE_STOP = 130e-9
# chosen with the characterisation's switching step (model/characterise.py, runs/model_timestep.md)
TWO_TONE_STEP = "6p"
TONE_SPACING = 10e6


def conv_body(model, plo=PLO, lo_skew_db=LO_SKEW_DB, prf=-40, two_tone=False, lo_frequency=None, rf_frequency=None):
    """The conv bench as a deck body, with the drawn cells from the netlist and the passives from ip/.

    With model set, both mixer cores are the model instances in iq_core_model. A
    two-tone body adds a second equal RF tone 10 MHz up and runs to 130 ns.
    """
    with open(os.path.join(spice.ROOT, "benches", "conv.sp")) as handle:
        text = handle.read()
    lines = []
    for line in text.split("\n")[1:]:
        if line.startswith(".include"):
            name = line.split()[1]
            if os.path.basename(name) in ("iq_core.sp", "mixer_core.sp", "bias.sp", "hbt_nodes.inc"):
                continue
            line = f".include {spice.ip_path(os.path.basename(name))}"
        if line.strip() == ".end":
            continue
        lines.append(line)
    body = "\n".join(lines)

    for name, value in (("plo", plo), ("lo_skew_db", lo_skew_db), ("prf", prf)):
        body, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", body)
        if count != 1:
            raise MeasureError(f"benches/conv.sp sets .param {name} {count} times, not once")
    first = 5.8e9 if rf_frequency is None else rf_frequency
    if two_tone:
        body = re.sub(r"(?m)^vrf rf_open 0 .*$",
                      f"vrf rf_open rf_second dc 0 sin(0 {{rf_amplitude}} {first:.6g})\n"
                      f"vrf_second rf_second 0 dc 0 sin(0 {{rf_amplitude}} {first + TONE_SPACING:.6g})", body)
        body = re.sub(r"(?m)^\.tran .*$", f".tran {TWO_TONE_STEP} {TWO_TONE_STOP:g} 0 {TWO_TONE_STEP}", body)
    elif rf_frequency is not None:
        body = body.replace("{rf_amplitude} 5.8g)", f"{{rf_amplitude}} {rf_frequency:.6g})")
    if lo_frequency is not None:
        body = body.replace("2*pi*5.76e9*time", f"2*pi*{lo_frequency:.6g}*time")
    if model:
        body = body.replace(".save i(l.xdut.xbal.lb2)", ".save i(l.xdut.xbal.lb2) v(xdut.rfp) v(xdut.rfn)")
        with open(spice.ip_path("wasiq.sp")) as handle:
            top = handle.read()
        top = top.replace(".subckt wasiq ", ".subckt wasiq_model ").replace(".ends wasiq", ".ends wasiq_model")
        top = re.sub(r"(?m)^(xcore .*) iq_core$", r"\1 iq_core_model", top)
        body = body.replace("\nxdut ", f"\n.include wasiq_core_model.lib\n{top}\nxdut ", 1)
        body = re.sub(r"(?m)^(xdut .*) wasiq( .*)$", r"\1 wasiq_model\2", body)
    rf_source = f"{{rf_amplitude}} {first:.6g})" if two_tone or rf_frequency is not None else "{rf_amplitude} 5.8g)"
    lo_source = "2*pi*" + (f"{lo_frequency:.6g}" if lo_frequency is not None else "5.76e9") + "*time"
    for check in ("xdut", ".tran", "write conv.raw", rf_source, lo_source):
        if check not in body:
            raise MeasureError(f"benches/conv.sp no longer has '{check}'")
    return body


def run_conv(folder, name, body, header, netlist):
    body = body.replace("write conv.raw", f"write {name}.raw")
    spice.run(folder, name, body, header, netlist)
    return spice.plot(folder, f"{name}.raw", "tran")


def gains(plot):
    return conv.gains(plot.scale, vector(plot, "v(if_i)"), vector(plot, "v(if_q)"), vector(plot, "v(rf_open)"))


def intercept_estimate(plot, parameters):
    """IIP3 in dBm from the worse channel's cubic and the RF source's voltage gain to the emitters."""
    time = plot.scale
    start, stop = conv.WINDOW
    source, _ = analysis.fit_tone(time, vector(plot, "v(rf_open)"), conv.RF_FREQUENCY, start, stop, conv.SPURS)
    pins, _ = analysis.fit_tone(time, vector(plot, "v(xdut.rfp)") - vector(plot, "v(xdut.rfn)"),
                                conv.RF_FREQUENCY, start, stop, conv.SPURS)
    if source <= 0 or pins <= 0:
        raise MeasureError("no RF at the source or at the emitters of the model converter")
    ratio = max(abs(values["g3"]) / values["g1"] for values in parameters.values())
    if ratio <= 0:
        raise MeasureError("the model has no cubic term")
    # the tone amplitude at which the cubic's IM3 equals the linear term
    pins_at_intercept = math.sqrt(4 / (3 * ratio))
    return 10 * math.log10((pins_at_intercept * source / pins) ** 2 / (8 * 50) * 1e3)


def run(setting):
    """Characterise, then run the model converter against the transistors; the bench's figures."""
    folder, header, netlist = setting["folder"], setting["header"], setting["netlist"]

    # The transistor run needs nothing from the model, so it runs beside the characterisation.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(run_conv, folder, "transistor_conv", conv_body(False), header, netlist)
        parameters, _, _ = characterise.characterise(folder, header, netlist, setting["temp"])
        with open(os.path.join(folder, "wasiq_core_model.lib"), "w") as handle:
            handle.write(characterise.model_library(parameters))
        model_plot = run_conv(folder, "model_conv", conv_body(True), header, netlist)
        model = gains(model_plot)
        estimate = intercept_estimate(model_plot, parameters)
        transistors = gains(transistor_run.result())

    # the two levels side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TWO_TONE_BELOW_DB)) as pool:
        two_tone_runs = [pool.submit(run_conv, folder, f"two_tone_{below}db",
                                     conv_body(True, prf=round(estimate - below, 1), two_tone=True), header, netlist)
                         for below in TWO_TONE_BELOW_DB]
        plots = [done.result() for done in two_tone_runs]
    levels = [(plot.scale, vector(plot, "v(rf_open)"), {"i": vector(plot, "v(if_i)"), "q": vector(plot, "v(if_q)")})
              for plot in plots]
    linearity = ip3.two_tone(*levels)

    figures = {
        "gain_error_db": max(abs(model[key] - transistors[key]) for key in ("gain_i_db", "gain_q_db")),
        "iip3_dbm": linearity["iip3_dbm"],
        "iip3_estimate_dbm": estimate,
        "im3_slope_min": linearity["im3_slope_min"],
        "im3_slope_max": linearity["im3_slope_max"],
    }
    for key in ("gain_i_db", "gain_q_db", "phase_err_deg"):
        figures[f"model_{key}"] = model[key]
        figures[f"transistor_{key}"] = transistors[key]
    for channel, values in parameters.items():
        figures[f"n_{channel}"] = values["n"]
        figures[f"phase_term_{channel}_deg"] = values["phase"]
    return figures


def main():
    try:
        text = format_figures(run(spice.environment()))
    except (MeasureError, RawFileError, spice.SimulationError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

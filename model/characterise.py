"""Parameters of model/wasiq_core.va for one corner, from block simulations of iq_core and bias."""

import cmath
import concurrent.futures
import math
import os
import sys

import numpy as np

from measure import analysis
from measure.common import MeasureError, vector
from measure.rawfile import RawFileError
from model import spice

RF_FREQUENCY = 5.8e9
LO_FREQUENCY = 5.76e9
IF_FREQUENCY = 40e6
LOAD_RESISTANCE = 5e3
LOAD_CAPACITANCE = 1e-12
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# quad held switched, as in the ifbw bench
HOLD_OFFSET = 0.4

# held sweep of the differential emitter drive, about the two-tone peaks at the pins
SWEEP = 0.06
SWEEP_STEP = 0.001
# A path that clips inside the sweep is fitted over a narrower span, down to an eighth; the
# cubic is then still the small-signal one that the intercept extrapolates.
SWEEP_SPANS = (1, 1 / 2, 1 / 4, 1 / 8)

# fixed LO sources, differential peak at the pins; -10 to +4 dBm at the port spans about 0.1 to 0.7 V
LO_AMPLITUDES = (0.1, 0.16, 0.25, 0.4, 0.7)
# LO loading is taken where -4 dBm puts the pins, and the phase law is centred there
NOMINAL_AMPLITUDE = 0.25
RF_AMPLITUDE = 5e-3
# The block runs force the LO at the pins about their own operating point and
# have no tap decoupling to settle, so they fit from 10 ns. Against a 30 to
# 55 ns window at tt the gain moves by 0.006 dB and the phase by 0.02 degree.
# The LO comes in over 2 ns: started at full swing, the Q pins sit 0.35 V apart
# at the operating point of the 700 mV run, which then fails to converge.
LO_RAMP = 2e-9
SWITCHING_STOP = 35e-9
# With the switching and two-tone runs at 6 ps, the bench's gain error stays within 0.03 dB and its
# IIP3 within 0.2 dB of 2 ps runs at tt and ss_hot (runs/model_timestep.md).
SWITCHING_STEP = "6p"
WINDOW = (10e-9, 35e-9)
SPURS = tuple(harmonic * LO_FREQUENCY + offset * IF_FREQUENCY for harmonic in (1, 2, 3) for offset in (-1, 0, 1))

# a fit that misses by more than these fails the run
MAX_GAIN_RESIDUAL_DB = 0.25
MAX_PHASE_RESIDUAL_DEG = 0.3
MAX_POLE_RESIDUAL_DB = 0.5
MAX_SWEEP_RESIDUAL = 1e-4

# Q's LO lags I's by 90 degrees, so if_q leads if_i
CHANNELS = {
    "i": {"output": "if_i", "positive": "lo_ip", "negative": "lo_in", "center": "vlo_i", "lo_phase": 0.0},
    "q": {"output": "if_q", "positive": "lo_qp", "negative": "lo_qn", "center": "vlo_q", "lo_phase": -math.pi / 2},
}

SUPPLY = """
vsupply vdd 0 {vdd}
vsupply_core vdd_core 0 {vdd}
ven en 0 {vdd}
* reference as in the benches: exactly 100 uA at the pin at the operating point, then held
* through the transient and AC runs; in the DC sweeps it holds the pin at 100 uA at each point
biref_source vdd iref_out i = 100u + v(iref_hold)/200k
rref_hold iref_out iref_hold 1g
cref_hold iref_hold 0 1m
rref_source iref_out 0 200k
vref_pin iref_out iref 0
xbias iref en vb vlo_i vlo_q en_core vdd 0 bias
xcore rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en_core vdd_core 0 iq_core

* differential emitter drive, DC returned by the sources
erfp rfp_source 0 drive 0 0.5
erfn rfn_source 0 drive 0 -0.5
vsense_p rfp_source rfp 0
vsense_n rfn_source rfn 0

* next stage
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k
* gmin as in the conv bench
.options method=gear reltol=1e-4 gmin=1e-10
.nodeset v(xbias.tmr)={vdd} v(en_core)={vdd} v(xbias.holdb)=0
.nodeset v(xbias.replica)={0.64*vdd} v(xbias.cas)={0.68*vdd} v(vlo_i)={0.57*vdd} v(vlo_q)={0.57*vdd}
"""

HELD = SUPPLY + f"""
vdrive drive 0 dc 0 ac 1
iprobe_i 0 if_i dc 0
iprobe_q 0 if_q dc 0

* quad held switched by a DC offset about its center-tap bias
vhold_ip hold_ip vlo_i dc {HOLD_OFFSET / 2}
vhold_in hold_in vlo_i dc {-HOLD_OFFSET / 2}
vhold_qp hold_qp vlo_q dc {HOLD_OFFSET / 2}
vhold_qn hold_qn vlo_q dc {-HOLD_OFFSET / 2}
rhold_ip hold_ip lo_ip 50
rhold_in hold_in lo_in 50
rhold_qp hold_qp lo_qp 50
rhold_qn hold_qn lo_qn 50

.save v(if_i) v(if_q) i(vsense_p) i(vsense_n) i(vref_pin)
.control
set filetype=binary
dc vdrive {-SWEEP} {SWEEP} {SWEEP_STEP}
write held_dc.raw
ac dec 20 1meg 5g
write held_ac.raw
dc iprobe_i -20u 20u 5u
write held_rout_i.raw
dc iprobe_q -20u 20u 5u
write held_rout_q.raw
.endc
"""


def switching_deck(amplitude):
    """Both quads driven from fixed sources riding on their own center-tap bias."""
    lines = [SUPPLY, f"vdrive drive 0 dc 0 sin(0 {RF_AMPLITUDE} {RF_FREQUENCY})"]
    saves = ["v(if_i)", "v(if_q)", "v(rfp)", "v(rfn)", "i(vsense_p)", "i(vsense_n)", "i(vsupply_core)", "i(vref_pin)"]
    for channel in CHANNELS.values():
        swing = f"{amplitude / 2}*min(time/{LO_RAMP:g}, 1)*sin(2*pi*{LO_FREQUENCY}*time{channel['lo_phase']:+.9f})"
        for pin, sign in ((channel["positive"], "+"), (channel["negative"], "-")):
            lines.append(f"b{pin} {pin}_source 0 v = v({channel['center']}){sign}{swing}")
            lines.append(f"vsense_{pin} {pin}_source {pin} 0")
            saves += [f"v({pin})", f"i(vsense_{pin})"]
    lines += [
        f".tran {SWITCHING_STEP} {SWITCHING_STOP} 0 {SWITCHING_STEP}",
        ".save " + " ".join(saves),
        ".control",
        "set filetype=binary",
        "run",
        "write switching.raw",
        ".endc",
    ]
    return "\n".join(lines)


def switching_factor(x):
    """IF amplitude per unit RF current when the current is multiplied by tanh(x sin(wt)).

    It is half the fundamental of the switching waveform, 2/pi for hard switching.
    """
    theta = (np.arange(2048) + 0.5) * 2 * math.pi / 2048
    return float(np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)))


def output_divider(frequency, rout):
    """Follower output resistance against the next stage's 5 kohm and 1 pF."""
    load = LOAD_RESISTANCE / (1 + 2j * math.pi * frequency * LOAD_RESISTANCE * LOAD_CAPACITANCE)
    return load / (load + rout)


def pole(frequency, fpole):
    return 1 / (1 + 1j * frequency / fpole)


def polynomial_fit(x, y, name):
    """Fifth-order fit; returns the coefficients from the constant up and the residual relative to the span."""
    coefficients = np.polynomial.polynomial.polyfit(x, y, 5)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    span = float(np.max(y) - np.min(y))
    if span <= 0:
        raise MeasureError(f"{name} does not move over the held sweep")
    return coefficients, float(np.sqrt(np.mean(residual ** 2)) / span)


def sweep_fits(drive, curves):
    """Fits of every curve over the widest span of the held sweep where all of them fit."""
    misses = []
    for fraction in SWEEP_SPANS:
        inside = np.abs(drive) <= fraction * SWEEP * (1 + 1e-9)
        fits = {name: polynomial_fit(drive[inside], values[inside], name) for name, values in curves.items()}
        worst = max(residual for _, residual in fits.values())
        if worst <= MAX_SWEEP_RESIDUAL:
            return fraction * SWEEP, fits
        misses.append(f"{worst:.3g} over +-{fraction * SWEEP * 1e3:.1f} mV")
    raise MeasureError("no span of the held sweep is fitted by a fifth-order polynomial: " + ", ".join(misses))


def golden_minimum(function, low, high, steps=60):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if function(c) < function(d):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    return (a + b) / 2


def fit_held(folder):
    """Input transconductance, the whole path's cubic, IF gain, pole and output resistance, quad held switched."""
    sweep = spice.plot(folder, "held_dc.raw", "dc")
    drive = sweep.scale
    curves = {"input pair current": (vector(sweep, "i(vsense_p)") - vector(sweep, "i(vsense_n)")) / 2}
    for channel in CHANNELS.values():
        curves[channel["output"]] = vector(sweep, f"v({channel['output']})")
    span, fits = sweep_fits(drive, curves)
    current_fit, current_residual = fits["input pair current"]
    g1 = float(current_fit[1])
    if g1 <= 0:
        raise MeasureError(f"input pair transconductance {g1:.4g} A/V is not positive")
    result = {"g1": g1, "g3_input": float(current_fit[3]), "sweep_residual": current_residual, "span": span,
              "channels": {}}

    response = spice.plot(folder, "held_ac.raw", "ac")
    frequency = np.real(response.scale)
    for name, channel in CHANNELS.items():
        output = channel["output"]
        voltage_fit, voltage_residual = fits[output]
        probe = spice.plot(folder, f"held_rout_{name}.raw", "dc")
        measured = float(np.polyfit(probe.scale, vector(probe, f"v({output})"), 1)[0])
        if not 0 < measured < LOAD_RESISTANCE:
            raise MeasureError(f"{output} output resistance {measured:.4g} ohm is out of range")
        rout = 1 / (1 / measured - 1 / LOAD_RESISTANCE)

        # open-circuit gain of the held path, then the pole against the AC response
        gain = float(voltage_fit[1]) * (LOAD_RESISTANCE + rout) / LOAD_RESISTANCE
        transfer = vector(response, f"v({output})")
        band = frequency <= 1e9

        def misfit(log_pole):
            model = gain * pole(frequency[band], 10 ** log_pole) * output_divider(frequency[band], rout)
            return float(np.max(np.abs(20 * np.log10(np.abs(transfer[band]) / np.abs(model)))))

        fpole = 10 ** golden_minimum(misfit, math.log10(50e6), math.log10(5e9))
        pole_residual = misfit(math.log10(fpole))
        if pole_residual > MAX_POLE_RESIDUAL_DB:
            raise MeasureError(f"{output}: one pole misses the held AC response by {pole_residual:.3f} dB up to 1 GHz")
        result["channels"][name] = {
            "gain": gain,
            "rt": gain / g1,
            "g3": float(voltage_fit[3]) / float(voltage_fit[1]) * g1,
            "fpole": fpole,
            "rout": rout,
            "sweep_residual": voltage_residual,
            "pole_residual_db": pole_residual,
        }
    return result


def phasor(time, values, frequency, spurs=SPURS):
    amplitude, phase = analysis.fit_tone(time, values, frequency, *WINDOW, spurs)
    return amplitude * cmath.exp(1j * math.radians(phase))


def measure_switching(folder):
    """Gain and IF phase from the emitter drive to each IF, LO and RF loading, IF level and supply current."""
    wave = spice.plot(folder, "switching.raw", "tran")
    time = wave.scale
    rf = phasor(time, vector(wave, "v(rfp)") - vector(wave, "v(rfn)"), RF_FREQUENCY)
    rf_current = phasor(time, vector(wave, "i(vsense_p)") - vector(wave, "i(vsense_n)"), RF_FREQUENCY)
    if abs(rf) == 0:
        raise MeasureError(f"no RF drive at the emitters in {folder}")
    found = {
        "rf_admittance": rf_current / rf,
        "idd": -analysis.average(time, vector(wave, "i(vsupply_core)"), *WINDOW),
        "channels": {},
    }
    for name, channel in CHANNELS.items():
        positive, negative = channel["positive"], channel["negative"]
        lo = phasor(time, vector(wave, f"v({positive})") - vector(wave, f"v({negative})"), LO_FREQUENCY)
        lo_current = phasor(time, (vector(wave, f"i(vsense_{positive})") - vector(wave, f"i(vsense_{negative})")) / 2,
                            LO_FREQUENCY)
        output = phasor(time, vector(wave, f"v({channel['output']})"), IF_FREQUENCY)
        found["channels"][name] = {
            "lo_amplitude": abs(lo),
            "gain": abs(output) / abs(rf),
            "phase": math.degrees(cmath.phase(output * lo / rf)),
            "lo_admittance": lo_current / lo,
            "if_dc": analysis.average(time, vector(wave, f"v({channel['output']})"), *WINDOW),
        }
    return found


def fit_switching(runs, held, temperature):
    """n and the RF gain term of each channel from its gain against LO amplitude, and its phase term."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    nominal = min(runs, key=lambda run: abs(run["amplitude"] - NOMINAL_AMPLITUDE))
    fitted = {}
    for name in CHANNELS:
        path = held["channels"][name]
        amplitudes = np.array([run["channels"][name]["lo_amplitude"] for run in runs])
        measured = np.array([20 * math.log10(run["channels"][name]["gain"]) for run in runs])
        at_if = path["gain"] * pole(IF_FREQUENCY, path["fpole"]) * output_divider(IF_FREQUENCY, path["rout"])

        def model_db(n):
            return np.array([20 * math.log10(abs(at_if) * switching_factor(amplitude / (2 * n * thermal)))
                             for amplitude in amplitudes])

        def misfit(n):
            error = measured - model_db(n)
            return float(np.sum((error - np.mean(error)) ** 2))

        n = golden_minimum(misfit, 0.5, 4.0)
        error = measured - model_db(n)
        rf_gain_db = float(np.mean(error))
        residual = float(np.max(np.abs(error - rf_gain_db)))
        if residual > MAX_GAIN_RESIDUAL_DB:
            raise MeasureError(f"channel {name}: the tanh law misses the gain against LO amplitude by {residual:.3f} dB")
        if not 0.55 < n < 3.9:
            raise MeasureError(f"channel {name}: n = {n:.3f} sits at the edge of the search")

        # phase term against LO amplitude, a parabola about the nominal amplitude
        terms = np.array([math.degrees(cmath.phase(run["channels"][name]["gain"]
                                                   * cmath.exp(1j * math.radians(run["channels"][name]["phase"]))
                                                   / at_if)) for run in runs])
        curve, slope, phase = np.polyfit(amplitudes - NOMINAL_AMPLITUDE, terms, 2)
        phase_residual = float(np.max(np.abs(terms - np.polyval((curve, slope, phase), amplitudes - NOMINAL_AMPLITUDE))))
        if phase_residual > MAX_PHASE_RESIDUAL_DEG:
            raise MeasureError(f"channel {name}: the phase law misses by {phase_residual:.3f} deg")
        if np.max(np.abs(terms)) >= 90:
            raise MeasureError(f"channel {name}: IF phase term {np.max(np.abs(terms)):.1f} deg is out of range")
        channel = nominal["channels"][name]
        admittance = channel["lo_admittance"]
        fitted[name] = {
            "n": n,
            "rf_gain": 10 ** (rf_gain_db / 20),
            "phase": float(phase),
            "phase_slope": float(slope),
            "phase_curve": float(curve),
            "phase_residual_deg": phase_residual,
            "phases_deg": list(terms),
            "glo": max(admittance.real, 0.0),
            "clo": max(admittance.imag / (2 * math.pi * LO_FREQUENCY), 0.0),
            "vdc": channel["if_dc"] * (LOAD_RESISTANCE + path["rout"]) / LOAD_RESISTANCE,
            "gain_residual_db": residual,
            "gains_db": list(measured),
            "amplitudes": list(amplitudes),
        }
    return fitted


def characterise(folder, header, netlist, temperature, log=sys.stdout):
    """Run the block simulations in folder and return the model parameters of each channel."""
    # The held run and the switching runs need nothing from each other, so they run
    # side by side, each switching run in its own folder.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LO_AMPLITUDES) + 1) as pool:
        held_run = pool.submit(spice.run, folder, "held", HELD, header, netlist)
        switching_runs = []
        for amplitude in LO_AMPLITUDES:
            run_folder = os.path.join(folder, f"switching_{amplitude * 1e3:.0f}mv")
            os.makedirs(run_folder, exist_ok=True)
            switching_runs.append((amplitude, run_folder,
                                   pool.submit(spice.run, run_folder, "switching", switching_deck(amplitude), header,
                                               netlist)))
        held_run.result()
        held = fit_held(folder)
        runs = []
        for amplitude, run_folder, done in switching_runs:
            done.result()
            runs.append({"amplitude": amplitude, **measure_switching(run_folder)})
    switching = fit_switching(runs, held, temperature)

    nominal = min(runs, key=lambda run: abs(run["amplitude"] - NOMINAL_AMPLITUDE))
    rf_admittance = nominal["rf_admittance"] / 2
    parameters = {}
    for name in CHANNELS:
        path, law = held["channels"][name], switching[name]
        parameters[name] = {
            "g1": held["g1"],
            "g3": path["g3"],
            "gin": max(rf_admittance.real, 0.0),
            "cin": max(rf_admittance.imag / (2 * math.pi * RF_FREQUENCY), 0.0),
            "n": law["n"],
            "glo": law["glo"],
            "clo": law["clo"],
            "rf_gain": law["rf_gain"],
            "phase": law["phase"],
            "phase_slope": law["phase_slope"],
            "phase_curve": law["phase_curve"],
            "lo_ref": NOMINAL_AMPLITUDE,
            "lo_min": min(LO_AMPLITUDES),
            "lo_max": max(LO_AMPLITUDES),
            "rt": path["rt"],
            "fpole": path["fpole"],
            "vdc": law["vdc"],
            "rout": path["rout"],
            "idd": max(nominal["idd"] / 2, 0.0),
        }

    # fit record
    print(f"held sweep over +-{held['span'] * 1e3:.1f} mV: g1 {held['g1'] * 1e3:.4f} mA/V, "
          f"input cubic {held['g3_input']:.4g} A/V^3, residual {held['sweep_residual']:.2e} of span", file=log)
    for name in CHANNELS:
        path, law, values = held["channels"][name], switching[name], parameters[name]
        gains = ", ".join(f"{amplitude * 1e3:.0f} mV {gain:.2f} dB" for amplitude, gain in zip(law["amplitudes"], law["gains_db"]))
        print(f"channel {name}: held gain {path['gain']:.4f}, pole {path['fpole'] / 1e6:.1f} MHz "
              f"(residual {path['pole_residual_db']:.3f} dB), rout {path['rout']:.1f} ohm, "
              f"whole-path cubic {path['g3']:.4g} A/V^3 (sweep residual {path['sweep_residual']:.2e})", file=log)
        phases = ", ".join(f"{phase:.2f}" for phase in law["phases_deg"])
        print(f"channel {name}: gains {gains}; n {law['n']:.3f}, rf_gain {law['rf_gain']:.4f}, "
              f"residual {law['gain_residual_db']:.3f} dB", file=log)
        print(f"channel {name}: phase terms {phases} deg; {law['phase']:.2f} deg at {NOMINAL_AMPLITUDE * 1e3:.0f} mV, "
              f"{law['phase_slope']:.3f} deg/V, {law['phase_curve']:.3f} deg/V^2, residual {law['phase_residual_deg']:.3f} deg",
              file=log)
        print(f"channel {name}: " + " ".join(f"{key}={value:.6g}" for key, value in values.items()), file=log)
    return parameters, held, switching


def model_library(parameters):
    """The model cards and an iq_core stand-in built from two model instances."""
    lines = [
        "* generated by model/characterise.py",
        ".subckt iq_core_model rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en vdd gnd",
        "ni rfp rfn vb lo_ip lo_in if_i vdd gnd wasiq_core_i",
        "nq rfp rfn vb lo_qp lo_qn if_q vdd gnd wasiq_core_q",
        ".ends iq_core_model",
    ]
    for name, values in parameters.items():
        cards = " ".join(f"{key}={value:.9g}" for key, value in values.items())
        lines.append(f".model wasiq_core_{name} wasiq_core {cards}")
    return "\n".join(lines) + "\n"


def main():
    try:
        setting = spice.environment()
        parameters, _, _ = characterise(setting["folder"], setting["header"], setting["netlist"], setting["temp"],
                                        log=sys.stderr)
    except (MeasureError, RawFileError, spice.SimulationError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(setting["folder"], "wasiq_core_model.lib"), "w") as handle:
        handle.write(model_library(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())

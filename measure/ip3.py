"""Two-tone IIP3 of each channel from runs at two input levels."""

import math
import sys

import numpy as np

from measure import analysis, rawfile
from measure.common import MeasureError, main, run_file, vector
from measure.conv import LO_FREQUENCY

RF_TONES = (5.800e9, 5.810e9)
WINDOW = (30e-9, 130e-9)
EARLIEST_START = 30e-9
RAW_NAMES = ("two_tone_low.raw", "two_tone_high.raw")
CHANNELS = ("i", "q")
SOURCE_OHMS = 50.0

# Every product of the bench lies on this grid, so the window holds whole periods of
# all of them, and a tone left out of the fit reaches the others only through the slope.
GRID = 10e6

# fundamental and IM3 product on the IF, per side
SIDES = {
    "lower": (RF_TONES[0] - LO_FREQUENCY, 2 * RF_TONES[0] - RF_TONES[1] - LO_FREQUENCY),
    "upper": (RF_TONES[1] - LO_FREQUENCY, 2 * RF_TONES[1] - RF_TONES[0] - LO_FREQUENCY),
}

# IF products up to 100 MHz, and the LO harmonics with their sidebands
TONES = tuple(GRID * order for order in range(1, 11)) + tuple(
    harmonic * LO_FREQUENCY + GRID * offset for harmonic in (1, 2, 3) for offset in range(-7, 11)
)

TONE_BALANCE_DB = 0.5
LEVEL_STEP_DB = 3.0
SLOPE_LIMITS = {"fundamental": (0.8, 1.2), "IM3": (2.5, 3.5)}


def available_dbm(amplitude):
    """Available power of the 50 ohm source for an open-circuit amplitude, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) * 1e3)


def check_window(start, stop):
    if start < EARLIEST_START * (1 - 1e-9):
        raise MeasureError(
            f"window starts at {start * 1e9:.3f} ns, before the IF settles at {EARLIEST_START * 1e9:g} ns"
        )
    periods = (stop - start) * GRID
    if periods < 0.5 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(
            f"window of {(stop - start) * 1e9:.3f} ns does not hold whole periods "
            f"of the {GRID / 1e6:g} MHz tone spacing"
        )


def samples(values, name, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} is not a single waveform")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} holds {values.size} samples, time holds {size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def amplitudes_at(time, values, frequencies, start, stop, spurs=TONES):
    """Amplitudes at the given frequencies, fitted in one go with mean, slope and the spurs."""
    others = [spur for spur in spurs if min(abs(spur - frequency) for frequency in frequencies) > 1.0]
    return analysis.tone_amplitudes(time, values, list(frequencies) + others, start, stop)[:len(frequencies)]


def run_tones(time, rf_open, outputs, start=WINDOW[0], stop=WINDOW[1]):
    """Input power per tone in dBm and the IF amplitudes of one run.

    Returns {"pin_dbm": mean of the two tones, "amplitudes": {(channel, side, kind): volts}},
    kind being "fundamental" or "IM3".
    """
    check_window(start, stop)
    time = samples(time, "time")
    rf_open = samples(rf_open, "v(rf_open)", time.size)
    if not outputs:
        raise MeasureError("no IF output given")

    # input tones, alone in the source voltage
    powers = []
    for frequency, amplitude in zip(RF_TONES, amplitudes_at(time, rf_open, RF_TONES, start, stop, spurs=())):
        if amplitude <= 0:
            raise MeasureError(f"RF source holds no tone at {frequency / 1e9:.3f} GHz")
        powers.append(available_dbm(amplitude))
    if abs(powers[1] - powers[0]) > TONE_BALANCE_DB:
        raise MeasureError(
            f"RF tones differ by {abs(powers[1] - powers[0]):.2f} dB ({powers[0]:.2f} and {powers[1]:.2f} dBm), "
            f"more than the {TONE_BALANCE_DB:g} dB that a two-tone intercept of equal tones allows"
        )
    pin_dbm = 10 * math.log10(np.mean([10 ** (power / 10) for power in powers]))

    # IF products
    products = [frequency for pair in SIDES.values() for frequency in pair]
    amplitudes = {}
    for channel, output in outputs.items():
        output = samples(output, f"v(if_{channel})", time.size)
        fitted = dict(zip(products, amplitudes_at(time, output, products, start, stop)))
        for side, pair in SIDES.items():
            for kind, frequency in zip(("fundamental", "IM3"), pair):
                if fitted[frequency] <= 0:
                    raise MeasureError(f"channel {channel} holds no {kind} at {frequency / 1e6:g} MHz ({side} side)")
                amplitudes[channel, side, kind] = fitted[frequency]
    return {"pin_dbm": pin_dbm, "amplitudes": amplitudes}


def intercepts(levels):
    """IIP3 figures and the growth of every tone from the tones of two runs, in either order."""
    if len(levels) != 2:
        raise MeasureError(f"two input levels are needed, {len(levels)} given")
    low, high = sorted(levels, key=lambda level: level["pin_dbm"])
    if low["amplitudes"].keys() != high["amplitudes"].keys():
        raise MeasureError("the two runs do not hold the same IF outputs")
    step = high["pin_dbm"] - low["pin_dbm"]
    if step < LEVEL_STEP_DB:
        raise MeasureError(
            f"input levels {low['pin_dbm']:.2f} and {high['pin_dbm']:.2f} dBm are {step:.2f} dB apart, "
            f"at least {LEVEL_STEP_DB:g} dB are needed for the slopes"
        )

    # growth per dB of input
    slopes = {key: 20 * math.log10(high["amplitudes"][key] / amplitude) / step
              for key, amplitude in low["amplitudes"].items()}
    failures = []
    for (channel, side, kind), slope in slopes.items():
        lowest, highest = SLOPE_LIMITS[kind]
        if not lowest <= slope <= highest:
            failures.append(f"{kind} of channel {channel}, {side} side, grows {slope:.2f} dB/dB "
                            f"(expected {lowest:g} to {highest:g})")
    if failures:
        raise MeasureError(f"from {low['pin_dbm']:.2f} to {high['pin_dbm']:.2f} dBm: " + "; ".join(failures))

    # intercepts at the lower level, worse side of each channel
    amplitudes = low["amplitudes"]
    channels = list(dict.fromkeys(channel for channel, _, _ in amplitudes))
    figures = {}
    for channel in channels:
        figures[f"iip3_{channel}_dbm"] = min(
            low["pin_dbm"] + 10 * math.log10(amplitudes[channel, side, "fundamental"]
                                             / amplitudes[channel, side, "IM3"])
            for side in SIDES
        )
    figures["iip3_dbm"] = min(figures[f"iip3_{channel}_dbm"] for channel in channels)
    for kind, name in (("IM3", "im3"), ("fundamental", "fund")):
        values = [slope for (_, _, slope_kind), slope in slopes.items() if slope_kind == kind]
        figures[f"{name}_slope_min"] = min(values)
        figures[f"{name}_slope_max"] = max(values)
    return figures


def two_tone(first, second, start=WINDOW[0], stop=WINDOW[1]):
    """IIP3 figures from two runs, each (time, rf_open, {"i": if_i, "q": if_q}), in either order."""
    levels = []
    for label, run in (("first", first), ("second", second)):
        try:
            levels.append(run_tones(*run, start=start, stop=stop))
        except MeasureError as error:
            raise MeasureError(f"{label} run: {error}") from None
    return intercepts(levels)


def read_run(path):
    plot = rawfile.read_plot(path, "transient")
    outputs = {channel: vector(plot, f"v(if_{channel})") for channel in CHANNELS}
    return plot.scale, vector(plot, "v(rf_open)"), outputs


def measure(folder, low_name=RAW_NAMES[0], high_name=RAW_NAMES[1]):
    levels = []
    for name in (low_name, high_name):
        path = run_file(folder, name)
        try:
            levels.append(run_tones(*read_run(path)))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return intercepts(levels)


def cli(argv=None):
    """python3 -m measure.ip3 [FOLDER [NAME_LOW NAME_HIGH]]"""
    argv = sys.argv if argv is None else argv
    names = argv[2:]

    def run(folder):
        if len(names) not in (0, 2):
            raise MeasureError("give both raw file names after the folder, or neither")
        return measure(folder, *names)

    return main(run, argv)


if __name__ == "__main__":
    sys.exit(cli())

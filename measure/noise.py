"""DSB noise figure estimate from the held-switched .noise runs."""

import math
import re
import sys

import numpy as np

from measure import rawfile, response
from measure.common import MeasureError, main, run_file, vector

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
IF_FREQUENCY = 40e6
SWITCHING_PENALTY_DB = 10 * math.log10(math.pi ** 2 / 4)
RESISTOR_NOISE = re.compile(r"^onoise_n\.\S*\.nr1$")


def static_noise_figure_db(input_noise):
    """Noise figure of the held-switched amplifier from its input-referred noise density.

    The drive resistors are noiseless in the testbench, so input_noise (V/sqrt(Hz))
    holds the circuit's own noise only.
    """
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE
    return 10 * math.log10(1 + input_noise ** 2 / source)


def resistor_noise(plot, index):
    """Output noise density of the poly resistors at one sweep point."""
    densities = [plot[name][index] for name in plot.names if RESISTOR_NOISE.match(name.lower())]
    if not densities:
        raise MeasureError(f"no resistor noise contributions in plot '{plot.name}' (run .noise with a summary)")
    return math.sqrt(sum(density ** 2 for density in densities))


def channel_figure(folder, name):
    plot = rawfile.read_plot(run_file(folder, name), "noise spectral")
    frequency = plot.scale
    index = int(np.argmin(np.abs(frequency - IF_FREQUENCY)))
    if abs(frequency[index] - IF_FREQUENCY) > 1e-6 * IF_FREQUENCY:
        raise MeasureError(f"{name}: sweep has no point at {IF_FREQUENCY / 1e6:g} MHz")
    input_noise = vector(plot, "inoise_spectrum")[index]
    if input_noise <= 0:
        raise MeasureError(f"{name}: input-referred noise is not positive")

    # rppd noise is an OSDI model, so check it actually reached the result
    if resistor_noise(plot, index) <= 0:
        raise MeasureError(f"{name}: the poly resistors contribute no noise")
    return static_noise_figure_db(input_noise) + SWITCHING_PENALTY_DB


def measure(folder):
    figures = [channel_figure(folder, name) for name in ("noise_i.raw", "noise_q.raw")]
    return {
        "nf_dsb_db": max(figures),
        "cb_current_ua": response.cb_current_ua(folder, "noise_op.raw"),
    }


if __name__ == "__main__":
    sys.exit(main(measure))

"""Shared pieces of the post-processing scripts."""

import math
import os
import sys

import numpy as np

from measure import rawfile
from measure.netlist import NetlistError
from measure.rawfile import RawFileError


class MeasureError(Exception):
    pass


def run_folder(argv):
    """Folder of the run: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise MeasureError("no run folder: give it as the argument or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def run_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path} (did the simulation finish?)")
    if os.path.getsize(path) == 0:
        raise MeasureError(f"{path} is empty")
    return path


def transient(folder, name, stop):
    """The transient plot of a run's raw file, failing when the run stops before stop (s)."""
    plot = rawfile.read_plot(run_file(folder, name), "transient")
    if plot.scale[-1] < stop * 0.999:
        raise MeasureError(f"the run stops at {plot.scale[-1] * 1e9:.0f} ns, before {stop * 1e9:.0f} ns")
    return plot


def vector(plot, name):
    if name not in plot:
        raise MeasureError(f"vector '{name}' missing from plot '{plot.name}'")
    return plot[name]


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(measure, argv=None):
    """Run a measurement and print its figures, or fail with a message and status 1."""
    argv = sys.argv if argv is None else argv
    try:
        figures = measure(run_folder(argv))
        text = format_figures(figures)
    except (MeasureError, RawFileError, NetlistError) as error:
        script = os.path.basename(argv[0]) if argv else "measure"
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


def db20(value):
    return 20.0 * np.log10(value)

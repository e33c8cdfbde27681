"""RF input level against the largest HBT voltage, the macro running at +1 dBm LO, at the five corners.

Usage: python3 runs/rf_abs_max.py > runs/rf_abs_max.md
Inside signoff, one level at one corner: python3 runs/rf_abs_max.py corner LEVEL
"""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import conv, netlist  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402
from model import spice  # noqa: E402
from runs import record  # noqa: E402
from runs.start_lo import deck_text, substitute, worst  # noqa: E402

NAME = "rf_abs_max"
CORNERS = record.CORNERS
MINUTES = 60
PLO = 1
LO_SKEW_DB = 3
# -10 dBm upward in 3 dB steps, and four steps below it: an HBT passes 1.5 V near -10 dBm
LEVELS = tuple(range(-22, 12, 3))
LIMIT = 1.5
STOP = 55e-9


def body(level):
    """benches/conv.sp at +1 dBm LO, 3 dB of loss on the I port and the RF source at level dBm."""
    text = deck_text("conv")
    text = substitute(r"^\.param plo=.*$", f".param plo={PLO}", text, "conv")
    text = substitute(r"^\.param lo_skew_db=.*$", f".param lo_skew_db={LO_SKEW_DB}", text, "conv")
    text = substitute(r"^\.param prf=.*$", f".param prf={level}", text, "conv")
    return text.replace("write conv.raw", f"write rf_{record.tag(level)}.raw")


def corner(level):
    setting = spice.environment()
    folder, header, cells = setting["folder"], setting["header"], setting["netlist"]
    name = f"rf_{record.tag(level)}"
    result = {"folder": os.path.relpath(folder, ROOT), "view": record.core_view(cells), "level": level}
    spice.run(folder, name, body(level), header, cells)
    plot = spice.plot(folder, f"{name}.raw", "tran")
    if plot.scale[-1] < STOP * 0.999:
        raise MeasureError(f"{name} stops at {plot.scale[-1] * 1e9:.0f} ns, before {STOP * 1e9:.0f} ns")
    devices = netlist.flatten([os.path.join(folder, f"{name}.sp")])
    result["whole"] = worst(plot, devices, 0.0, STOP)
    result["steady"] = worst(plot, devices, *conv.WINDOW)
    try:
        result["gains"] = conv.gains(plot.scale, plot["v(if_i)"], plot["v(if_q)"], plot["v(rf_open)"])
    except MeasureError as error:
        result["gains"] = {"error": str(error)}
    with open(os.path.join(folder, "cpu.log")) as handle:
        result["cpu_seconds"] = float(handle.read().split()[-1])
    record.write_result(folder, result)
    return 0


def crossing(levels, values, limit=LIMIT):
    """The first level at which values reach limit, linear between the steps; None when no level reaches it,
    and -inf when the lowest level already does."""
    for index, value in enumerate(values):
        if value >= limit:
            if index == 0:
                return float("-inf")
            low, high = values[index - 1], value
            return float(levels[index - 1] + (limit - low) / (high - low) * (levels[index] - levels[index - 1]))
    return None


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "corner":
        try:
            return corner(float(sys.argv[2]) if "." in sys.argv[2] else int(sys.argv[2]))
        except (MeasureError, spice.SimulationError, RawFileError) as error:
            print(f"rf_abs_max: error: {error}", file=sys.stderr)
            return 1
    if sys.argv[1:]:
        raise SystemExit(__doc__)

    made = record.commit()
    began = time.monotonic()
    tasks = [(level, corner_name) for level in LEVELS for corner_name in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(tasks), os.cpu_count() or 1)) as pool:
        futures = {task: pool.submit(record.run_corner, f"{NAME}_{record.tag(task[0])}",
                                     f"python3 runs/rf_abs_max.py corner {task[0]}", task[1], MINUTES)
                   for task in tasks}
        found = {task: future.result() for task, future in futures.items()}
    minutes = (time.monotonic() - began) / 60
    cpu = sum(result["cpu_seconds"] for result in found.values()) / 60

    print("# RF input level against the largest HBT voltage\n")
    print(f"Made by `make rf-abs-max` (python3 runs/rf_abs_max.py) on {made}, in {minutes:.0f} minutes of wall time and "
          f"{cpu:.0f} CPU-minutes of ngspice, all runs side by side. The deck is benches/conv.sp with the LO at "
          f"{PLO:+d} dBm and {LO_SKEW_DB} dB of loss on the I port, and the RF source, a single tone at 5.8 GHz from 50 ohm, at "
          "each level, its available power in dBm. With several tones, their peak envelope power is what counts. The cells are the drawn and extracted iq_core and bias, with their "
          "merged netlists. Each figure is the largest collector-emitter voltage of any HBT in the deck over the "
          f"whole {STOP * 1e9:.0f} ns run, the LO ramped in over its first 5 ns, with the conv bench's 0.1 nS gmin "
          "and 4 ps step.\n")
    print("| RF level | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for level in LEVELS:
        cells = []
        for corner_name in CORNERS:
            value, path, at = found[(level, corner_name)]["whole"]
            cells.append(f"{value:.3f} V ({path.split('.')[-1]}, {at * 1e9:.1f} ns)")
        print(f"| {level:+d} dBm | " + " | ".join(cells) + " |")
    print("\nThe same over the conv bench's steady window, 30 to 55 ns, and the weaker channel's conversion gain "
          "there:\n")
    print("| RF level | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for level in LEVELS:
        cells = []
        for corner_name in CORNERS:
            result = found[(level, corner_name)]
            gain = result["gains"].get("gain_min_db")
            cells.append(f"{result['steady'][0]:.3f} V, " + (f"{gain:.2f} dB" if gain is not None else "no gain fit"))
        print(f"| {level:+d} dBm | " + " | ".join(cells) + " |")
    print(f"\nThe level at which an HBT first reaches {LIMIT} V, between the 3 dB steps by linear interpolation of the "
          "whole-run figure:\n")
    lowest = None
    for corner_name in CORNERS:
        values = [found[(level, corner_name)]["whole"][0] for level in LEVELS]
        level = crossing(LEVELS, values)
        if level is None:
            print(f"- {corner_name}: not reached up to {LEVELS[-1]:+d} dBm ({max(values):.3f} V there)")
        elif level == float("-inf"):
            print(f"- {corner_name}: already at {LEVELS[0]:+d} dBm ({values[0]:.3f} V there)")
            lowest = level
        else:
            print(f"- {corner_name}: {level:+.1f} dBm")
            lowest = level if lowest is None else min(lowest, level)
    if lowest == float("-inf"):
        print(f"\nAn HBT passes {LIMIT} V below the lowest level run.")
    elif lowest is not None:
        print(f"\nThe lowest is {lowest:+.1f} dBm.")
    print("\nCPU seconds of each run: " + ", ".join(
        f"{level:+d} dBm at {corner_name} {found[(level, corner_name)]['cpu_seconds']:.0f}" for level, corner_name in tasks)
        + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Start-up record with the LO on: HBT voltages through the supply ramps and the enable's edges at +1 dBm.

Usage: python3 runs/start_lo.py > runs/start_lo.md
Inside signoff, at one corner: python3 runs/start_lo.py corner
"""

import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import netlist, rawfile  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402
from model import spice  # noqa: E402
from runs import record  # noqa: E402

NAME = "start_lo"
CORNERS = record.CORNERS
MINUTES = 60
PLO = 1
LO_SKEW_DB = 3
CELL_FILES = ("iq_core.sp", "mixer_core.sp", "bias.sp")
# the 2 ns ramp, en falling at 300 ns and rising at 600 ns; the 20 ns ramp alone
RUNS = {"ramp_2ns": (700e-9, None), "ramp_20ns": (300e-9, 20e-9)}
PHASES = {"ramp_2ns": ((0, 300e-9), (300e-9, 600e-9), (600e-9, 700e-9)), "ramp_20ns": ((0, 300e-9),)}


def substitute(pattern, replacement, text):
    changed, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/bias_start.sp no longer has one line matching '{pattern}'")
    return changed


def body(stop, ramp):
    """benches/bias_start.sp with the LO on, the 3 ps step of conv, and the supply ramp stretched if asked."""
    text = (ROOT / "benches/bias_start.sp").read_text().split("\n", 1)[1]
    lines = []
    for line in text.splitlines():
        if line.startswith(".include"):
            name = os.path.basename(line.split()[1])
            if name in CELL_FILES:
                continue
            folder = "benches" if name.endswith(".inc") else "ip"
            line = f".include {ROOT / folder / name}"
        if line.strip() == ".end":
            continue
        lines.append(line)
    text = "\n".join(lines)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (PLO / 10))
    text = substitute(r"^rlo lo 0 50$", f"blo lo_open 0 v = {amplitude:.6g}*sin(2*pi*5.76e9*time)*min(time/5e-9, 1)\n"
                      "rlo lo_open lo 50", text)
    text = substitute(r"^xdut rf lo if_i if_q iref en vdd 0 wasiq$",
                      f"xdut rf lo if_i if_q iref en vdd 0 wasiq loss_cpl_db={max(LO_SKEW_DB, 0)} "
                      f"loss_thru_db={max(-LO_SKEW_DB, 0)}", text)
    text = substitute(r"^\.tran .*$", f".tran 3p {stop:g} 0 3p", text)
    if ramp is not None:
        rounded = f"0 0 {0.1 * ramp:g} {{0.05*vdd}} {0.9 * ramp:g} {{0.95*vdd}} {ramp:g} {{vdd}}"
        text = text.replace("0 0 0.2n {0.05*vdd} 1.8n {0.95*vdd} 2n {vdd}", rounded)
        text = text.replace("pwl(0 0 2n {iref_open}", f"pwl(0 0 {ramp:g} {{iref_open}}")
        if rounded not in text:
            raise MeasureError("benches/bias_start.sp no longer has the rounded 2 ns ramp")
    return text.replace("write bias_start.raw", "write start_lo.raw")


def worst(plot, devices, start, stop):
    """Largest collector-emitter voltage between start and stop, with the instance that holds it."""
    time_axis = plot.scale
    inside = (time_axis >= start) & (time_axis <= stop)
    zero = np.zeros_like(time_axis)
    best = (-np.inf, "", 0.0)
    for device in devices:
        for node in (device.collector, device.emitter):
            if node != "0" and f"v({node})" not in plot:
                raise MeasureError(f"{device.path}: node {node} not saved")
        collector = zero if device.collector == "0" else plot[f"v({device.collector})"]
        emitter = zero if device.emitter == "0" else plot[f"v({device.emitter})"]
        vce = (collector - emitter)[inside]
        index = int(np.argmax(vce))
        if vce[index] > best[0]:
            best = (float(vce[index]), device.path, float(time_axis[inside][index]))
    return best


def corner():
    setting = spice.environment()
    folder, header, cells = setting["folder"], setting["header"], setting["netlist"]
    result = {"folder": os.path.relpath(folder, ROOT), "view": record.core_view(cells), "runs": {}}
    for name, (stop, ramp) in RUNS.items():
        began = time.monotonic()
        spice.run(folder, name, body(stop, ramp), header, cells)
        plot = spice.plot(folder, "start_lo.raw", "tran")
        devices = netlist.flatten([os.path.join(folder, f"{name}.sp")])
        phases = [worst(plot, devices, start, stop_phase) for start, stop_phase in PHASES[name]]
        result["runs"][name] = {"phases": phases, "seconds": time.monotonic() - began}
    record.write_result(folder, result)
    return 0


def main():
    if sys.argv[1:] == ["corner"]:
        try:
            return corner()
        except (MeasureError, spice.SimulationError, RawFileError) as error:
            print(f"start_lo: error: {error}", file=sys.stderr)
            return 1
    if sys.argv[1:]:
        raise SystemExit(__doc__)

    made = record.commit()
    began = time.monotonic()
    found = record.run_corners(NAME, "python3 runs/start_lo.py corner", CORNERS, jobs=3, minutes=MINUTES)
    minutes = (time.monotonic() - began) / 60

    print("# Start-up with the LO on\n")
    print(f"Made by `make start-lo` (python3 runs/start_lo.py) on {made}, in {minutes:.0f} minutes of wall "
          "time, three corners at a time. The deck is benches/bias_start.sp with the LO at "
          f"{PLO:+d} dBm and {LO_SKEW_DB} dB of loss on the I port, so the Q quad takes the largest swing, and "
          "with the conv bench's 3 ps step. The first run ramps the supply in 2 ns and stops at 700 ns, after "
          "en has fallen at 300 ns and risen at 600 ns. The second ramps it in 20 ns, with rounded ends, and "
          "stops at 300 ns. Each figure is the largest collector-emitter voltage of any HBT in the deck over "
          "that part of the run, with the instance and the time. The cells are the drawn and extracted "
          "iq_core and bias.\n")
    print("| corner | 2 ns ramp to 300 ns | power-down, 300 to 600 ns | wake-up, 600 to 700 ns | 20 ns ramp to 300 ns |")
    print("|---|---|---|---|---|")
    overall = (-np.inf, "", 0.0, "")
    for corner_name in CORNERS:
        phases = found[corner_name]["runs"]["ramp_2ns"]["phases"] + found[corner_name]["runs"]["ramp_20ns"]["phases"]
        cells = [f"{value:.3f} V ({path}, {at * 1e9:.1f} ns)" for value, path, at in phases]
        print(f"| {corner_name} | " + " | ".join(cells) + " |")
        for value, path, at in phases:
            if value > overall[0]:
                overall = (value, path, at, corner_name)
    print(f"\nThe largest is {overall[0]:.3f} V at {overall[3]} ({overall[1]}, {overall[2] * 1e9:.1f} ns), "
          "against the specification's 1.5 V.\n")
    print("Run folders: " + ", ".join(found[corner_name]["folder"] for corner_name in CORNERS) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())

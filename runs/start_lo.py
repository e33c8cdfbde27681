"""Hold states and supply sags with the LO on, at the five corners: the largest HBT voltage in each state at +1 dBm.

Usage: python3 runs/start_lo.py > runs/start_lo.md
Inside signoff, one run at one corner: python3 runs/start_lo.py corner RUN
"""

import concurrent.futures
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
MINUTES = 180
PLO = 1
CELL_FILES = ("iq_core.sp", "mixer_core.sp", "bias.sp")
# The hold states of benches/hold_lo.sp in a long window: the reference is lost at 10 ns, en falls at
# 310 ns and the run stops at 610 ns. The sags of benches/supply_sag.sp with the LO on, at the skew that
# gives the higher hold figure in CI (3 dB of loss on the I port).
EN_FALL = 310e-9
HOLD_STOP = 610e-9
SAG_STOP = 2850e-9
RUNS = {
    "hold_m3": ("hold_lo", -3),
    "hold_p3": ("hold_lo", 3),
    "sags_p3": ("supply_sag", 3),
}
# (state, start, end) of each run, s; the last 20 ns of each hold state is its settled level
PHASES = {
    "hold_lo": (("running", 5e-9, 10e-9), ("reference lost", 10e-9, EN_FALL), ("power-down", EN_FALL, HOLD_STOP)),
    "supply_sag": (("1 ns ramp", 0.0, 300e-9), ("en glitch", 300e-9, 600e-9), ("sag to 2.1 V", 600e-9, 1050e-9),
                   ("sag to 1.9 V", 1050e-9, 1500e-9), ("sag to 1.6 V", 1500e-9, 1950e-9),
                   ("sag to 1.2 V", 1950e-9, 2400e-9), ("loss of supply", 2400e-9, SAG_STOP)),
}
SETTLED = {"hold_lo": (("reference lost", EN_FALL - 20e-9, EN_FALL), ("power-down", HOLD_STOP - 20e-9, HOLD_STOP))}


def substitute(pattern, replacement, text, deck):
    changed, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/{deck}.sp no longer has one line matching '{pattern}'")
    return changed


def deck_text(deck):
    """The bench's deck without its title and cell includes, the other includes made absolute."""
    text = (ROOT / f"benches/{deck}.sp").read_text().split("\n", 1)[1]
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
    return "\n".join(lines)


def body(run):
    """The deck of one run: hold_lo with its hold states stretched, or supply_sag with the LO at +1 dBm."""
    deck, skew = RUNS[run]
    text = deck_text(deck)
    if deck == "hold_lo":
        text = substitute(r"^\.param plo=.*$", f".param plo={PLO}", text, deck)
        text = substitute(r"^\.param lo_skew_db=.*$", f".param lo_skew_db={skew}", text, deck)
        text = substitute(r"^ven en_drive 0 dc \{vdd\} pwl\(0 \{vdd\} 60n \{vdd\} 62n 0\)$",
                          f"ven en_drive 0 dc {{vdd}} pwl(0 {{vdd}} {EN_FALL * 1e9:g}n {{vdd}} "
                          f"{EN_FALL * 1e9 + 2:g}n 0)", text, deck)
        text = substitute(r"^\.tran .*$", f".tran 10p {HOLD_STOP * 1e9:g}n 0 10p", text, deck)
    else:
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (PLO / 10))
        text = substitute(r"^rlo lo 0 50$", f"blo lo_open 0 v = {amplitude:.6g}*sin(2*pi*5.76e9*time)*min(time/5e-9, 1)\n"
                          "rlo lo_open lo 50", text, deck)
        text = substitute(r"^xdut rf lo if_i if_q iref en vdd 0 wasiq$",
                          f"xdut rf lo if_i if_q iref en vdd 0 wasiq loss_cpl_db={max(skew, 0)} "
                          f"loss_thru_db={max(-skew, 0)}", text, deck)
        # the hold bench's step with the LO on: 17 points a LO cycle
        text = substitute(r"^\.tran .*$", f".tran 10p {SAG_STOP * 1e9:g}n 0 10p", text, deck)
    return text.replace(f"write {deck}.raw", f"write {run}.raw")


def worst(plot, devices, start, stop):
    """Largest collector-emitter voltage between start and stop, with the instance that holds it."""
    time_axis = plot.scale
    inside = (time_axis >= start) & (time_axis <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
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


def corner(run):
    setting = spice.environment()
    folder, header, cells = setting["folder"], setting["header"], setting["netlist"]
    deck = RUNS[run][0]
    result = {"folder": os.path.relpath(folder, ROOT), "view": record.core_view(cells)}
    began = time.monotonic()
    spice.run(folder, run, body(run), header, cells)
    plot = spice.plot(folder, f"{run}.raw", "tran")
    stop = HOLD_STOP if deck == "hold_lo" else SAG_STOP
    if plot.scale[-1] < stop * 0.999:
        raise MeasureError(f"{run} stops at {plot.scale[-1] * 1e9:.0f} ns, before {stop * 1e9:.0f} ns")
    devices = netlist.flatten([os.path.join(folder, f"{run}.sp")])
    result["phases"] = [(state, *worst(plot, devices, start, end)) for state, start, end in PHASES[deck]]
    result["settled"] = [(state, *worst(plot, devices, start, end)) for state, start, end in SETTLED.get(deck, ())]
    with open(os.path.join(folder, "cpu.log")) as handle:
        result["cpu_seconds"] = float(handle.read().split()[-1])
    result["seconds"] = time.monotonic() - began
    record.write_result(folder, result)
    return 0


def cell(entry):
    state, value, path, at = entry
    return f"{value:.3f} V ({path}, {at * 1e9:.1f} ns)"


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "corner" and sys.argv[2] in RUNS:
        try:
            return corner(sys.argv[2])
        except (MeasureError, spice.SimulationError, RawFileError) as error:
            print(f"start_lo: error: {error}", file=sys.stderr)
            return 1
    if sys.argv[1:]:
        raise SystemExit(__doc__)

    made = record.commit()
    began = time.monotonic()
    # the sags first, the longest runs, then the hold runs on the cores that are left
    tasks = [(run, corner_name) for run in ("sags_p3", "hold_p3", "hold_m3") for corner_name in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(tasks), os.cpu_count() or 1)) as pool:
        futures = {task: pool.submit(record.run_corner, f"{NAME}_{task[0]}",
                                     f"python3 runs/start_lo.py corner {task[0]}", task[1], MINUTES)
                   for task in tasks}
        found = {task: future.result() for task, future in futures.items()}
    minutes = (time.monotonic() - began) / 60
    cpu = sum(result["cpu_seconds"] for result in found.values()) / 60

    print("# Hold states and supply sags with the LO on\n")
    print(f"Made by `make start-lo` (python3 runs/start_lo.py) on {made}, in {minutes:.0f} minutes of wall time "
          f"and {cpu:.0f} CPU-minutes of ngspice, all runs side by side. The LO is at {PLO:+d} dBm at 5.76 GHz. "
          "The cells are the drawn and extracted iq_core and bias, with their merged netlists. Each figure is the "
          "largest collector-emitter voltage of any HBT in the deck over that state, with the instance and the "
          "time. Every run is at ngspice's default gmin, as the benches are.\n")
    print(f"The hold runs are benches/hold_lo.sp in a longer window: the macro runs, the reference is lost at "
          f"10 ns with en high, and en falls at {EN_FALL * 1e9:.0f} ns; the run stops at {HOLD_STOP * 1e9:.0f} ns. "
          "Skew -3 puts 3 dB of loss on the Q port, +3 on the I port. The settled columns are the last 20 ns of "
          "each hold state.\n")
    print("| corner | skew | running | reference lost | power-down | reference lost, settled | power-down, settled |")
    print("|---|---|---|---|---|---|---|")
    overall = (-np.inf, "", 0.0, "", "")
    for corner_name in CORNERS:
        for run, skew in (("hold_m3", "-3 dB"), ("hold_p3", "+3 dB")):
            result = found[(run, corner_name)]
            entries = result["phases"] + result["settled"]
            print(f"| {corner_name} | {skew} | " + " | ".join(cell(entry) for entry in entries) + " |")
            for state, value, path, at in result["phases"]:
                if value > overall[0]:
                    overall = (value, path, at, corner_name, f"{run}, {state}")
    print(f"\nThe sag runs are benches/supply_sag.sp with the LO at {PLO:+d} dBm and 3 dB of loss on the I port, "
          "at the bench's states and times: the supply comes up in 1 ns, en pulses low for 5 ns at 300 ns, and "
          "from 600 ns the supply sags every 450 ns to 2.1, 1.9, 1.6, 1.2 and 0 V for 200 ns, with 1 ns edges, "
          "en high. The step is held at 10 ps, as in the hold bench.\n")
    states = [state for state, _, _ in PHASES["supply_sag"]]
    print("| corner | " + " | ".join(states) + " |")
    print("|---|" + "---|" * len(states))
    for corner_name in CORNERS:
        result = found[("sags_p3", corner_name)]
        print(f"| {corner_name} | " + " | ".join(cell(entry) for entry in result["phases"]) + " |")
        for state, value, path, at in result["phases"]:
            if value > overall[0]:
                overall = (value, path, at, corner_name, f"sags_p3, {state}")
    print(f"\nThe largest is {overall[0]:.3f} V at {overall[3]} ({overall[4]}: {overall[1]}, "
          f"{overall[2] * 1e9:.1f} ns), against the project's 1.4 V and the specification's 1.5 V.\n")
    print("Not in this record: the 2 and 20 ns supply ramps and en's rising edge at +1 dBm, and any LO level "
          "above +1 dBm.\n")
    print("CPU seconds of each run: " + ", ".join(
        f"{run} at {corner_name} {found[(run, corner_name)]['cpu_seconds']:.0f}" for run, corner_name in tasks) + ".\n")
    print("Run folders: " + ", ".join(found[task]["folder"] for task in tasks) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())

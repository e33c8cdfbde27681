"""en low pulses of every width with the LO on, at tt and ff_hot: the largest HBT voltage through each.

Usage: python3 runs/en_pulse_lo.py > runs/en_pulse_lo.md
"""

import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import en_pulse  # noqa: E402
from runs import record  # noqa: E402

CORNERS = ("tt", "ff_hot")
PLO = 1
LO_SKEW_DB = 3
WIDTHS_NS = sorted(width * 1e9 for width in en_pulse.WIDTHS)
OUT = ROOT / "build/records/en_pulse_lo"


def figures(folder):
    """The name = number lines that the bench's post script printed in a run folder."""
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"en_pulse_lo: no post.log in {folder}")
    found = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"en_pulse_lo: unread line in {log}: {line!r}") from None
    return found


def main():
    if sys.argv[1:]:
        raise SystemExit(__doc__)
    made = record.commit()
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["signoff", "sim", "signoff/bias.toml", "en_pulse", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "lo_on=1", "--at", f"plo={PLO}", "--at", f"lo_skew_db={LO_SKEW_DB}",
               "--at", "lo_width_ns=" + ",".join(f"{width:g}" for width in WIDTHS_NS),
               "--out", str(OUT.relative_to(ROOT)), "-j", str(min(len(CORNERS) * len(WIDTHS_NS), os.cpu_count() or 1))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"en_pulse_lo: signoff sim failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (time.monotonic() - began) / 60
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    results = {}
    for folder in sorted((OUT / "spec/en_pulse").iterdir()):
        corner = next((name for name in CORNERS if folder.name.startswith(name + "_")), None)
        if corner is None:
            raise SystemExit(f"en_pulse_lo: run folder {folder.name} names no corner of this record")
        found = figures(folder)
        widths = [key[len("vce_w"):-len("_v")] for key in found if key.startswith("vce_w")]
        if len(widths) != 1:
            raise SystemExit(f"en_pulse_lo: {folder} holds {len(widths)} pulses, not one")
        results[(corner, widths[0])] = found
    names = [en_pulse.width_name(width * 1e-9) for width in WIDTHS_NS]
    missing = [f"{corner} {name} ns" for corner in CORNERS for name in names if (corner, name) not in results]
    if missing:
        raise SystemExit(f"en_pulse_lo: no run for {', '.join(missing)}")

    print("# en low pulses with the LO on\n")
    print(f"Made by `make en-pulse-lo` (python3 runs/en_pulse_lo.py) on {made}, in {minutes:.0f} minutes of wall time "
          f"and {cpu:.0f} CPU-minutes, all runs side by side. Each run is benches/en_pulse.sp with the LO at "
          f"{PLO:+d} dBm at 5.76 GHz and {LO_SKEW_DB} dB of loss on the I port: the macro runs from its operating "
          "point, en goes low at 20 ns for the width given, between the half-supply points of its 1 ns edges, and "
          "the run stops 200 ns later. The cells are the drawn and extracted iq_core and bias, with their merged "
          "netlists, at ngspice's default gmin and a 10 ps step. Each figure is the largest collector-emitter "
          "voltage of any HBT over the run, and the time from en's return until en_core is back above half the "
          "supply (0 where the pulse did not turn the cores off).\n")
    print("| en low | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    worst = (0.0, "", "")
    for width, name in zip(WIDTHS_NS, names):
        cells = []
        for corner in CORNERS:
            found = results[(corner, name)]
            value, restart = found[f"vce_w{name}_v"], found[f"restart_w{name}_ns"]
            cells.append(f"{value:.3f} V, " + (f"back after {restart:.0f} ns" if restart else "cores stayed on"))
            if value > worst[0]:
                worst = (value, corner, f"{width:g} ns")
        print(f"| {width:g} ns | " + " | ".join(cells) + " |")
    print(f"\nThe largest is {worst[0]:.3f} V, at {worst[1]} with {worst[2]} low, against the project's 1.4 V and the "
          "specification's 1.5 V. CI holds the 15 ns pulse at ff_hot (row en_pulse_lo_vce).")
    return 0


if __name__ == "__main__":
    sys.exit(main())

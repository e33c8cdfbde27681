"""Time-step convergence of the conv bench: reruns one generated conv deck at several maximum steps.

Run `signoff sim signoff/wasiq.toml conv --corner tt --samples 0` first; this script copies the
tt, plo = -7, lo_skew_db = +3 run (the weakest LO) and reruns it with each step.
"""

import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.conv/spec/conv"
STEPS = ["1p", "2p", "3p", "4p", "5p", "6p"]


def main():
    found = sorted(RUNS.glob("tt_lo_skew_db_3*_plo_-7*"))
    if not found or not (found[0] / "run.sp").is_file():
        print(f"no tt, plo = -7, lo_skew_db = 3 run under {RUNS}: run the conv bench at tt first", file=sys.stderr)
        return 1
    source = found[0]
    spiceinit = ROOT / "build/signoff/wasiq.sim.conv/spice/.spiceinit"
    rows = []
    for step in STEPS:
        folder = ROOT / "build/timestep" / step
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        deck = (source / "run.sp").read_text()
        deck, count = re.subn(r"^\.tran .*$", f".tran 1p 55n 0 {step}", deck, flags=re.M)
        if count != 1:
            print("no single .tran line in the generated deck", file=sys.stderr)
            return 1
        (folder / "run.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        if run.returncode != 0:
            print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
            return 1
        figures = subprocess.run([sys.executable, "-m", "measure.conv", str(folder)], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout
        values = dict(line.split(" = ") for line in figures.strip().splitlines())
        rows.append((step, float(values["gain_i_db"]), float(values["gain_q_db"]),
                     float(values["phase_err_deg"]), cpu))
    reference = rows[0]
    print("| max step | gain_i_db | gain_q_db | phase_err_deg | I change from 1 ps | Q change from 1 ps | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|")
    for step, gain_i, gain_q, phase, cpu in rows:
        print(f"| {step} | {gain_i:.3f} | {gain_q:.3f} | {phase:.3f} | {gain_i - reference[1]:+.3f} | "
              f"{gain_q - reference[2]:+.3f} | {cpu:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

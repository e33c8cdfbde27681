"""Time-step convergence of the conv bench: reruns one generated conv deck at several maximum steps.

Run `signoff sim signoff/wasiq.toml conv --corner tt --samples 0` first; this script copies the
tt runs with lo_skew_db = +3 at each LO level and reruns them with each step.
"""

import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.conv/spec/conv"
STEPS = ["1p", "2p", "3p", "4p", "6p"]
LEVELS = ["-7", "-4", "1"]


def rerun(source, level, step, spiceinit):
    folder = ROOT / "build/timestep" / f"plo_{level}_{step}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck, count = re.subn(r"^\.tran .*$", f".tran 1p 55n 0 {step}", (source / "run.sp").read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError("no single .tran line in the generated deck")
    (folder / "run.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}: {run.stderr[-1000:]}")
    figures = subprocess.run([sys.executable, "-m", "measure.conv", str(folder)], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    values = {name: float(value) for name, value in (line.split(" = ") for line in figures.strip().splitlines())}
    return values, cpu


def main():
    spiceinit = ROOT / "build/signoff/wasiq.sim.conv/spice/.spiceinit"
    print("| LO dBm | max step | gain_i_db | gain_q_db | phase_err_deg | I change | Q change | phase change | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|---|---|")
    for level in LEVELS:
        found = sorted(RUNS.glob(f"tt_lo_skew_db_3*_plo_{level}"))
        found = [folder for folder in found if (folder / "run.sp").is_file()]
        if not found:
            print(f"no tt run at plo = {level}, lo_skew_db = 3 under {RUNS}: run the conv bench at tt first",
                  file=sys.stderr)
            return 1
        reference = None
        for step in STEPS:
            values, cpu = rerun(found[0], level, step, spiceinit)
            reference = reference or values
            print(f"| {level} | {step} | {values['gain_i_db']:.3f} | {values['gain_q_db']:.3f} | "
                  f"{values['phase_err_deg']:.2f} | {values['gain_i_db'] - reference['gain_i_db']:+.3f} | "
                  f"{values['gain_q_db'] - reference['gain_q_db']:+.3f} | "
                  f"{values['phase_err_deg'] - reference['phase_err_deg']:+.2f} | {cpu:.0f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Time-step convergence of the conv bench: reruns generated conv decks at several maximum steps.

Run `signoff sim signoff/wasiq.toml conv --corner tt,ss_hot --samples 0` first; this script copies the
runs with lo_skew_db = +3 at each LO level and corner and reruns them with each step, six at a time.
"""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import conv
from runs import timestep

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.conv/spec/conv"
CORNERS = ["tt", "ss_hot"]
STEPS = ["1p", "2p", "3p", "4p"]
LEVELS = ["-7", "-4", "1"]


def rerun(source, name, step, spiceinit):
    stop = f"{conv.WINDOW[1] * 1e9:g}n"
    return timestep.rerun(source, ROOT / "build/timestep" / f"{name}_{step}", f".tran 1p {stop} 0 {step}", "conv", spiceinit)


def main():
    spiceinit = ROOT / "build/signoff/wasiq.sim.conv/spice/.spiceinit"
    cases = []
    for corner in CORNERS:
        for level in LEVELS:
            found = [folder for folder in sorted(RUNS.glob(f"{corner}_lo_skew_db_3*_plo_{level}*"))
                     if (folder / "run.sp").is_file() and "sample" not in folder.name]
            if not found:
                print(f"no {corner} run at plo = {level}, lo_skew_db = 3 under {RUNS}: run the conv bench first",
                      file=sys.stderr)
                return 1
            cases += [(corner, level, step, found[0]) for step in STEPS]
    with ThreadPoolExecutor(6) as pool:
        results = list(pool.map(lambda case: rerun(case[3], f"{case[0]}_plo_{case[1]}", case[2], spiceinit), cases))

    print("| corner | LO dBm | max step | gain_i_db | gain_q_db | gain_diff_db | phase_err_deg | I change | Q change "
          "| difference change | phase change | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    reference = {}
    for (corner, level, step, _), (values, cpu) in zip(cases, results):
        base = reference.setdefault((corner, level), values)
        print(f"| {corner} | {level} | {step} | {values['gain_i_db']:.3f} | {values['gain_q_db']:.3f} | "
              f"{values['gain_diff_db']:.3f} | {values['phase_err_deg']:.2f} | "
              f"{values['gain_i_db'] - base['gain_i_db']:+.3f} | {values['gain_q_db'] - base['gain_q_db']:+.3f} | "
              f"{values['gain_diff_db'] - base['gain_diff_db']:+.3f} | "
              f"{values['phase_err_deg'] - base['phase_err_deg']:+.2f} | {cpu:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

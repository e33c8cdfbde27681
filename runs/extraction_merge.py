"""Split against merged MOS fingers: each case rerun on Magic's netlist and on the merged one.

The decks come from signoff sim runs; `make extraction-merge` makes them first. Each case is copied
twice, its drawn cells replaced by build/extracted/CELL.spice or CELL.merged.spice (which also holds
the starting guess at each HBT's thermal node), and run by ngspice alone, which reports its own CPU
time.
"""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from runs import timestep
from runs.record import commit

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/extraction_merge"
CELLS = ("iq_core", "bias")
# bench, corner, run folder under its signoff sim output, figures compared, tolerance
CASES = [
    ("conv", "tt", "conv/spec/conv/tt_lo_skew_db_3.0_plo_-4.0", ("gain_i_db", "gain_q_db", "phase_err_deg", "vce_max_v")),
    ("conv", "ss_hot", "conv/spec/conv/ss_hot_lo_skew_db_3.0_plo_-4.0",
     ("gain_i_db", "gain_q_db", "phase_err_deg", "vce_max_v")),
    ("wake", "ss_hot", "wake/spec/wake/ss_hot", ("wake_ns", "wake_i_ns", "wake_q_ns")),
    ("bias_start", "ff_hot", "bias_start/spec/bias_start/ff_hot", ("vce_max_v", "pd_current_ua", "core_start_ns")),
]
TOLERANCE = {"gain_i_db": 0.05, "gain_q_db": 0.05, "phase_err_deg": 0.1, "vce_max_v": 0.005, "wake_ns": 2,
             "wake_i_ns": 2, "wake_q_ns": 2}


def solvers():
    """Which benches of the record run KLU, read from their decks."""
    klu = sorted({bench for bench, _, folder, _ in CASES
                  if re.search(r"(?im)^\s*\.options\b.*\bklu\b", (RUNS / folder / "run.sp").read_text())})
    return f"KLU in {', '.join(klu)}" if klu else "every bench on ngspice's default sparse solver"


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise RuntimeError(f"no subcircuit {name}")
    return match


def with_cells(text, kind):
    for cell in CELLS:
        suffix = ".merged.spice" if kind == "merged" else ".spice"
        view = subcircuit((ROOT / "build/extracted" / f"{cell}{suffix}").read_text(), cell).group(0)
        found = subcircuit(text, cell)
        text = text[:found.start()] + view + text[found.end():]
    return text


def rerun(case, kind):
    bench, corner, relative, _ = case
    source = RUNS / relative
    return timestep.rerun(source, RUNS / "reruns" / f"{bench}_{corner}_{kind}", None, bench,
                          RUNS / bench / "spice/.spiceinit", with_cells((source / "cells.spice").read_text(), kind))


def main():
    for bench, _, relative, _ in CASES:
        if not (RUNS / relative / "run.sp").is_file():
            print(f"no run under {RUNS / relative}: run make extraction-merge", file=sys.stderr)
            return 1
    jobs = [(case, kind) for case in CASES for kind in ("split", "merged")]
    # longest first, one ngspice a core
    jobs.sort(key=lambda job: job[0][0] != "wake")
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: rerun(*job), jobs)))

    print("# Merged MOS fingers against Magic's split fingers\n")
    print(f"Made by `make extraction-merge` (runs/extraction_merge.py) on {commit()}. Each deck was written by "
          "`signoff sim` and run by ngspice twice, once with the drawn cells as Magic extracts them and once with "
          "their parallel MOS fingers merged by layout/merge_fingers.py. Every run of the record ran at the same time, "
          "one ngspice a core on an otherwise idle machine; CPU is ngspice's own user and system time. The merged "
          "netlists also hold the starting guess of zero temperature rise at each HBT's thermal node that "
          "layout/merge_fingers.py writes; Magic's split netlists do not. The benches' own settings apply to both; "
          f"{solvers()}.\n")
    print("| bench | corner | figure | split | merged | change | within |")
    print("|---|---|---|---|---|---|---|")
    failed = []
    for case in CASES:
        bench, corner, _, figures = case
        split, split_cpu = results[(case, "split")]
        merged, merged_cpu = results[(case, "merged")]
        for figure in figures:
            change = merged[figure] - split[figure]
            bound = TOLERANCE.get(figure)
            verdict = "" if bound is None else ("yes" if abs(change) <= bound else "NO")
            if verdict == "NO":
                failed.append(f"{bench} {corner} {figure}")
            print(f"| {bench} | {corner} | {figure} | {split[figure]:.4g} | {merged[figure]:.4g} | {change:+.4g} | "
                  f"{verdict}{'' if bound is None else f' ({bound:g})'} |")
        print(f"| {bench} | {corner} | CPU s | {split_cpu:.0f} | {merged_cpu:.0f} | {merged_cpu / split_cpu:.2f} times | |")
    print()
    print("Every compared figure is within its tolerance." if not failed
          else "Outside tolerance: " + ", ".join(failed) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Time-step convergence of the wake bench: reruns generated wake decks with other step settings.

Run `signoff sim signoff/wasiq.toml wake --corner tt,ss_hot,ff_cold --samples 0` first (or give the
folder of another run of the bench, such as make check's, as the first argument); this script copies
each corner's run and reruns it with each setting, six at a time.

The wake bench's step is set by the solver's truncation-error control at reltol 1e-4 well below
its largest step, so a larger step alone changes nothing: each setting gives the largest step,
reltol and the linear solver (ngspice's default sparse solver, or KLU) together. The first setting
is the reference.
"""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from runs import timestep
from runs.record import commit

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.wake/spec/wake"
CORNERS = ["tt", "ss_hot", "ff_cold"]
# (largest step, reltol, solver option); the bench's options line otherwise as committed
SETTINGS = [("3p", "1e-4", ""), ("10p", "1e-3", ""), ("6p", "1e-4", "klu"), ("10p", "1e-3", "klu")]
STOP = "240n"


def rerun(source, corner, step, reltol, solver, spiceinit):
    return timestep.rerun(source, ROOT / "build/timestep" / f"wake_{corner}_{step}_{reltol}{solver and '_' + solver}",
                          f".tran {step} {STOP} 0 {step}", "wake", spiceinit,
                          options=f".options method=gear reltol={reltol} gmin=1e-10 {solver}".rstrip())


def main(argv):
    runs = pathlib.Path(argv[0]) if argv else RUNS
    spiceinit = runs.parent.parent / "spice/.spiceinit"
    if not spiceinit.is_file():
        print(f"no {spiceinit}: run the wake bench first", file=sys.stderr)
        return 1
    cases = []
    for corner in CORNERS:
        source = runs / corner
        if not (source / "run.sp").is_file():
            print(f"no {corner} run under {runs}: run the wake bench first", file=sys.stderr)
            return 1
        cases += [(corner, step, reltol, solver, source) for step, reltol, solver in SETTINGS]
    with ThreadPoolExecutor(6) as pool:
        results = list(pool.map(lambda case: rerun(case[4], *case[:4], spiceinit), cases))

    print("# Time step of the wake bench\n")
    print(f"Made by `make wake-timestep` (python3 -m runs.wake_timestep) on {commit()}, from the wake runs in "
          f"{runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs}. Each setting reran the generated deck with "
          "its largest step, reltol and linear solver changed together, six runs at a time. Changes are against the "
          "first setting. CPU is ngspice's own user and system time. The bench is chosen to keep its wake-up time "
          "within 2 ns of the first setting; the final gains are not judged by this bench.\n")
    print("| corner | max step | reltol | solver | wake_ns | wake_i_ns | wake_q_ns | gain_i_db | gain_q_db | wake change ns "
          "| I gain change | Q gain change | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    reference = {}
    for (corner, step, reltol, solver, _), (values, cpu) in zip(cases, results):
        base = reference.setdefault(corner, values)
        print(f"| {corner} | {step} | {reltol} | {solver or 'default'} | {values['wake_ns']:.0f} | {values['wake_i_ns']:.0f} | "
              f"{values['wake_q_ns']:.0f} | {values['gain_i_db']:.3f} | {values['gain_q_db']:.3f} | "
              f"{values['wake_ns'] - base['wake_ns']:+.0f} | {values['gain_i_db'] - base['gain_i_db']:+.3f} | "
              f"{values['gain_q_db'] - base['gain_q_db']:+.3f} | {cpu:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

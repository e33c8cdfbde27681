"""Time-step convergence of the model bench: the whole bench again with other steps for its long runs.

Run `signoff sim signoff/wasiq.toml model --corner tt,ss_hot --samples 0` first (or give the folder of
another run of the bench, such as make check's, as the first argument). Each setting reruns the model
bench of each corner in its own folder under build/timestep, with the corner header and the cell
netlist of that run, changing only the largest step of the five switching runs of the
characterisation and of the two two-tone runs. The first setting is the reference. Four settings run
at a time, each with the bench's own threads.
"""

import concurrent.futures
import functools
import os
import pathlib
import shutil
import sys

from runs.record import commit

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.model/spec/model"
CORNERS = ["tt", "ss_hot"]
# (switching step, two-tone step)
SETTINGS = [("2p", "2p"), ("3p", "3p"), ("4p", "4p"), ("6p", "6p")]
FIGURES = ("gain_error_db", "model_gain_i_db", "transistor_gain_i_db", "iip3_dbm")


def run_one(corner, switching_step, two_tone_step, header, netlist, temperature, spice_home):
    # ngspice reads the kit's OSDI models from the .spiceinit that signoff wrote for the run
    os.environ["HOME"] = spice_home
    sys.path.insert(0, str(ROOT))
    from model import bench, characterise

    characterise.SWITCHING_STEP = switching_step
    bench.TWO_TONE_STEP = two_tone_step
    folder = ROOT / "build/timestep" / f"model_{corner}_{switching_step}_{two_tone_step}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # the characterisation's report goes to the run's folder, not into the record
    with open(folder / "characterise.log", "w") as log:
        characterise.characterise = functools.partial(characterise.characterise, log=log)
        figures = bench.run({"folder": str(folder), "header": header, "netlist": netlist, "temp": temperature})
    cpu = {}
    # each ngspice run logs its CPU seconds in the folder it ran in
    lines = [line for log in sorted(folder.glob("**/cpu.log")) for line in log.read_text().splitlines()]
    for line in lines:
        name, seconds = line.split()
        kind = "switching" if name.startswith("switching") else "two_tone" if name.startswith("two_tone") else "other"
        cpu[kind] = cpu.get(kind, 0.0) + float(seconds)
    return figures, cpu


def main(argv):
    runs = pathlib.Path(argv[0]) if argv else RUNS
    cases = []
    for corner in CORNERS:
        folder = runs / corner
        header, netlist = folder / "header.spice", folder / "cells.spice"
        missing = [path for path in (header, netlist) if not path.is_file()]
        if missing:
            print(f"no {', '.join(map(str, missing))}: run the model bench first", file=sys.stderr)
            return 1
        # the corner's temperature, from the header's .temp line
        temperatures = [line.split()[1] for line in header.read_text().splitlines() if line.startswith(".temp ")]
        if len(temperatures) != 1:
            print(f"{header} has {len(temperatures)} .temp lines, not one", file=sys.stderr)
            return 1
        temperature = float(temperatures[0])
        spice_home = runs.parent.parent / "spice"
        if not (spice_home / ".spiceinit").is_file():
            print(f"no {spice_home / '.spiceinit'}: run the model bench first", file=sys.stderr)
            return 1
        cases += [(corner, switching, two_tone, str(header), str(netlist), temperature, str(spice_home))
                  for switching, two_tone in SETTINGS]
    with concurrent.futures.ProcessPoolExecutor(4) as pool:
        results = list(pool.map(run_one, *zip(*cases)))

    print("# Time step of the model bench\n")
    print(f"Made by `make model-timestep` (python3 -m runs.model_timestep) on {commit()}, from the model bench's runs in "
          f"{runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs}. Each setting reran the whole bench at the "
          "corner, changing only the largest step of the five switching runs of the characterisation and of the two "
          "two-tone runs; the transistor conv run keeps the conv bench's 4 ps. Changes are against the first setting. "
          "CPU is each ngspice run's own user and system time, summed by kind, with four settings running at a time.\n")
    print("| corner | switching step | two-tone step | gain_error_db | model gain I dB | transistor gain I dB "
          "| iip3_dbm | gain error change | IIP3 change | switching CPU s | two-tone CPU s | other CPU s |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    reference = {}
    for case, (figures, cpu) in zip(cases, results):
        corner, switching, two_tone = case[:3]
        base = reference.setdefault(corner, figures)
        print(f"| {corner} | {switching} | {two_tone} | {figures['gain_error_db']:.3f} | {figures['model_gain_i_db']:.3f} | "
              f"{figures['transistor_gain_i_db']:.3f} | {figures['iip3_dbm']:.2f} | "
              f"{figures['gain_error_db'] - base['gain_error_db']:+.3f} | {figures['iip3_dbm'] - base['iip3_dbm']:+.2f} | "
              f"{cpu.get('switching', 0):.0f} | {cpu.get('two_tone', 0):.0f} | {cpu.get('other', 0):.0f} |")
    print("\nThe bench is chosen to keep its gain error within 0.05 dB of the first setting at both corners.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

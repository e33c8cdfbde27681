"""What a planted fault does to the model bench's figures, against the circuit as it is.

Usage: python3 runs/fault_model.py FAULT CORNER... > runs/FAULT_model.md

FAULT names a [[fault]] of signoff/wasiq.toml. Its patch is applied to a copy of the project
under build/fault_model/, the copy is built, and `signoff sim signoff/wasiq.toml model` runs
in the copy and in the project at each corner.
"""

import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ["model_gain_i_db", "transistor_gain_i_db", "model_gain_q_db", "transistor_gain_q_db", "gain_error_db",
           "iip3_dbm", "iip3_estimate_dbm", "n_i", "n_q"]


def fault(name):
    config = tomllib.loads((ROOT / "signoff/wasiq.toml").read_text())
    for entry in config.get("fault", []):
        if entry["name"] == name:
            return entry
    raise SystemExit(f"signoff/wasiq.toml has no fault {name}")


def copy_with_patch(entry):
    target = ROOT / "build/fault_model" / entry["name"]
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / entry["patch"])], cwd=target, check=True, capture_output=True)
    for command in (entry.get("build", "make build"), "make build"):
        subprocess.run(command, shell=True, cwd=target, check=True, capture_output=True)
    return target


def model_figures(project, corner):
    done = subprocess.run(["signoff", "sim", "signoff/wasiq.toml", "model", "--corner", corner, "--samples", "0"],
                          cwd=project, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"model {corner}:")), None)
    if line is None:
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise SystemExit(f"the model bench printed nothing in {project} at {corner}")
    values = dict(re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", line.split(":", 1)[1]))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        # a bench that stops is a result too, and its reason goes into the record
        reason = re.search(r"model bench: error: ([^;]*)", line)
        if reason is None:
            raise SystemExit(f"the model bench in {project} at {corner} did not print {', '.join(missing)}")
        return reason.group(1).strip()
    return {name: float(values[name]) for name in FIGURES}


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    name, corners = sys.argv[1], sys.argv[2:]
    entry = fault(name)
    copy = copy_with_patch(entry)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()

    # the copy and the project run side by side, one corner each at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = {}
        for corner in corners:
            nominal = pool.submit(model_figures, ROOT, corner)
            faulted = pool.submit(model_figures, copy, corner)
            results[corner] = (nominal.result(), faulted.result())

    print(f"# Model bench under the {name} fault\n")
    print(f"Made by `python3 runs/fault_model.py {' '.join(sys.argv[1:])}` on commit {commit}"
          f"{' with uncommitted changes' if dirty else ''}. The fault's patch ({entry['patch']}) was applied to a copy of "
          f"the project, which was built and run through `signoff sim signoff/wasiq.toml model`, beside the same bench on "
          f"the project itself. Gains are at -4 dBm LO with 3 dB of loss on the I port. The model's figures come from the "
          f"model characterised on each circuit's own extracted core, and the transistor gains from the extracted core.\n")
    print("| Corner | Figure | Circuit as it is | With the fault | Change |")
    print("|---|---|---|---|---|")
    stopped = []
    for corner, (nominal, faulted) in results.items():
        if isinstance(nominal, str):
            raise SystemExit(f"the model bench stopped on the project itself at {corner}: {nominal}")
        if isinstance(faulted, str):
            stopped.append((corner, faulted))
            continue
        for figure in FIGURES:
            print(f"| {corner} | {figure} | {nominal[figure]:.3f} | {faulted[figure]:.3f} | "
                  f"{faulted[figure] - nominal[figure]:+.3f} |")
    for corner, reason in stopped:
        print(f"\nAt {corner} the model bench stopped on the faulted circuit, so its rows there fail for want of a "
              f"model: {reason}.")


if __name__ == "__main__":
    main()

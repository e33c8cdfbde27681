"""Every row of the converter with the reference at 90 and 110 uA, judged by signoff at the sign-off corners.

Usage: python3 runs/reference_range.py > runs/reference_range.md

Each level runs in a copy of the project under build/records/reference_LEVEL/, in which the benches
and the model's characterisation set the source for LEVEL uA at the pin instead of 100 uA. The copy's
configuration drops the row on the trim itself and its faults, and `signoff sim` runs every bench that a
row uses at the five corners, the model bench included, without mismatch samples.
"""

import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = (90, 110)
# the start-up bench trims its source by repeated operating points; the others set it at one
TRIMS = ("+ 100u - i(vref_pin)", "i = 100u + v(iref_hold)/200k")
TRIMMED = sorted(ROOT.glob("benches/*.sp")) + [ROOT / "model/characterise.py"]
BUILT = ("build/gds", "build/extracted", "build/model")
BENCHES = ("conv", "s11", "ifbw", "ifloop", "noise", "model", "bias_start", "wake", "lo_match")


def project_copy(level):
    """A copy of the committed tree and the built views, with the reference trimmed to level uA."""
    copy = ROOT / "build/records" / f"reference_{level}"
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for name in BUILT:
        shutil.copytree(ROOT / name, copy / name)
    for path in TRIMMED:
        target = copy / path.relative_to(ROOT)
        text = target.read_text()
        for trim in TRIMS:
            text = text.replace(trim, trim.replace("100u", f"{level}u"))
        target.write_text(text)
    config = copy / "signoff/wasiq.toml"
    parts = re.split(r"(?m)^(?=\[)", config.read_text())
    kept = [part for part in parts
            if not part.startswith("[[fault]]") and not re.search(r'(?m)^name = "reference_current"$', part)]
    config.write_text("".join(kept))
    return copy


def run(level):
    copy = project_copy(level)
    done = subprocess.run(["signoff", "sim", "signoff/wasiq.toml", *BENCHES, "--samples", "0",
                           "--out", "build/signoff/reference"], cwd=copy, capture_output=True, text=True)
    table = copy / "build/signoff/reference/spec/table.md"
    if not table.is_file():
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        raise SystemExit(f"signoff left no spec table at {level} uA")
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    return rows, table.read_text().strip()


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
        results = dict(zip(LEVELS, pool.map(run, LEVELS)))

    print("# Rows against the reference current\n")
    print(f"Made by `make reference-range` (python3 runs/reference_range.py) on commit {commit}. Every bench "
          "and the model's characterisation trim the reference source for exactly 90 or 110 uA at the "
          "iref pin, with its 200 kohm kept, and `signoff sim` runs every bench that a row of "
          "signoff/wasiq.toml uses at the five sign-off corners on the drawn and extracted cells, the model "
          "bench included. Mismatch samples were not run, so the mismatch rows hold their nominal runs "
          "only. The row on the trim itself and the planted faults are left out. Both levels ran side by "
          "side.\n")
    for level, (rows, table) in results.items():
        print(f"## {level} uA\n")
        print(table + "\n")
        print("As signoff printed each row:\n")
        for line in rows:
            print(f"- {line}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())

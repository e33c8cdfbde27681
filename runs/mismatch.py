"""Mismatch record of the conv bench: 30 fixed-seed samples at one corner, LO level and skew.

Usage: python3 runs/mismatch.py CORNER PLO SKEW

Runs `signoff sim signoff/wasiq.toml conv` with 30 samples and prints a markdown table of
the nominal run and the samples, read from each run folder's post.log.
"""

import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/wasiq.sim.conv/spec/conv"
SAMPLES = 30
FIGURES = ["gain_diff_db", "gain_i_db", "gain_q_db", "phase_err_deg", "cb_current_ua"]


def figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"no post.log in {folder}")
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    return values


def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    corner, level, skew = sys.argv[1:]
    command = ["signoff", "sim", "signoff/wasiq.toml", "conv", "--corner", corner, "--samples", str(SAMPLES),
               "--at", f"plo={level}", "--at", f"lo_skew_db={skew}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted(RUNS.glob(f"{corner}_*"))
    nominal = [folder for folder in folders if "_sample_" not in folder.name]
    samples = [folder for folder in folders if "_sample_" in folder.name]
    if run.returncode != 0 or len(nominal) != 1 or len(samples) != SAMPLES:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise SystemExit(f"expected one nominal run and {SAMPLES} samples, found {len(nominal)} and {len(samples)}")
    base = figures(nominal[0])
    drawn = [figures(folder) for folder in samples]

    print(f"# Mismatch, {SAMPLES} samples at {corner}\n")
    print(f"The converter with iq_core drawn and extracted, at {level} dBm LO with lo_skew_db = {skew}. The kit's "
          "mismatch libraries draw every npn13G2, rppd, cap_cmim and MOS instance with the tool's fixed seeds.\n")
    print(f"Made by `python3 runs/mismatch.py {corner} {level} {skew}`, which runs\n")
    print(f"    {' '.join(command)}\n")
    print("| Figure | Nominal | Mean | Sigma | Least | Greatest |")
    print("|---|---|---|---|---|---|")
    for name in FIGURES:
        values = [sample[name] for sample in drawn]
        mean, sigma = spread(values)
        print(f"| {name} | {base[name]:.3f} | {mean:.3f} | {sigma:.3f} | {min(values):.3f} | {max(values):.3f} |")
    signed = [sample["gain_i_db"] - sample["gain_q_db"] for sample in drawn]
    mean, sigma = spread(signed)
    print(f"\nThe signed I/Q gain difference (I less Q) has a mean of {mean:+.3f} dB and a sigma of {sigma:.3f} dB; "
          f"{sum(1 for value in signed if value * mean < 0)} of {SAMPLES} samples lie on the other side of zero.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

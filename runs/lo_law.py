"""Each channel's gain and IF phase against its own LO amplitude, from the lo_law bench.

Usage: python3 runs/lo_law.py [--before COMMIT]

With --before, the bench runs on the circuit of an earlier commit, checked out under
build/lo_law_before with this bench and its measurement copied in, at the time step of
that commit's conv bench.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = "ss_hot,ss_cold"
# available LO power at each primary, about 180 to 670 mV at the quad
LEVELS = "-14.4,-11.2,-7.9,-6,-3"
BENCH_ENTRY = '''
[[bench]]
name = "lo_law"
deck = "benches/lo_law.sp"
post = "python3 -m measure.lo_law"
'''


def checkout(commit):
    tree = ROOT / "build/lo_law_before"
    if tree.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, check=False)
        shutil.rmtree(tree, ignore_errors=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(tree), commit], cwd=ROOT, check=True,
                   capture_output=True)
    for path in ("benches/lo_law.sp", "measure/lo_law.py"):
        shutil.copy(ROOT / path, tree / path)

    # the bench takes the time step that the commit's own conv bench used
    step = re.search(r"(?m)^\.tran .*$", (tree / "benches/conv.sp").read_text())
    bench = tree / "benches/lo_law.sp"
    bench.write_text(re.sub(r"(?m)^\.tran .*$", step.group(0), bench.read_text()))
    config = tree / "signoff/wasiq.toml"
    if 'name = "lo_law"' not in config.read_text():
        config.write_text(config.read_text() + BENCH_ENTRY)
    return tree


def sweep(tree, corners=CORNERS, at=()):
    command = ["signoff", "sim", "signoff/wasiq.toml", "lo_law", "--corner", corners, "--samples", "0",
               "--at", f"plo={LEVELS}"]
    for extra in at:
        command += ["--at", extra]
    run = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    rows = []
    for line in run.stdout.splitlines():
        match = re.match(r"lo_law (\S+) plo=(\S+)[^:]*: (.*)", line)
        if match:
            figures = dict(item.split("=") for item in match.group(3).split(", "))
            rows.append((match.group(1), float(match.group(2)), {k: float(v) for k, v in figures.items()}))
    expected = len(corners.split(",")) * len(LEVELS.split(","))
    if run.returncode != 0 or len(rows) != expected:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise SystemExit(f"lo_law sweep gave {len(rows)} of {expected} runs")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", help="commit whose circuit is swept")
    args = parser.parse_args()
    tree = checkout(args.before) if args.before else ROOT
    print("| corner | LO dBm | LO at I quad, mV | gain_i_db | phase_i_deg | LO at Q quad, mV | gain_q_db | phase_q_deg |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, level, f in sorted(sweep(tree), key=lambda row: (row[0], row[1])):
        print(f"| {corner} | {level:g} | {f['lo_amp_i_mv']:.0f} | {f['gain_i_db']:.2f} | {f['phase_i_deg']:.2f} | "
              f"{f['lo_amp_q_mv']:.0f} | {f['gain_q_db']:.2f} | {f['phase_q_deg']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

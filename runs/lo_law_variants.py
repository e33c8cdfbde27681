"""One-variable runs behind the repair of the LO amplitude law, on the circuit before the repair.

Usage: python3 runs/lo_law_variants.py COMMIT

Each variant is a copy of COMMIT's circuit with the lo_law bench and one edit (or one supply),
swept at one to three corners. Prints a markdown table of the I channel.
"""

import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lo_law  # noqa: E402

CORE = "ip/mixer_core.sp"
BENCH = "benches/lo_law.sp"
STOPPERS = [("xrb1 lop bp1 gnd rppd w=1u l=1.3u b=0 $ 400 ohm", "rb1 lop bp1 0.01"),
            ("xrb2 lon bn2 gnd rppd w=1u l=1.3u b=0", "rb2 lon bn2 0.01"),
            ("xrb3 lop bp3 gnd rppd w=1u l=1.3u b=0", "rb3 lop bp3 0.01"),
            ("xrb4 lon bn4 gnd rppd w=1u l=1.3u b=0", "rb4 lon bn4 0.01")]


def center_tap(resistance):
    return [(BENCH, "xtri loi lo_ip lo_in vlo_i 0 lo_transformer",
             f"xtri loi lo_ip lo_in cti 0 lo_transformer\nrcti cti vlo_i {resistance}"),
            (BENCH, "xtrq loq lo_qp lo_qn vlo_q 0 lo_transformer",
             f"xtrq loq lo_qp lo_qn ctq 0 lo_transformer\nrctq ctq vlo_q {resistance}")]


CENTER_TAP = center_tap(100)
NO_STOPPER = [(CORE, old, new) for old, new in STOPPERS] + CENTER_TAP


def wire(capacitance):
    return [(CORE, f"xwire_{node} {node} gnd cparasitic c=15f", f"xwire_{node} {node} gnd cparasitic c={capacitance}")
            for node in ("ep", "en")]


QUAD_NX2 = [(CORE, f"xsw{k} {c} {b} {e} gnd npn13G2 Nx=1", f"xsw{k} {c} {b} {e} gnd npn13G2 Nx=2")
            for k, c, b, e in ((1, "o", "bp1", "ep"), (2, "d", "bn2", "ep"), (3, "d", "bp3", "en"), (4, "o", "bn4", "en"))]

# name, edits, extra --at, corners
VARIANTS = [
    ("as built", [], [], "ss_hot,ss_cold"),
    ("center tap 150 mV lower", [(path, old, new.replace("rcti cti vlo_i 100", "vshifti cti vlo_i dc -0.15")
                                  .replace("rctq ctq vlo_q 100", "vshiftq ctq vlo_q dc -0.15"))
                                 for path, old, new in CENTER_TAP], [], "ss_hot,ss_cold"),
    ("supply 2.7 V", [], ["vdd=2.7"], "ss_hot,ss_cold"),
    ("no stoppers, 100 ohm in the tap feed", NO_STOPPER, [], "ss_hot,ss_cold"),
    ("no stoppers, ep and en wiring 0 fF", NO_STOPPER + wire("0.1f"), [], "ss_hot"),
    ("no stoppers, ep and en wiring 45 fF", NO_STOPPER + wire("45f"), [], "ss_hot"),
    ("no stoppers, quad Nx=2", NO_STOPPER + QUAD_NX2, [], "ss_hot"),
    ("no stoppers, tap decoupled straight to gnd", [(CORE, old, new) for old, new in STOPPERS] + center_tap(0.01), [],
     "ff_cold,tt,ss_cold"),
    ("no stoppers, 25 ohm in the tap feed", [(CORE, old, new) for old, new in STOPPERS] + center_tap(25), [],
     "ff_cold,tt,ss_cold"),
]


def variant(base, index, edits):
    tree = lo_law.ROOT / f"build/lo_law_variant_{index}"
    shutil.rmtree(tree, ignore_errors=True)
    shutil.copytree(base, tree, ignore=shutil.ignore_patterns("build", ".git"))
    for path, old, new in edits:
        text = (tree / path).read_text()
        if old not in text:
            raise SystemExit(f"variant {index}: '{old}' not found in {path}")
        (tree / path).write_text(text.replace(old, new))
    return tree


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    base = lo_law.checkout(sys.argv[1])
    print("| variant | corner | LO dBm | LO at quad, mV | gain_i_db | phase_i_deg | lo_cm_mv |")
    print("|---|---|---|---|---|---|---|")
    for index, (name, edits, at, corners) in enumerate(VARIANTS):
        tree = variant(base, index, edits)
        rows = lo_law.sweep(tree, corners, at)
        for corner, level, f in sorted(rows, key=lambda row: (row[0], row[1])):
            print(f"| {name} | {corner} | {level:g} | {f['lo_amp_i_mv']:.0f} | {f['gain_i_db']:.2f} | "
                  f"{f['phase_i_deg']:.2f} | {f['lo_cm_mv']:.2f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

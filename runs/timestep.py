"""Reruns of a generated deck with another .tran line, timed by ngspice's own CPU use."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def rerun(source, folder, tran, bench, spiceinit, cells=None, options=None):
    """Copy the run in source to folder and run it again; (figures, CPU seconds).

    tran replaces the deck's .tran line unless it is None, options its own .options line (not the
    corner header's .option line) unless it is None, and cells replaces its cell netlist.
    """
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text() if cells is None else cells)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck, count = (source / "run.sp").read_text(), 1
    if tran is not None:
        deck, count = re.subn(r"^\.tran .*$", tran, deck, flags=re.M)
    if count != 1:
        raise RuntimeError("no single .tran line in the generated deck")
    if options is not None:
        deck, count = re.subn(r"^\.options .*$", options, deck, flags=re.M)
        if count != 1:
            raise RuntimeError("no single .options line in the generated deck")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if status != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log there")
    printed = subprocess.run([sys.executable, "-m", f"measure.{bench}", str(folder)], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    values = {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().splitlines())}
    return values, usage.ru_utime + usage.ru_stime

"""Writers for synthetic ngspice run folders."""

import functools
import os
import shutil
import subprocess
import tempfile

import numpy as np

RAW_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "raw", "rc.sp")


def write_raw(path, plots, ascii=False):
    """Write plots, each (plotname, [(name, kind, values)]), as an ngspice raw file."""
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            values = [np.asarray(vector[2]) for vector in vectors]
            is_complex = any(np.iscomplexobj(value) for value in values)
            lines = [
                "Title: synthetic",
                "Date: none",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(vectors)}",
                f"No. Points: {len(values[0])}",
                "Variables:",
            ]
            lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
            table = np.column_stack(values).astype(complex if is_complex else float)
            if ascii:
                lines.append("Values:")
                for point, row in enumerate(table):
                    cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in row]
                    lines.append(f" {point}\t" + "\n\t".join(cells))
                handle.write(("\n".join(lines) + "\n").encode())
            else:
                lines.append("Binary:")
                handle.write(("\n".join(lines) + "\n").encode())
                if is_complex:
                    handle.write(np.column_stack((table.real.ravel(), table.imag.ravel())).astype("<f8").tobytes())
                else:
                    handle.write(table.astype("<f8").tobytes())


def write_text(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


@functools.lru_cache(maxsize=None)
def raw_cases():
    """Folder with the raw files that ngspice writes for tests/cases/raw/rc.sp, made once per session."""
    folder = tempfile.mkdtemp(prefix="wasiq_raw_cases_")
    shutil.copy(RAW_DECK, folder)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {RAW_DECK}: {run.stderr[-500:]}")
    return folder

"""ngspice runs of the model bench, in its run folder."""

import os
import re
import subprocess

from measure import rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(Exception):
    pass


def environment():
    """Corner header, cell netlist, run folder and temperature that signoff hands to a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR", "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set (run through signoff)")
    found = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not os.path.isfile(found[key]):
            raise SimulationError(f"{names[key]} names {found[key]}, which does not exist")
    if not os.path.isdir(found["folder"]):
        raise SimulationError(f"SIGNOFF_DIR names {found['folder']}, which does not exist")
    found["temp"] = float(found["temp"])
    return found


def run(folder, name, body, header, netlist):
    """Write NAME.sp with the corner header and the cells in front of body, run it and check its log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n.include {header}\n.include {netlist}\n{body.strip()}\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    # each run's CPU seconds, for the bench's cost
    with open(os.path.join(folder, "cpu.log"), "a") as handle:
        handle.write(f"{name} {usage.ru_utime + usage.ru_stime:.1f}\n")
    with open(log) as handle:
        text = handle.read()
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason} (see {log})")
    return text


def plot(folder, raw, kind):
    path = os.path.join(folder, raw)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise SimulationError(f"{path} is missing or empty")
    return rawfile.read_plot(path, kind)


def ip_path(name):
    return os.path.join(ROOT, "ip", name)

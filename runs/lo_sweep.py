"""LO power sweep of the model converter at the five corners, with one extracted-core conv run per curve.

Usage: python3 runs/lo_sweep.py > runs/lo_sweep.md

signoff runs `python3 runs/lo_sweep.py corner` once per corner, which characterises the core there
and leaves its figures in result.json.
"""

import math
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import analysis, conv  # noqa: E402
from measure.common import MeasureError, vector  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402
from model import bench, characterise, spice  # noqa: E402
from runs import record  # noqa: E402

NAME = "lo_sweep"
COMMAND = "python3 runs/lo_sweep.py corner"
LEVELS = list(range(-10, 5))
SPECIFIED = (-7, 1)
NOMINAL = -4
SKEWS = (3, -3)
TRANSISTOR_LEVEL = -10
GAIN_DIFF_MAX = 1.0
PHASE_MAX = 3.0
FIGURES = ("gain_i_db", "gain_q_db", "gain_diff_db", "phase_err_deg")
# Extracted-core conv runs with the loss on the I port at the 3 ps step, from the record Time step
# of the conv bench (commit e0427db): corner, LO dBm, I/Q gain difference dB, phase error deg.
TIMESTEP_COMMIT = "e0427db"
TIMESTEP_RUNS = [("tt", -7, 0.344, 0.13), ("tt", -4, 0.146, 0.16), ("tt", 1, 0.007, 1.54),
                 ("ss_hot", -7, 0.563, 0.58), ("ss_hot", -4, 0.221, 0.25), ("ss_hot", 1, 0.066, 4.57)]
# a conv run whose LO source reads further than this from its setting did not take the setting
PLO_TOLERANCE_DB = 0.05


# corner side

def cell_views(netlist):
    """The netlist's comment line above each subcircuit, such as 'iq_core, extracted by Magic'."""
    views, previous = {}, ""
    with open(netlist) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                views[line.split()[1]] = previous.lstrip("* ").strip()
            if line.strip():
                previous = line.strip() if line.startswith("*") else ""
    if "extracted" not in views.get("iq_core", ""):
        raise MeasureError(f"iq_core in {netlist} is not the extracted core ({views.get('iq_core', 'not found')})")
    return views


def prepare():
    """The corner's setting and the model characterised there, its library written into the run folder."""
    setting = spice.environment()
    views = cell_views(setting["netlist"])
    folder = setting["folder"]
    with open(os.path.join(folder, "characterise.log"), "w") as log:
        parameters, _, _ = characterise.characterise(folder, setting["header"], setting["netlist"], setting["temp"],
                                                     log=log)
    with open(os.path.join(folder, "wasiq_core_model.lib"), "w") as handle:
        handle.write(characterise.model_library(parameters))
    with open(setting["header"]) as handle:
        corner = handle.readline().lstrip("* ").strip()
    return setting, {"corner": corner, "views": views, "parameters": parameters}


def run_name(model, skew, plo, lo_frequency=None):
    name = f"{'model' if model else 'transistor'}_skew{skew:+d}_lo{plo:+d}dbm"
    return name + (f"_{lo_frequency / 1e6:.0f}mhz" if lo_frequency else "")


def conv_point(setting, model, skew, plo, lo_frequency=None, rf_frequency=None):
    """Gains and phase error of one conv run, after checking that its LO level and skew took effect."""
    name = run_name(model, skew, plo, lo_frequency)
    body = bench.conv_body(model, plo=plo, lo_skew_db=skew, lo_frequency=lo_frequency, rf_frequency=rf_frequency)
    plot = bench.run_conv(setting["folder"], name, body, setting["header"], setting["netlist"])
    lo_frequency = lo_frequency or conv.LO_FREQUENCY
    rf_frequency = rf_frequency or conv.RF_FREQUENCY
    figures = conv.gains(plot.scale, vector(plot, "v(if_i)"), vector(plot, "v(if_q)"), vector(plot, "v(rf_open)"),
                         rf_frequency, lo_frequency)

    start, stop = conv.WINDOW
    lo_open, _ = analysis.fit_tone(plot.scale, vector(plot, "v(lo_open)"), lo_frequency, start, stop)
    if lo_open <= 0:
        raise MeasureError(f"{name}: no LO at the source")
    plo_dbm = 10 * math.log10(lo_open ** 2 / (8 * 50) * 1e3)
    if abs(plo_dbm - plo) > PLO_TOLERANCE_DB:
        raise MeasureError(f"{name}: the LO source gives {plo_dbm:.2f} dBm, not {plo} dBm")
    swing = {}
    for channel, (positive, negative) in conv.LO_PAIRS.items():
        drive = vector(plot, f"v({positive})") - vector(plot, f"v({negative})")
        swing[channel] = analysis.fit_tone(plot.scale, drive, lo_frequency, start, stop)[0]
    weak = "i" if skew > 0 else "q"
    if swing[weak] >= swing["q" if weak == "i" else "i"]:
        raise MeasureError(f"{name}: the {weak.upper()} quad is not the weaker one with lo_skew_db = {skew}")

    figures = {key: figures[key] for key in FIGURES}
    figures.update(lo_i_mv=swing["i"] * 1e3, lo_q_mv=swing["q"] * 1e3, run=name)
    for key in FIGURES:
        if not math.isfinite(figures[key]):
            raise MeasureError(f"{name}: {key} is not a finite number")
    return {"model": model, "skew": skew, "plo": plo, "lo_frequency": lo_frequency, **figures}


def run_in_corner(points):
    """Characterise, run every (model, skew, plo, lo_frequency, rf_frequency) point and save the result."""
    try:
        setting, result = prepare()
        result["points"] = [conv_point(setting, *point) for point in points]
        record.write_result(setting["folder"], result)
    except (MeasureError, RawFileError, spice.SimulationError) as error:
        print(f"{os.path.basename(sys.argv[0])}: error: {error}", file=sys.stderr)
        return 1
    return 0


def corner():
    points = [(True, skew, plo) for skew in SKEWS for plo in LEVELS]
    points += [(False, skew, TRANSISTOR_LEVEL) for skew in SKEWS]
    return run_in_corner(points)


# report side

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def tree_state():
    """Short commit and the paths that differ from it, leaving out the records being written."""
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if line[3:] not in ("runs/lo_sweep.md", "runs/ism_band.md")]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "changed": changed}


def provenance(start, end):
    text = f"It started on commit {start['commit']}"
    if start["changed"]:
        text += (" with uncommitted changes in the tree, so the commit alone does not reproduce it. "
                 f"Modified or untracked then: {', '.join(start['changed'])}.")
    else:
        text += " with a clean tree."
    if end["commit"] != start["commit"]:
        moved = git("diff", "--name-only", start["commit"], end["commit"]).split()
        text += (f" HEAD had moved to {end['commit']} when it ended, and the commits between changed "
                 f"{', '.join(moved)}, which the corners that started later may have read.")
    return text


def code_only_in_comments(commit, paths):
    """Whether the circuit files differ from commit in comments only."""
    removed, added = [], []
    for line in git("diff", "-U0", commit, "HEAD", "--", *paths).splitlines():
        if line.startswith(("---", "+++")) or not line.startswith(("-", "+")):
            continue
        code = line[1:].split("$")[0].split(" #")[0].strip()
        if code and not code.startswith(("*", "#")):
            (removed if line.startswith("-") else added).append(code)
    return removed == added


def run_corners_timed(name, command):
    started = time.monotonic()
    results = record.run_corners(name, command, jobs=3, minutes=60)
    return results, (time.monotonic() - started) / 60


def folder_of(name, corner):
    bench_name = f"{name}_{corner}"
    return f"build/signoff/{bench_name}.sim.{bench_name}/spec/{bench_name}/{corner}"


def views_text(results):
    views = [result["views"] for result in results.values()]
    core = "; ".join(sorted({view["iq_core"] for view in views}))
    bias = sorted({view.get("bias", "absent") for view in views})
    text = f"The netlist that signoff handed to each corner labels iq_core \"{core}\". "
    if bias == ["bias"]:
        text += "bias carries no such label, since it has no layout and stays its schematic. "
    else:
        text += f"bias is labelled \"{'; '.join(bias)}\". "
    return text + "The passives (balun, coupler, transformers) are the SPICE models in ip/ in every run."


def parameter_table(results):
    lines = ["| corner | channel | n | rf_gain | phase term at 250 mV, deg | slope, deg/V | curvature, deg/V^2 |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for channel, values in result["parameters"].items():
            lines.append(f"| {corner} | {channel.upper()} | {values['n']:.3f} | {values['rf_gain']:.4f} | "
                         f"{values['phase']:+.2f} | {values['phase_slope']:+.2f} | {values['phase_curve']:+.2f} |")
    return "\n".join(lines)


def level_text(level):
    return f"{level:+d}" if level else "0"


def skew_text(skew):
    return "I port" if skew > 0 else "Q port"


def points_of(result, model):
    return [point for point in result["points"] if point["model"] == model]


def transistor_table(results, match):
    """Each extracted-core point beside the model point that match(point) picks from the same corner."""
    lines = ["| corner | 3 dB loss on | figure | extracted core | model | model less extracted |",
             "|---|---|---|---|---|---|"]
    labels = {"gain_i_db": "I gain, dB", "gain_q_db": "Q gain, dB", "gain_diff_db": "I/Q gain difference, dB",
              "phase_err_deg": "I/Q phase error, deg"}
    differences = {key: [] for key in FIGURES}
    for corner, result in results.items():
        for transistor in points_of(result, False):
            found = [point for point in points_of(result, True) if match(point, transistor)]
            if len(found) != 1:
                raise SystemExit(f"{corner}: {len(found)} model points match {transistor['run']}")
            model = found[0]
            for key in FIGURES:
                difference = model[key] - transistor[key]
                differences[key].append(difference)
                lines.append(f"| {corner} | {skew_text(transistor['skew'])} | {labels[key]} | {transistor[key]:.3f} | "
                             f"{model[key]:.3f} | {difference:+.3f} |")
    return "\n".join(lines), differences


def largest(values):
    return max(abs(value) for value in values)


def window(differences):
    """Edges of the run of levels through -4 dBm where the difference holds 1 dB, each with the interpolated
    1 dB crossing just outside it (None where the run reaches the end of the sweep)."""
    if differences[NOMINAL] > GAIN_DIFF_MAX:
        return None

    def crossing(inside, outside):
        if outside not in differences:
            return None
        low, high = differences[inside], differences[outside]
        return inside + (GAIN_DIFF_MAX - low) / (high - low) * (outside - inside)

    low = high = NOMINAL
    while low - 1 in differences and differences[low - 1] <= GAIN_DIFF_MAX:
        low -= 1
    while high + 1 in differences and differences[high + 1] <= GAIN_DIFF_MAX:
        high += 1
    return low, crossing(low, low - 1), high, crossing(high, high + 1)


def window_text(differences, unit=""):
    found = window(differences)
    if found is None:
        return "none, more than 1 dB at -4 dBm"
    low, low_crossing, high, high_crossing = found
    if low_crossing is None and high_crossing is None:
        return f"the whole sweep, {level_text(low)} to {level_text(high)}{unit}"

    def edge(level, crossing):
        return f"{level_text(level)} (1 dB at {crossing:+.1f})" if crossing is not None else \
            f"{level_text(level)} (end of sweep)"

    return f"{edge(low, low_crossing)} to {edge(high, high_crossing)}{unit}"


def sweep_table(result):
    model = {(point["skew"], point["plo"]): point for point in points_of(result, True)}
    header = "| LO, dBm | specified |"
    rule = "|---|---|"
    for skew in SKEWS:
        tag = "I" if skew > 0 else "Q"
        header += f" I gain, loss on {tag} | Q gain, loss on {tag} | I/Q diff, loss on {tag} | phase, loss on {tag} |"
        rule += "---|---|---|---|"
    lines = [header, rule]
    for level in LEVELS:
        row = f"| {level_text(level)} | {'yes' if SPECIFIED[0] <= level <= SPECIFIED[1] else 'no'} |"
        for skew in SKEWS:
            point = model[(skew, level)]
            row += (f" {point['gain_i_db']:.2f} | {point['gain_q_db']:.2f} | {point['gain_diff_db']:.3f} | "
                    f"{point['phase_err_deg']:.2f} |")
        lines.append(row)
    return "\n".join(lines)


def worst(points, key):
    chosen = max(points, key=lambda point: point[key])
    return chosen[key], chosen


def phase_section(results):
    """The model beside the time-step record's extracted runs at -7, -4 and +1 dBm."""
    out = ["## Phase error across the LO range\n"]
    out.append("Each channel's IF phase moves with its own LO amplitude (the record Gain and IF phase against LO "
               "amplitude). The model carries that as a parabola in the LO amplitude about 250 mV, fitted to the "
               "characterisation's runs from 100 to 700 mV, and holds the phase term at its 700 mV value above that "
               "(the strong quad passes 700 mV near +2 dBm with no extra loss). The record Time step of the conv bench ran the "
               f"extracted core at -7, -4 and +1 dBm with the loss on the I port at tt and ss_hot (commit "
               f"{TIMESTEP_COMMIT}, 3 ps step). Its figures beside this record's model:\n")
    lines = ["| corner | LO, dBm | I/Q gain difference, extracted | model | phase error, extracted | model |",
             "|---|---|---|---|---|---|"]
    below, above = [], []
    for corner, level, difference, phase in TIMESTEP_RUNS:
        if corner not in results:
            continue
        model = [point for point in points_of(results[corner], True) if point["skew"] > 0 and point["plo"] == level]
        if len(model) != 1:
            raise SystemExit(f"{corner}: no single model point at {level} dBm with the loss on the I port")
        model = model[0]
        lines.append(f"| {corner} | {level_text(level)} | {difference:.3f} | {model['gain_diff_db']:.3f} | "
                     f"{phase:.2f} | {model['phase_err_deg']:.2f} |")
        below.append((phase - model["phase_err_deg"], corner, level))
        above.append(model["gain_diff_db"] - difference)
    out.append("\n".join(lines) + "\n")
    if code_only_in_comments(TIMESTEP_COMMIT, ["ip", "layout"]):
        out.append(f"ip/ and layout/ differ from commit {TIMESTEP_COMMIT} in comments only, so these are runs of "
                   "the same circuit.\n")
    else:
        out.append(f"ip/ or layout/ has changed in more than comments since commit {TIMESTEP_COMMIT}, so this "
                   "comparison is only a guide.\n")
    gap, corner, level = max(below)
    least, _, _ = min(below)
    if min(above) >= 0:
        gain_text = (f"The model reads the I/Q gain difference {min(above):.2f} to {max(above):.2f} dB above the "
                     "extracted core, so its window edges lean to the safe side.")
    else:
        gain_text = (f"The model's I/Q gain difference less the extracted core's runs from {min(above):+.2f} to "
                     f"{max(above):+.2f} dB.")
    out.append(f"{gain_text} Its phase error reads from "
               f"{-least:.2f} degrees above to {gap:.2f} degrees below the extracted core's, the largest shortfall at "
               f"{corner} and {level_text(level)} dBm. The specification holds phase at -4 dBm only.\n")
    return "\n".join(out)


def report(results, start, end, minutes):
    out = []
    out.append("# LO power sweep at the sign-off corners\n")
    out.append("The converter's conversion gain of each channel, I/Q gain difference and I/Q phase error against "
               f"LO power from {LEVELS[0]} to {LEVELS[-1]:+d} dBm in 1 dB steps, at the five sign-off corners, with "
               "3 dB of extra LO loss on the I port (lo_skew_db = +3) and on the Q port (lo_skew_db = -3). RF is "
               "-40 dBm at 5.8 GHz, LO at 5.76 GHz, and each figure is fitted over 30 to 55 ns of the conv bench.\n")
    out.append("Every curve comes from the model: model/wasiq_core.va in place of both mixer cores, with parameters "
               "characterised from the extracted core at the same corner, while bias and the passives stay SPICE. "
               f"Beside each curve there is one conv run of the extracted core at {TRANSISTOR_LEVEL} dBm, the low edge "
               "of the LO window, where the weak quad is least switched and the model has the most to get right. "
               "Apart from the block runs of the characterisation, nothing else was run on the transistors, and "
               "no schematic core was run.\n")
    out.append(f"Made by `python3 runs/{NAME}.py > runs/{NAME}.md`. For each corner it writes "
               f"build/records/{NAME}_CORNER.toml and runs `signoff sim build/records/{NAME}_CORNER.toml "
               f"{NAME}_CORNER --corner CORNER --samples 0`, whose command `{COMMAND}` characterises the core, writes "
               "wasiq_core_model.lib and runs the conv decks in the corner's run folder, "
               f"{folder_of(NAME, 'CORNER')}. Each deck there is named after its run, such as "
               f"model_skew+3_lo-4dbm.sp or transistor_skew-3_lo{TRANSISTOR_LEVEL:+d}dbm.sp. Three corners ran at a "
               f"time, and the whole record took {minutes:.0f} minutes of wall time. {provenance(start, end)}\n")
    out.append(views_text(results) + "\n")

    out.append("## Summary\n")
    out.append(f"The specification holds the I/Q gain difference to at most {GAIN_DIFF_MAX:g} dB for LO from "
               f"{SPECIFIED[0]} to {SPECIFIED[1]:+d} dBm with 3 dB of loss on either port, and the I/Q phase error to "
               f"at most {PHASE_MAX:g} degrees at {NOMINAL} dBm. Levels below {SPECIFIED[0]} dBm and above "
               f"{SPECIFIED[1]:+d} dBm lie outside the specified range, so the sweep there shows the margin and is "
               "held to no limit. The window is the run of levels through -4 dBm where the model keeps the "
               "difference within 1 dB with the loss on either port. Each edge is the last level inside it, with "
               "the 1 dB crossing interpolated between that level and the next one out.\n")
    lines = ["| corner | worst I/Q gain difference, -7 to +1 dBm, dB | at | window, dBm | "
             "worst phase error at -4 dBm, deg | worst phase error, -10 to +4 dBm, deg | at |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for corner, result in results.items():
        model = points_of(result, True)
        inside = [point for point in model if SPECIFIED[0] <= point["plo"] <= SPECIFIED[1]]
        difference, where = worst(inside, "gain_diff_db")
        nominal, _ = worst([point for point in model if point["plo"] == NOMINAL], "phase_err_deg")
        phase, phase_where = worst(model, "phase_err_deg")
        differences = {level: max(point["gain_diff_db"] for point in model if point["plo"] == level) for level in LEVELS}
        if difference > GAIN_DIFF_MAX:
            misses.append(f"{corner} reaches {difference:.3f} dB of I/Q gain difference inside the specified range")
        if nominal > PHASE_MAX:
            misses.append(f"{corner} reaches {nominal:.2f} degrees of phase error at -4 dBm")
        lines.append(f"| {corner} | {difference:.3f} | {level_text(where['plo'])} dBm, loss on {skew_text(where['skew'])} | "
                     f"{window_text(differences)} | {nominal:.2f} | {phase:.2f} | "
                     f"{level_text(phase_where['plo'])} dBm, loss on {skew_text(phase_where['skew'])} |")
    out.append("\n".join(lines) + "\n")
    if misses:
        out.append("The model misses the specification's limits here: " + "; ".join(misses) + ".\n")
    else:
        out.append("On the model the specification's gain difference and phase limits are met at every corner. "
                   "How far the model's phase can be trusted is the subject of Phase error across the LO range "
                   "below.\n")

    out.append("## Model against the extracted core\n")
    out.append(f"Each row compares the extracted core's conv run at {TRANSISTOR_LEVEL} dBm with the model's point at "
               "the same corner, level and skew.\n")
    table, differences = transistor_table(results, lambda point, transistor: point["skew"] == transistor["skew"]
                                          and point["plo"] == transistor["plo"])
    out.append(table + "\n")
    out.append(f"The model stays within {largest(differences['gain_i_db'] + differences['gain_q_db']):.2f} dB of the "
               f"extracted core on each channel's gain, within {largest(differences['gain_diff_db']):.2f} dB on the "
               f"I/Q gain difference and within {largest(differences['phase_err_deg']):.2f} degrees on the phase error at "
               f"{TRANSISTOR_LEVEL} dBm.\n")
    out.append(phase_section(results))

    out.append("## Model parameters\n")
    out.append("The parameters that each corner's characterisation found, as written into wasiq_core_model.lib in "
               "the corner's run folder, with the fit record in characterise.log beside it.\n")
    out.append(parameter_table(results) + "\n")

    out.append("## Sweeps\n")
    out.append("Gains and the I/Q gain difference are in dB and the phase error in degrees, all from the model. "
               "\"specified\" marks the levels inside the specification's range of -7 to +1 dBm.\n")
    for corner, result in results.items():
        model = points_of(result, True)
        out.append(f"### {corner}\n")
        out.append(sweep_table(result) + "\n")
        for skew in SKEWS:
            differences = {point["plo"]: point["gain_diff_db"] for point in model if point["skew"] == skew}
            out.append(f"- Loss on the {skew_text(skew)}: the model's 1 dB window is {window_text(differences, ' dBm')}.")
        out.append("")
    return "\n".join(out).rstrip() + "\n"


def main():
    if sys.argv[1:] == ["corner"]:
        return corner()
    if sys.argv[1:]:
        raise SystemExit(__doc__)
    start = tree_state()
    results, minutes = run_corners_timed(NAME, COMMAND)
    sys.stdout.write(report(results, start, tree_state(), minutes))
    return 0


if __name__ == "__main__":
    sys.exit(main())

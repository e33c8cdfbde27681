"""Linearity record: IIP3 and input 1 dB compression against LO power, on the model with extracted points beside it.

Usage: python3 runs/linearity.py > runs/linearity.md
Inside signoff, at one corner: python3 runs/linearity.py corner
"""

import math
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ip3  # noqa: E402
from measure.common import MeasureError, vector  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402
from model import bench, characterise, spice  # noqa: E402
from runs import record  # noqa: E402

NAME = "linearity"
# tt and the corner of the lowest model IIP3 in the model bench
CORNERS = ["tt", "ss_cold"]
MINUTES = 120
LO_LEVELS = list(range(-10, 5, 2))
LO_SKEW_DB = 3
TRANSISTOR_LO = -4
SMALL_SIGNAL_DBM = -40
CHANNELS = ("i", "q")
IIP3_LIMIT_DBM = -20

# compression searches
COMPRESSION_DB = 1
MODEL_RESOLUTION_DB = 0.1
MODEL_RUNS = 24
MODEL_STEP_DB = 3
TRANSISTOR_RUNS = 8
TRANSISTOR_RETRY_BELOW_DB = (35, 27)
TRANSISTOR_STEP_DB = 1
# a pure cubic compresses by 1 dB this far below its intercept
CUBIC_P1DB_BELOW_DB = 9.6


def lo_label(plo):
    return f"{plo:+d}" if plo else "0"


def converter(folder, header, netlist, model, plo, prf, two_tone=False):
    view = "model" if model else "transistor"
    name = f"{view}_lo_{record.tag(plo)}_rf_{record.tag(prf)}" + ("_two_tone" if two_tone else "")
    body = bench.conv_body(model, plo=plo, lo_skew_db=LO_SKEW_DB, prf=prf, two_tone=two_tone)
    return name, bench.run_conv(folder, name, body, header, netlist)


def two_tone_levels(runs):
    """IIP3 figures and the tones of each run, from two runs of (time, rf_open, outputs)."""
    levels = []
    for label, run in zip(("lower", "upper"), runs):
        try:
            levels.append(ip3.run_tones(*run))
        except MeasureError as error:
            raise MeasureError(f"{label} two-tone run: {error}") from None
    figures = ip3.intercepts(levels)
    tones = [{"pin_dbm": level["pin_dbm"],
              "amplitudes": [[*key, value] for key, value in level["amplitudes"].items()]} for level in levels]
    return figures, tones


def intercept(folder, header, netlist, model, plo, estimate, offsets=bench.TWO_TONE_BELOW_DB):
    """Two-tone IIP3 at two levels below the cubic's estimate, by default those that the model bench picks."""
    runs, names, prfs = [], [], []
    for below in offsets:
        prf = round(estimate - below, 1)
        name, plot = converter(folder, header, netlist, model, plo, prf, two_tone=True)
        runs.append((plot.scale, vector(plot, "v(rf_open)"), {channel: vector(plot, f"v(if_{channel})")
                                                             for channel in CHANNELS}))
        names.append(name)
        prfs.append(prf)
    figures, tones = two_tone_levels(runs)
    return {**figures, "levels_dbm": prfs, "runs": names, "tones": tones}


def bracket(runs, channel):
    """Highest RF power below and lowest at or above the compression, from the runs so far."""
    below = [prf for prf, compression in runs.items() if compression[channel] < COMPRESSION_DB]
    above = [prf for prf, compression in runs.items() if compression[channel] >= COMPRESSION_DB]
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and low > high:
        listed = ", ".join(f"{prf:g} dBm {compression[channel]:.2f} dB" for prf, compression in sorted(runs.items()))
        raise MeasureError(f"channel {channel}: compression does not rise with RF power ({listed})")
    return low, high


def next_level(runs, step, resolution):
    """RF power of the next run, for the channel whose bracket is least closed, or None once both are closed."""
    wanted = []
    for channel in CHANNELS:
        low, high = bracket(runs, channel)
        if low is None:
            wanted.append((math.inf, round(min(runs) - step, 3)))
        elif high is None:
            wanted.append((math.inf, round(max(runs) + step, 3)))
        elif high - low > resolution * (1 + 1e-9):
            wanted.append((high - low, round((low + high) / 2, 3)))
    if not wanted:
        return None
    return max(wanted)[1]


def compression(folder, header, netlist, model, plo, reference, start, step, resolution, limit):
    """Bisection on RF power for the input 1 dB compression point of both channels.

    Each run serves both channels. The search stops once both brackets are within the
    resolution or after limit runs, and returns every run with the brackets it reached.
    """
    runs, names = {}, {}
    prf = round(start, 3)
    while prf is not None and len(runs) < limit:
        if prf in runs:
            raise MeasureError(f"compression search asked for {prf:g} dBm twice")
        name, plot = converter(folder, header, netlist, model, plo, prf)
        gains = bench.gains(plot)
        runs[prf] = {channel: reference[channel] - gains[f"gain_{channel}_db"] for channel in CHANNELS}
        names[prf] = name
        prf = next_level(runs, step, resolution)
    found = {"runs": [[level, runs[level]["i"], runs[level]["q"], names[level]] for level in sorted(runs)],
             "closed": prf is None}
    for channel in CHANNELS:
        low, high = bracket(runs, channel)
        if low is None or high is None:
            raise MeasureError(f"{'model' if model else 'transistor'} converter at {plo} dBm LO: channel {channel}'s "
                               f"compression is not bracketed after {len(runs)} runs")
        found[channel] = {"low": low, "high": high, "point": (low + high) / 2}
    return found


def small_signal(folder, header, netlist, model, plo):
    name, plot = converter(folder, header, netlist, model, plo, SMALL_SIGNAL_DBM)
    gains = bench.gains(plot)
    return name, plot, {channel: gains[f"gain_{channel}_db"] for channel in CHANNELS}


def corner():
    setting = spice.environment()
    folder, header, netlist = setting["folder"], setting["header"], setting["netlist"]
    view = record.core_view(netlist)
    parameters, _, _ = characterise.characterise(folder, header, netlist, setting["temp"])
    with open(pathlib.Path(folder) / "wasiq_core_model.lib", "w") as handle:
        handle.write(characterise.model_library(parameters))
    result = {"folder": os.path.relpath(folder, ROOT), "view": view, "model": {},
              "parameters": {channel: {key: parameters[channel][key] for key in ("g1", "g3", "n")}
                             for channel in CHANNELS}}

    # model sweep
    for plo in LO_LEVELS:
        name, plot, reference = small_signal(folder, header, netlist, True, plo)
        estimate = bench.intercept_estimate(plot, parameters)
        start = round(estimate - CUBIC_P1DB_BELOW_DB, 1)
        level = {"small_signal_run": name, "gain_db": reference, "estimate_dbm": estimate,
                 "iip3": intercept(folder, header, netlist, True, plo, estimate),
                 "p1db": compression(folder, header, netlist, True, plo, reference, start, MODEL_STEP_DB,
                                     MODEL_RESOLUTION_DB, MODEL_RUNS)}
        if not level["p1db"]["closed"]:
            raise MeasureError(f"model converter at {plo} dBm LO: compression search did not close to "
                               f"{MODEL_RESOLUTION_DB:g} dB in {MODEL_RUNS} runs")
        result["model"][str(plo)] = level
        print(f"model, {plo} dBm LO: IIP3 {level['iip3']['iip3_dbm']:.2f} dBm, P1dB "
              f"{level['p1db']['i']['point']:.2f} and {level['p1db']['q']['point']:.2f} dBm", flush=True)

    # extracted core at one LO level
    model = result["model"][str(TRANSISTOR_LO)]
    name, _, reference = small_signal(folder, header, netlist, False, TRANSISTOR_LO)
    start = round(min(model["p1db"][channel]["point"] for channel in CHANNELS), 1)
    # Where products above the third order already show at the bench's levels, the
    # slope check fails, and the pair is tried again 10 dB lower.
    attempts, iip3 = [], None
    for offsets in (bench.TWO_TONE_BELOW_DB, TRANSISTOR_RETRY_BELOW_DB):
        try:
            iip3 = intercept(folder, header, netlist, False, TRANSISTOR_LO, model["estimate_dbm"], offsets)
            break
        except MeasureError as error:
            attempts.append({"levels_dbm": [round(model["estimate_dbm"] - below, 1) for below in offsets],
                             "error": str(error)})
    result["transistor"] = {
        "small_signal_run": name, "gain_db": reference, "iip3": iip3, "iip3_failed": attempts,
        "p1db": compression(folder, header, netlist, False, TRANSISTOR_LO, reference, start, TRANSISTOR_STEP_DB,
                            MODEL_RESOLUTION_DB, TRANSISTOR_RUNS),
    }
    record.write_result(folder, result)
    return 0


# record text


def slopes(figures):
    return f"{figures['im3_slope_min']:.2f} to {figures['im3_slope_max']:.2f}"


def fundamental_slopes(figures):
    return f"{figures['fund_slope_min']:.2f} to {figures['fund_slope_max']:.2f}"


def iip3_table(found):
    print("| LO, dBm | View | IIP3 I, dBm | IIP3 Q, dBm | IIP3, dBm | Margin to the limit, dB | Tones, dBm per tone "
          "| IM3 growth, dB/dB | Fundamental growth, dB/dB |")
    print("|---|---|---|---|---|---|---|---|---|")
    rows = [(plo, "model", found["model"][str(plo)]["iip3"]) for plo in LO_LEVELS]
    if found["transistor"]["iip3"] is not None:
        rows.insert(LO_LEVELS.index(TRANSISTOR_LO) + 1, (TRANSISTOR_LO, "extracted core", found["transistor"]["iip3"]))
    for plo, view, figures in rows:
        levels = " and ".join(f"{level:g}" for level in figures["levels_dbm"])
        print(f"| {lo_label(plo)} | {view} | {figures['iip3_i_dbm']:.2f} | {figures['iip3_q_dbm']:.2f} | "
              f"{figures['iip3_dbm']:.2f} | {figures['iip3_dbm'] - IIP3_LIMIT_DBM:.1f} | {levels} | "
              f"{slopes(figures)} | {fundamental_slopes(figures)} |")


def p1db_table(found):
    print("| LO, dBm | View | P1dB I, dBm | P1dB Q, dBm | Bracket I, dBm | Bracket Q, dBm | Runs | "
          "Small-signal gain I, dB | Small-signal gain Q, dB |")
    print("|---|---|---|---|---|---|---|---|---|")
    rows = [(plo, "model", found["model"][str(plo)]) for plo in LO_LEVELS]
    rows.insert(LO_LEVELS.index(TRANSISTOR_LO) + 1, (TRANSISTOR_LO, "extracted core", found["transistor"]))
    for plo, view, level in rows:
        search = level["p1db"]
        cells = [f"{search[channel]['point']:.2f}" for channel in CHANNELS]
        cells += [f"{search[channel]['low']:.2f} to {search[channel]['high']:.2f}" for channel in CHANNELS]
        cells.append(str(len(search["runs"])))
        cells += [f"{level['gain_db'][channel]:.2f}" for channel in CHANNELS]
        print(f"| {lo_label(plo)} | {view} | " + " | ".join(cells) + " |")


def tone_table(figures):
    print("| Tones, dBm per tone | Channel | Side | Fundamental, mV | IM3, mV | Fundamental over IM3, dB |")
    print("|---|---|---|---|---|---|")
    for tones in figures["tones"]:
        amplitudes = {(channel, side, kind): value for channel, side, kind, value in tones["amplitudes"]}
        for channel in CHANNELS:
            for side in ip3.SIDES:
                fundamental, product = amplitudes[channel, side, "fundamental"], amplitudes[channel, side, "IM3"]
                print(f"| {tones['pin_dbm']:.2f} | {channel.upper()} | {side} | {fundamental * 1e3:.3f} | "
                      f"{product * 1e3:.4f} | {20 * math.log10(fundamental / product):.2f} |")


def corner_section(corner, found):
    model, transistor = found["model"], found["transistor"]
    print(f"## {corner}\n")
    cubic = {channel: found["parameters"][channel]["g3"] / found["parameters"][channel]["g1"] for channel in CHANNELS}
    print(f"Run folder {found['folder']}, with {found['view']}. The model's cubic from the held sweep of the drawn "
          f"core is g3/g1 = {cubic['i']:.3f} V^-2 on I and {cubic['q']:.3f} V^-2 on Q.\n")

    print("### IIP3\n")
    iip3_table(found)
    values = [model[str(plo)]["iip3"]["iip3_dbm"] for plo in LO_LEVELS]
    worst = LO_LEVELS[values.index(min(values))]
    at_transistor = model[str(TRANSISTOR_LO)]["iip3"]["iip3_dbm"]
    print(f"\nOver the LO range the model's IIP3 moves by {max(values) - min(values):.2f} dB. Its least is "
          f"{min(values):.2f} dBm at {lo_label(worst)} dBm LO, which leaves a margin of "
          f"{min(values) - IIP3_LIMIT_DBM:.1f} dB to the specification's limit of at least {IIP3_LIMIT_DBM} dBm, "
          "held on the model.")
    for attempt in transistor["iip3_failed"]:
        levels = " and ".join(f"{level:g}" for level in attempt["levels_dbm"])
        print(f"\nThe extracted two-tone pair at {levels} dBm per tone failed: {attempt['error']}.")
    if transistor["iip3"] is None:
        print("\nNo extracted IIP3 was measured at this corner.")
    else:
        print(f"\nAt {TRANSISTOR_LO} dBm LO the extracted core reads {transistor['iip3']['iip3_dbm']:.2f} dBm, "
              f"{transistor['iip3']['iip3_dbm'] - at_transistor:+.2f} dB from the model. The extracted two-tone runs "
              f"are {' and '.join(transistor['iip3']['runs'])}, and their tones, fitted over 30 to 130 ns, are:\n")
        tone_table(transistor["iip3"])
        steepest = transistor["iip3"]["im3_slope_max"]
        if abs(steepest - 3) > 0.1:
            print(f"\nThe extracted IM3 grows by up to {steepest:.2f} dB/dB between the two levels, against 3 dB/dB "
                  "for a pure cubic, so products above third order already show at the upper level. The intercept is "
                  "taken at the lower level.")

    print("\n### Input 1 dB compression\n")
    p1db_table(found)
    spread = {}
    for channel in CHANNELS:
        points = [model[str(plo)]["p1db"][channel]["point"] for plo in LO_LEVELS]
        spread[channel] = max(points) - min(points)
    print(f"\nOver the LO range the model's compression point moves by {spread['i']:.2f} dB on I and "
          f"{spread['q']:.2f} dB on Q, against a search resolution of {MODEL_RESOLUTION_DB:g} dB.")
    search = transistor["p1db"]
    gaps = [search[channel]["high"] - search[channel]["low"] for channel in CHANNELS]
    differences = [search[channel]["point"] - model[str(TRANSISTOR_LO)]["p1db"][channel]["point"]
                   for channel in CHANNELS]
    closed = "closed to 0.1 dB" if search["closed"] else f"stopped after {len(search['runs'])} runs"
    print(f"\nThe extracted search {closed}, with brackets {gaps[0]:.2f} dB wide on I and {gaps[1]:.2f} dB on Q. "
          f"Its midpoints lie {differences[0]:+.2f} dB (I) and {differences[1]:+.2f} dB (Q) from the model at "
          f"{TRANSISTOR_LO} dBm LO. The extracted runs, with each channel's gain loss against its own -40 dBm gain:\n")
    print("| RF, dBm | Compression I, dB | Compression Q, dB | Run |")
    print("|---|---|---|---|")
    for prf, compression_i, compression_q, name in search["runs"]:
        print(f"| {prf:.2f} | {compression_i:.3f} | {compression_q:.3f} | {name} |")
    print()


def main():
    if sys.argv[1:] == ["corner"]:
        try:
            return corner()
        except (MeasureError, spice.SimulationError, RawFileError) as error:
            print(f"linearity: error: {error}", file=sys.stderr)
            return 1
    if sys.argv[1:]:
        raise SystemExit(__doc__)

    made = record.commit()
    began = time.monotonic()
    found = record.run_corners(NAME, "python3 runs/linearity.py corner", CORNERS, jobs=2, minutes=MINUTES)
    minutes = (time.monotonic() - began) / 60

    print("# Linearity against LO power\n")
    print(f"Made by `python3 runs/linearity.py > runs/linearity.md` on {made}. The script runs itself once per "
          f"corner, at {' and '.join(CORNERS)}, through `signoff sim` on the configurations it writes under "
          f"build/records/, two corners at a time, and took {minutes:.0f} minutes of wall time.\n")
    print("At each corner the drawn core is first characterised with model/characterise.py, as the model bench "
          "does, and the model library goes into the run folder. Figures marked model come from the converter with "
          "wasiq_core.va in place of both mixer cores and the passives as SPICE. Figures marked extracted core come "
          "from the same converter with iq_core drawn and extracted, and bias still a schematic. Every run has "
          "lo_skew_db = +3, which puts 3 dB of loss on the coupled port that drives I.\n")
    print("IIP3 and the compression point are referred to the RF source's available power per tone. For IIP3 a "
          "model conv run at -40 dBm gives the intercept that the model's cubic predicts, and two-tone runs at "
          "5.800 and 5.810 GHz, 25 and 17 dB below that estimate, give the intercept of each channel on its worse "
          "side, as the model bench measures it. The extracted point at -4 dBm LO uses the two levels that the "
          "model picked there, and a pair 10 dB lower where those fail the slope check. The compression point of each channel is where its gain falls 1 dB below its own "
          "gain at -40 dBm, found by bisection on RF power with single-tone conv runs. The model's search starts "
          f"{CUBIC_P1DB_BELOW_DB:g} dB below the cubic's estimate and closes to 0.1 dB. The extracted search starts "
          f"at the lower of the model's two points, steps by {TRANSISTOR_STEP_DB} dB until it brackets both channels "
          f"and is held to {TRANSISTOR_RUNS} runs. A compression point is the midpoint of its bracket.\n")
    print("The model's only nonlinearity is the input pair's cubic, ahead of the switches, and its tanh multiplies "
          "that current without distorting it further. Its IIP3 and compression point therefore cannot move with LO "
          "power, and the model rows show the sweep's numerical spread rather than an LO dependence. The extracted "
          f"point at {TRANSISTOR_LO} dBm checks the model there, and no run here shows how the transistors' "
          "linearity moves with LO power.\n")

    for corner_name in CORNERS:
        corner_section(corner_name, found[corner_name])

    print("## Not run\n")
    others = ", ".join(corner for corner in record.CORNERS if corner not in CORNERS)
    print(f"The extracted core was run at {TRANSISTOR_LO} dBm LO only, and neither view was run at {others}, "
          "with the loss on the through port (lo_skew_db = -3), or with mismatch.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

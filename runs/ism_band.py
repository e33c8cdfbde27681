"""The model converter across the ISM band at the five corners, with one extracted-core conv run per curve.

Usage: python3 runs/ism_band.py > runs/ism_band.md

signoff runs `python3 runs/ism_band.py corner` once per corner, which characterises the core there
and leaves its figures in result.json.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lo_sweep  # noqa: E402
from lo_sweep import points_of, skew_text, worst  # noqa: E402

NAME = "ism_band"
COMMAND = "python3 runs/ism_band.py corner"
LO_FREQUENCIES = [megahertz * 1e6 for megahertz in range(5685, 5836, 25)]
IF_FREQUENCY = 40e6
LEVELS = (-7, -4, 1)
NOMINAL = -4
SKEWS = (3, -3)
TRANSISTOR_FREQUENCY = 5.835e9
TRANSISTOR_LEVEL = -4


def corner():
    points = [(True, skew, plo, frequency, frequency + IF_FREQUENCY)
              for skew in SKEWS for plo in LEVELS for frequency in LO_FREQUENCIES]
    points += [(False, skew, TRANSISTOR_LEVEL, TRANSISTOR_FREQUENCY, TRANSISTOR_FREQUENCY + IF_FREQUENCY)
               for skew in SKEWS]
    return lo_sweep.run_in_corner(points)


def near(first, second):
    return abs(first - second) < 1e3


def where(point):
    return f"{point['lo_frequency'] / 1e9:.3f} GHz, {point['plo']:+d} dBm, loss on {skew_text(point['skew'])}"


def sweep_table(result):
    model = {(point["skew"], point["plo"], round(point["lo_frequency"] / 1e6)): point
             for point in points_of(result, True)}
    header = "| LO, dBm | LO, GHz | RF, GHz |"
    rule = "|---|---|---|"
    for skew in SKEWS:
        tag = "I" if skew > 0 else "Q"
        header += f" I gain, loss on {tag} | Q gain, loss on {tag} | I/Q diff, loss on {tag} | phase, loss on {tag} |"
        rule += "---|---|---|---|"
    lines = [header, rule]
    for level in LEVELS:
        for frequency in LO_FREQUENCIES:
            row = f"| {level:+d} | {frequency / 1e9:.3f} | {(frequency + IF_FREQUENCY) / 1e9:.3f} |"
            for skew in SKEWS:
                point = model[(skew, level, round(frequency / 1e6))]
                row += (f" {point['gain_i_db']:.2f} | {point['gain_q_db']:.2f} | {point['gain_diff_db']:.3f} | "
                        f"{point['phase_err_deg']:.2f} |")
            lines.append(row)
    return "\n".join(lines)


def report(results, start, end, minutes):
    low, high = LO_FREQUENCIES[0] / 1e9, LO_FREQUENCIES[-1] / 1e9
    out = []
    out.append("# ISM band at the sign-off corners\n")
    out.append(f"The converter with the LO moved from {low:.3f} to {high:.3f} GHz in 25 MHz steps and the RF kept "
               "40 MHz above it, so the IF stays at 40 MHz and the conv bench's window of 30 to 55 ns still holds "
               "one IF period. At each frequency the LO is -7, -4 and +1 dBm with 3 dB of extra loss on the I port "
               "(lo_skew_db = +3) or on the Q port (lo_skew_db = -3), and the RF is -40 dBm, at the five sign-off "
               "corners.\n")
    out.append("Every curve comes from the model: model/wasiq_core.va in place of both mixer cores, with parameters "
               "characterised from the extracted core at the same corner, while bias and the passives stay SPICE. "
               f"Beside each curve there is one conv run of the extracted core at {TRANSISTOR_FREQUENCY / 1e9:.3f} GHz "
               f"and {TRANSISTOR_LEVEL} dBm, the top of the band. Apart from the block runs of the "
               "characterisation, nothing else was run on the transistors, and no schematic core was run.\n")
    out.append(f"Made by `python3 runs/{NAME}.py > runs/{NAME}.md`. For each corner it writes "
               f"build/records/{NAME}_CORNER.toml and runs `signoff sim build/records/{NAME}_CORNER.toml "
               f"{NAME}_CORNER --corner CORNER --samples 0`, whose command `{COMMAND}` characterises the core, writes "
               "wasiq_core_model.lib and runs the conv decks in the corner's run folder, "
               f"{lo_sweep.folder_of(NAME, 'CORNER')}. Each deck there is named after its run, such as "
               "model_skew+3_lo-4dbm_5685mhz.sp or transistor_skew-3_lo-4dbm_5835mhz.sp. Three corners ran at a "
               f"time, and the whole record took {minutes:.0f} minutes of wall time. "
               f"{lo_sweep.provenance(start, end)}\n")
    out.append(lo_sweep.views_text(results) + "\n")
    out.append("The coupled line and the two transformers are lumped models tuned at 5.76 GHz, each with a fixed "
               "loss resistor for a Q of 12 there, so the band edges test their quadrature, balance and match as "
               "much as the core. The model itself was characterised at 5.76 GHz LO and 5.8 GHz RF only. Its "
               "loading of the balun and transformers is lumped, and its phase term shifts the LO with a "
               "first-order all-pass whose quadrature is exact at 5.76 GHz, so the extracted-core point at the top of the band is the check on how "
               "it carries across the band.\n")

    out.append("## Summary\n")
    out.append(f"The specification holds the I/Q gain difference to at most {lo_sweep.GAIN_DIFF_MAX:g} dB for LO from "
               f"-7 to +1 dBm and the I/Q phase error to at most {lo_sweep.PHASE_MAX:g} degrees at -4 dBm, both at "
               "5.76 GHz. We compare the whole band with the same limits.\n")
    lines = ["| corner | worst I/Q gain difference, dB | at | worst phase error at -4 dBm, deg | at | "
             "worst phase error, deg | at | least channel gain, dB | at |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner, result in results.items():
        model = points_of(result, True)
        difference, difference_at = worst(model, "gain_diff_db")
        nominal, nominal_at = worst([point for point in model if point["plo"] == NOMINAL], "phase_err_deg")
        phase, phase_at = worst(model, "phase_err_deg")
        weakest = min(model, key=lambda point: min(point["gain_i_db"], point["gain_q_db"]))
        if difference > lo_sweep.GAIN_DIFF_MAX:
            misses.append(f"{corner} reaches {difference:.3f} dB of I/Q gain difference at {where(difference_at)}")
        if nominal > lo_sweep.PHASE_MAX:
            misses.append(f"{corner} reaches {nominal:.2f} degrees of phase error at {where(nominal_at)}")
        lines.append(f"| {corner} | {difference:.3f} | {where(difference_at)} | {nominal:.2f} | {where(nominal_at)} | "
                     f"{phase:.2f} | {where(phase_at)} | "
                     f"{min(weakest['gain_i_db'], weakest['gain_q_db']):.2f} | {where(weakest)} |")
    out.append("\n".join(lines) + "\n")
    if misses:
        out.append("Across the band the model misses the specification's limits here: " + "; ".join(misses) + ".\n")
    else:
        out.append("Across the band the model meets the specification's gain difference and phase limits at every "
                   "corner.\n")

    out.append("## Model against the extracted core\n")
    out.append(f"Each row compares the extracted core's conv run at {TRANSISTOR_FREQUENCY / 1e9:.3f} GHz and "
               f"{TRANSISTOR_LEVEL} dBm with the model's point at the same corner, frequency, level and skew.\n")
    table, differences = lo_sweep.transistor_table(
        results, lambda point, transistor: point["skew"] == transistor["skew"] and point["plo"] == transistor["plo"]
        and near(point["lo_frequency"], transistor["lo_frequency"]))
    out.append(table + "\n")
    largest = lo_sweep.largest
    phase = differences["phase_err_deg"]
    out.append(f"At the top of the band the model stays within "
               f"{largest(differences['gain_i_db'] + differences['gain_q_db']):.2f} dB of the extracted core on each "
               f"channel's gain and within {largest(differences['gain_diff_db']):.2f} dB on the I/Q gain difference. "
               f"Its phase error less the extracted core's runs from {min(phase):+.2f} to {max(phase):+.2f} degrees.\n")
    out.append("The model's phase term follows each channel's LO amplitude by the parabola fitted in its "
               "characterisation. The record LO power sweep at the sign-off corners sets it beside the extracted "
               "core at -7, -4 and +1 dBm at 5.76 GHz; in this record the only extracted-core points are at -4 dBm "
               "and the top of the band.\n")

    out.append("## Model parameters\n")
    out.append("The parameters that each corner's characterisation found, as written into wasiq_core_model.lib in "
               "the corner's run folder, with the fit record in characterise.log beside it.\n")
    out.append(lo_sweep.parameter_table(results) + "\n")

    out.append("## Sweeps\n")
    out.append("Gains and the I/Q gain difference are in dB and the phase error in degrees, all from the model.\n")
    for corner, result in results.items():
        out.append(f"### {corner}\n")
        out.append(sweep_table(result) + "\n")
    return "\n".join(out).rstrip() + "\n"


def main():
    if sys.argv[1:] == ["corner"]:
        return corner()
    if sys.argv[1:]:
        raise SystemExit(__doc__)
    start = lo_sweep.tree_state()
    results, minutes = lo_sweep.run_corners_timed(NAME, COMMAND)
    sys.stdout.write(report(results, start, lo_sweep.tree_state(), minutes))
    return 0


if __name__ == "__main__":
    sys.exit(main())

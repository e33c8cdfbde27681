"""Blocker record: the 40 MHz beat of two in-band blockers on the IF of the extracted core, and the IIP2 it gives.

Usage: python3 runs/blockers.py > runs/blockers.md
Inside signoff, at one corner: python3 runs/blockers.py corner
"""

import math
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import analysis, ip3  # noqa: E402
from measure.common import MeasureError, vector  # noqa: E402
from measure.conv import LO_FREQUENCY  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402
from model import bench, spice  # noqa: E402
from runs import record  # noqa: E402

NAME = "blockers"
CORNERS = ["tt", "ff_hot"]
MINUTES = 60
PLO = -4
LO_SKEW_DB = 3
CONV_DBM = -40
BLOCKERS = (5.82e9, 5.86e9)
LEVELS_DBM = (-25, -15)
CHANNELS = ("i", "q")
STOP = 80e-9
WINDOW = (30e-9, 80e-9)
# on the schematic before the core was drawn (Design review, finding W5)
SCHEMATIC_IIP2_DBM = {"tt": 11, "ff_hot": 7.7}

# Every product of the blockers and the LO lies on this grid, so the 50 ns window holds whole
# periods of all of them.
GRID = 20e6
PRODUCTS = {"beat": BLOCKERS[1] - BLOCKERS[0], "lower": BLOCKERS[0] - LO_FREQUENCY,
            "upper": BLOCKERS[1] - LO_FREQUENCY}
TONES = tuple(GRID * order for order in range(1, 11)) + tuple(
    harmonic * LO_FREQUENCY + GRID * offset for harmonic in (1, 2, 3) for offset in range(-10, 11)
)
# a blocker source that reads further than this from its setting did not take the setting
SOURCE_TOLERANCE_DB = 0.05
GROWTH_EXPECTED = 2.0


def substitute(pattern, replacement, text):
    changed, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise MeasureError(f"benches/conv.sp no longer has one line matching '{pattern}'")
    return changed


def blocker_body(prf):
    """The conv bench on the transistors with two equal blockers in place of the wanted tone, or no RF at all."""
    body = bench.conv_body(False, plo=PLO, lo_skew_db=LO_SKEW_DB, prf=CONV_DBM if prf is None else prf)
    if prf is None:
        source = "vrf rf_open 0 dc 0"
    else:
        source = (f"vrf rf_open rf_second dc 0 sin(0 {{rf_amplitude}} {BLOCKERS[0]:g})\n"
                  f"vrf_second rf_second 0 dc 0 sin(0 {{rf_amplitude}} {BLOCKERS[1]:g})")
    body = substitute(r"^vrf rf_open 0 .*$", source, body)
    return substitute(r"^\.tran .*$", f".tran 3p {STOP:g} 0 3p", body)


def outputs(plot):
    """IF DC, and amplitude and phase of the beat and the blockers' IF products, on each channel."""
    time_axis = plot.scale
    found = {}
    for channel in CHANNELS:
        values = vector(plot, f"v(if_{channel})")
        found[channel] = {"dc": analysis.average(time_axis, values, *WINDOW)}
        for name, frequency in PRODUCTS.items():
            amplitude, phase = analysis.fit_tone(time_axis, values, frequency, *WINDOW, TONES)
            found[channel][name] = {"amplitude": amplitude, "phase": phase}
    return found


def blocker_run(folder, header, netlist, prf):
    name = "quiet" if prf is None else f"blockers_{record.tag(prf)}"
    plot = bench.run_conv(folder, name, blocker_body(prf), header, netlist)
    found = {"run": name, "outputs": outputs(plot)}
    if prf is not None:
        amplitudes = analysis.tone_amplitudes(plot.scale, vector(plot, "v(rf_open)"), list(BLOCKERS), *WINDOW)
        found["source_dbm"] = [ip3.available_dbm(amplitude) for amplitude in amplitudes]
        for frequency, power in zip(BLOCKERS, found["source_dbm"]):
            if abs(power - prf) > SOURCE_TOLERANCE_DB:
                raise MeasureError(f"{name}: the blocker at {frequency / 1e9:.2f} GHz reads {power:.2f} dBm, "
                                   f"not the {prf:g} dBm set")
    return found


def corner():
    setting = spice.environment()
    folder, header, netlist = setting["folder"], setting["header"], setting["netlist"]
    result = {"folder": os.path.relpath(folder, ROOT), "view": record.core_view(netlist)}

    plot = bench.run_conv(folder, "conv", bench.conv_body(False, plo=PLO, lo_skew_db=LO_SKEW_DB, prf=CONV_DBM),
                          header, netlist)
    gains = bench.gains(plot)
    result["conv"] = {"run": "conv", "gain_db": {channel: gains[f"gain_{channel}_db"] for channel in CHANNELS}}

    result["quiet"] = blocker_run(folder, header, netlist, None)
    result["levels"] = {str(prf): blocker_run(folder, header, netlist, prf) for prf in LEVELS_DBM}
    record.write_result(folder, result)
    return 0


# record text


def referred_dbm(amplitude, gain_db):
    """Available power of the RF tone that the channel's conversion gain would turn into this IF amplitude."""
    return ip3.available_dbm(2 * amplitude / 10 ** (gain_db / 20))


def figures(found):
    """IIP2 and the beat's size, growth and I/Q relation at each blocker level, per channel."""
    gains = found["conv"]["gain_db"]
    rows = {}
    for prf in LEVELS_DBM:
        level = found["levels"][str(prf)]
        for channel in CHANNELS:
            beat = level["outputs"][channel]["beat"]["amplitude"]
            referred = referred_dbm(beat, gains[channel])
            rows[prf, channel] = {"beat_mv": beat * 1e3, "referred_dbm": referred, "iip2_dbm": 2 * prf - referred,
                                  "dc_shift_mv": 1e3 * (level["outputs"][channel]["dc"]
                                                        - found["quiet"]["outputs"][channel]["dc"])}
    low, high = LEVELS_DBM
    growth = {channel: 20 * math.log10(rows[high, channel]["beat_mv"] / rows[low, channel]["beat_mv"]) / (high - low)
              for channel in CHANNELS}
    return rows, growth


def beat_table(rows):
    print("| Blockers, dBm each | Channel | Beat, mV | Beat referred to the input, dBm | IIP2, dBm | IF DC shift, mV |")
    print("|---|---|---|---|---|---|")
    for prf in LEVELS_DBM:
        for channel in CHANNELS:
            row = rows[prf, channel]
            print(f"| {prf:g} | {channel.upper()} | {row['beat_mv']:.3f} | {row['referred_dbm']:.2f} | "
                  f"{row['iip2_dbm']:.2f} | {row['dc_shift_mv']:+.3f} |")


def relation_table(found):
    print("| Blockers, dBm each | Beat Q over I, dB | Beat phase, Q less I, deg | 60 MHz I, mV | 60 MHz Q, mV "
          "| 100 MHz I, mV | 100 MHz Q, mV | Blockers at the source, dBm |")
    print("|---|---|---|---|---|---|---|---|")
    for prf in LEVELS_DBM:
        level = found["levels"][str(prf)]
        beats = {channel: level["outputs"][channel]["beat"] for channel in CHANNELS}
        ratio = 20 * math.log10(beats["q"]["amplitude"] / beats["i"]["amplitude"])
        phase = analysis.wrap_degrees(beats["q"]["phase"] - beats["i"]["phase"])
        products = [f"{level['outputs'][channel][side]['amplitude'] * 1e3:.2f}"
                    for side in ("lower", "upper") for channel in CHANNELS]
        sources = " and ".join(f"{power:.2f}" for power in level["source_dbm"])
        print(f"| {prf:g} | {ratio:+.2f} | {phase:+.1f} | " + " | ".join(products) + f" | {sources} |")


def corner_section(corner_name, found):
    rows, growth = figures(found)
    gains = found["conv"]["gain_db"]
    quiet = found["quiet"]["outputs"]
    print(f"## {corner_name}\n")
    print(f"Run folder {found['folder']}, with {found['view']}. The conv run at {CONV_DBM} dBm gives conversion "
          f"gains of {gains['i']:.2f} dB on I and {gains['q']:.2f} dB on Q, through which the beat is referred to "
          f"the input. The blocker runs are {' and '.join(found['levels'][str(prf)]['run'] for prf in LEVELS_DBM)}, "
          f"and the run without RF is {found['quiet']['run']}, whose IF DC is {quiet['i']['dc'] * 1e3:.2f} mV on I "
          f"and {quiet['q']['dc'] * 1e3:.2f} mV on Q, with {quiet['i']['beat']['amplitude'] * 1e6:.2f} and "
          f"{quiet['q']['beat']['amplitude'] * 1e6:.2f} uV fitted at 40 MHz.\n")
    beat_table(rows)
    low, high = LEVELS_DBM
    print(f"\nFrom {low} to {high} dBm the beat grows by {growth['i']:.2f} dB/dB on I and {growth['q']:.2f} dB/dB "
          f"on Q, against {GROWTH_EXPECTED:g} dB/dB for a second-order product. The beat's relation between the "
          "channels, and the blockers' own IF products:\n")
    relation_table(found)
    worst = min(rows[low, channel]["iip2_dbm"] for channel in CHANNELS)
    schematic = SCHEMATIC_IIP2_DBM[corner_name]
    print(f"\nAt {low} dBm the worse channel's IIP2 is {worst:.2f} dBm on the extracted core. The schematic "
          f"converter before the core was drawn gave about {schematic:+g} dBm at the same level (Design review, "
          f"finding W5), {worst - schematic:.1f} dB less.\n")


def main():
    if sys.argv[1:] == ["corner"]:
        try:
            return corner()
        except (MeasureError, spice.SimulationError, RawFileError) as error:
            print(f"blockers: error: {error}", file=sys.stderr)
            return 1
    if sys.argv[1:]:
        raise SystemExit(__doc__)

    made = record.commit()
    began = time.monotonic()
    found = record.run_corners(NAME, "python3 runs/blockers.py corner", CORNERS, jobs=2, minutes=MINUTES)
    minutes = (time.monotonic() - began) / 60

    print("# Second-order products of two blockers\n")
    print(f"Made by `python3 runs/blockers.py > runs/blockers.md` on {made}. The script runs itself once per "
          f"corner, at {' and '.join(CORNERS)}, through `signoff sim` on the configurations it writes under "
          f"build/records/, two corners at a time, and took {minutes:.0f} minutes of wall time.\n")
    print("Every figure comes from the converter with iq_core drawn and extracted, and bias still a schematic. The "
          "model has no even-order term, so it cannot show the beat and was not run. Two equal blockers at 5.82 "
          f"and 5.86 GHz replace the wanted tone of the conv bench, with no wanted signal, the LO at {PLO} dBm and "
          "5.76 GHz, and lo_skew_db = +3. The blockers beat at 40 MHz, on the IF itself. The single-ended, DC-coupled "
          "output follows the mirror diode, which follows the quads' common-mode current, so we expect the beat "
          "equal and in phase on I and Q. Each run goes to 80 ns, "
          "and every tone is fitted over 30 to 80 ns, which holds whole periods of every product on the 20 MHz "
          "grid that they all share. The fit takes the beat together with the blockers' IF products at 60 and "
          "100 MHz, the rest of the grid up to 200 MHz and the first three LO harmonics with their sidebands.\n")
    print("The beat is referred to the input through each channel's conversion gain from a plain conv run at the "
          "same corner (-4 dBm LO, lo_skew_db = +3, RF at -40 dBm), as the available power of the RF tone that "
          "would give the same IF amplitude. IIP2 is twice the blocker power less that referred beat, both per "
          "tone and as the source's available power. Beat growth is taken between the two blocker levels, and "
          "a second-order product grows 2 dB/dB. The IF DC shift is against a run with the RF source silent.\n")
    for corner_name in CORNERS:
        corner_section(corner_name, found[corner_name])

    print("## Not run\n")
    print("The other three corners, mismatch, the loss on the through port (lo_skew_db = -3) and other LO levels "
          "were not run.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

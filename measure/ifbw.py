"""IF -3 dB bandwidth of the weaker channel from the ifbw testbench."""

import sys

from measure import analysis, response
from measure.common import main


def measure(folder):
    frequency, transfers = response.responses(folder, "ifbw.raw")
    widths = []
    for channel, transfer in transfers.items():
        width = analysis.bandwidth(frequency, transfer)
        if width is None:
            # flat over the sweep, so the sweep top is a lower bound
            print(f"ifbw: {channel} stays within 3 dB up to {frequency[-1]:g} Hz", file=sys.stderr)
            width = frequency[-1]
        widths.append(width)
    return {
        "bw_mhz": min(widths) / 1e6,
        "cb_current_ua": response.cb_current_ua(folder, "ifbw_op.raw"),
    }


if __name__ == "__main__":
    sys.exit(main(measure))

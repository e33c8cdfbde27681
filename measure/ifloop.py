"""Peaking of the IF path's small-signal response from the ifloop testbench."""

import sys

from measure import analysis, response
from measure.common import main


def measure(folder):
    _, transfers = response.responses(folder, "ifloop.raw")
    return {
        "peaking_db": max(analysis.peaking_db(transfer) for transfer in transfers.values()),
        "cb_current_ua": response.cb_current_ua(folder, "ifloop_op.raw"),
    }


if __name__ == "__main__":
    sys.exit(main(measure))

import math
import os
import sys

import lophase
from measure import MeasureError, main, read_log


def figures(folder):
    log = read_log(folder, ["gain_ip", "gain_in", "gain_qp", "gain_qn"],
                   optional=["pulse_gain_ratio_db"])
    for name in ("gain_ip", "gain_in", "gain_qp", "gain_qn"):
        if log[name] <= 0:
            raise MeasureError(f"{name} must be positive")

    # pulse widths come from the deck's own LO transient unless it printed their ratio
    if "pulse_gain_ratio_db" in log:
        pulse_part = log["pulse_gain_ratio_db"]
    elif os.path.exists(os.path.join(folder, "lophase.dat")):
        pulse_part = lophase.figures(folder)["pulse_gain_ratio_db"]
    else:
        raise MeasureError("neither pulse_gain_ratio_db in run.log nor lophase.dat")

    gain_i = (log["gain_ip"] + log["gain_in"]) / 2
    gain_q = (log["gain_qp"] + log["gain_qn"]) / 2
    ac_part = 20 * math.log10(gain_q / gain_i)

    # the row holds a lone max, so a signed figure would pass every sample with Q below I
    return {
        "gain_imbalance_db": abs(ac_part + pulse_part),
        "imbalance_ac_db": ac_part,
        "imbalance_pulse_db": pulse_part,
    }


if __name__ == "__main__":
    sys.exit(main(figures))

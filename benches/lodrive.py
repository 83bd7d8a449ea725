import math
import sys

from lophase import PERIODS, pulses
from measure import MeasureError, main, read_log, read_table
import numpy as np

DRIVERS = ("d_ip", "d_qp", "d_in", "d_qn")


def figures(folder):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError("lo_period_ps must be positive")
    time, columns = read_table(folder, "lodrive.dat", DRIVERS)

    start = time[-1] - PERIODS * period
    if start < time[0]:
        raise MeasureError(f"lodrive.dat holds less than {PERIODS} LO periods")
    keep = time >= start
    time = time[keep]

    tops, deselected = [], []
    for name in DRIVERS:
        values = columns[name][keep]
        centre, _, _ = pulses(time, values, period, name)

        # the other half period of the same clock, where this driver's nand is deselected
        phase = (time / period - centre / (2 * math.pi) - 0.5) % 1.0
        window = np.minimum(phase, 1.0 - phase) < 0.125
        if not np.any(window):
            raise MeasureError(f"{name}: no samples in its deselected window")
        tops.append(values.max())
        deselected.append(values[window].max())

    return {
        "drive_top_min_v": min(tops),
        "drive_deselected_max_v": max(deselected),
    }


if __name__ == "__main__":
    sys.exit(main(figures))

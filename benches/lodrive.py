import math
import sys

from lophase import last_periods, pulses
from measure import MeasureError, main
import numpy as np

DRIVERS = ("d_ip", "d_qp", "d_in", "d_qn")


def figures(folder):
    period, time, columns = last_periods(folder, "lodrive.dat", DRIVERS)

    tops, deselected = [], []
    for name in DRIVERS:
        values = columns[name]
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

import math
import os
import sys

import numpy as np

from measure import MeasureError, dc_errors, main, read_rows


def reflection(folder, band=(0.4e9, 2.5e9)):
    path = os.path.join(folder, "s11.dat")
    header, rows = read_rows(path)

    # wrdata writes a complex vector as its real and imaginary columns under one name
    if header != ["frequency", "vport", "vport"] or rows.shape[1] != 3:
        raise MeasureError(f"{path}: expected columns frequency, vport (real, imaginary)")
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: no usable data")
    frequency = rows[:, 0]
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"{path}: the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")

    # a 1 v source behind 50 ohm puts 0.5 v incident on the port, so s11 = 2 v - 1
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    reflection = np.abs(2 * (rows[inside, 1] + 1j * rows[inside, 2]) - 1)
    worst = int(np.argmax(reflection))
    return {
        "s11_max_db": 20 * math.log10(max(reflection[worst], 1e-10)),
        "s11_worst_ghz": frequency[inside][worst] / 1e9,
    }


def figures(folder):
    return {**reflection(folder), **dc_errors(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))

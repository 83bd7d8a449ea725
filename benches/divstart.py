import sys

from measure import MeasureError, crossings, main, read_log, read_table
import numpy as np

CASES = ("iq", "qi", "high", "low", "mid")
MIN_SWING = 0.3
TOLERANCE = 0.1
PULSES = 3


def settled(time, values, period, name):
    # third pulse of the run of pulses that keeps the lo period to the end, or None
    top, bottom = values.max(), values.min()
    swing = top - bottom
    if swing < MIN_SWING:
        return None
    rising, _ = crossings(time, values, (top + bottom) / 2, 0.2 * swing)
    if rising.size < PULSES or time[-1] - rising[-1] > (1 + TOLERANCE) * period:
        return None
    off = np.flatnonzero(np.abs(np.diff(rising) - period) > TOLERANCE * period)
    first = off[-1] + 1 if off.size else 0
    if rising.size - first < PULSES:
        return None
    return rising[first + PULSES - 1]


def figures(folder):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError("lo_period_ps must be positive")
    names = [f"{phase}_{case}" for case in CASES for phase in ("ip", "qp")]
    time, columns = read_table(folder, "divstart.dat", names)
    if time[-1] - time[0] < 4 * period:
        raise MeasureError("divstart.dat holds less than four LO periods")

    results = {}
    for case in CASES:
        starts = [settled(time, columns[f"{phase}_{case}"], period, f"{phase}_{case}") for phase in ("ip", "qp")]
        start = time[-1] if None in starts else max(starts)
        results[f"divstart_{case}_ns"] = start * 1e9
    results["divstart_ns"] = max(results.values())
    return results


if __name__ == "__main__":
    sys.exit(main(figures))

import sys

from divstart import settled
from measure import MeasureError, crossings, main, read_log, read_table
import numpy as np

CASES = ("empty", "twohot", "equal", "equallow", "full", "mid")
PHASES = 8
TOLERANCE = 0.1


def in_order(time, columns, period):
    # in the last lo period every phase must rise 45 degrees after the one before it
    last = []
    for values in columns:
        top, bottom = values.max(), values.min()
        rising, _ = crossings(time, values, (top + bottom) / 2, 0.2 * (top - bottom))
        if rising.size == 0:
            return False
        last.append(rising[-1])
    for index in range(PHASES):
        step = (last[index] - last[index - 1]) % period
        if abs(step - period / PHASES) > TOLERANCE * period / PHASES:
            return False
    return True


def figures(folder):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError("lo_period_ps must be positive")
    names = [f"x{case}.xlogen.d{phase}" for case in CASES for phase in range(PHASES)]
    time, columns = read_table(folder, "hr_divstart.dat", names)
    if time[-1] - time[0] < 4 * period:
        raise MeasureError("hr_divstart.dat holds less than four lo periods")

    results = {}
    for case in CASES:
        phases = [columns[f"x{case}.xlogen.d{phase}"] for phase in range(PHASES)]
        starts = [settled(time, values, period, f"d{phase}_{case}") for phase, values in enumerate(phases)]
        if None in starts or not in_order(time, phases, period):
            start = time[-1]
        else:
            start = max(starts)
        results[f"divstart_{case}_ns"] = start * 1e9
    results["divstart_ns"] = max(results.values())
    return results


if __name__ == "__main__":
    sys.exit(main(figures))

import sys

from measure import MeasureError, crossings, main, read_log, read_table
import numpy as np

PHASES = 8
MIN_SWING = 0.8
TOLERANCE = 0.05


def divides(time, columns, period, vdd):
    # after the first lo period every driver must pulse once a period, each 45 degrees after the one before
    rising = []
    for values in columns:
        if np.ptp(values[time > period]) < MIN_SWING * vdd:
            return False
        edges, _ = crossings(time, values, vdd / 2, 0.2 * vdd)
        edges = edges[edges > period]
        expected = int((time[-1] - period) / period)
        if edges.size < expected - 1 or np.any(np.abs(np.diff(edges) - period) > TOLERANCE * period):
            return False
        rising.append(edges[-1])
    for index in range(PHASES):
        step = (rising[index] - rising[index - 1]) % period
        if abs(step - period / PHASES) > 2 * TOLERANCE * period:
            return False
    return True


def figures(folder):
    log = read_log(folder, ["clock_ghz", "supply_v"])
    clock = log["clock_ghz"]
    if clock <= 0:
        raise MeasureError("clock_ghz must be positive")
    period = 4e-9 / clock
    names = [f"xgen.xlogen.d{phase}" for phase in range(PHASES)]
    time, columns = read_table(folder, "hr_divtoggle.dat", names)
    if time[-1] - time[0] < 4 * period:
        raise MeasureError("hr_divtoggle.dat holds less than four lo periods")
    clean = divides(time, [columns[name] for name in names], period, log["supply_v"])
    return {"toggle_ghz": clock if clean else 0.0}


if __name__ == "__main__":
    sys.exit(main(figures))

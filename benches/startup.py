import sys

import numpy as np

from measure import MeasureError, main, read_log, read_table

LINES = ("vb_cg", "vb_sink", "vb_csn", "vb_csp_drop", "vb_lo")
SUPPLY_THRESHOLD = 1.08
SETTLE_BAND = 0.02
SHORTEST_TAIL = 3e-6
DEAD_FRACTION = 0.1


def settled(time, values):
    # a 1 mV floor keeps a line that ends near 0 V from reading solver noise as exits
    band = max(SETTLE_BAND * abs(values[-1]), 1e-3)
    excess = np.abs(values - values[-1]) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return -np.inf
    index = outside[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def figures(folder):
    nominal = read_log(folder, ["startup_nominal_iref"])["startup_nominal_iref"]
    if nominal <= 0:
        raise MeasureError("startup_nominal_iref must be positive")
    time, columns = read_table(folder, "startup.dat", ["vdd", *LINES, "iref"])

    # at the low-supply corners the ramp ends exactly on the threshold, so reaching it counts
    supply = columns["vdd"]
    reached = np.flatnonzero(supply >= SUPPLY_THRESHOLD * (1 - 1e-6))
    if reached.size == 0:
        raise MeasureError(f"VDD never reaches {SUPPLY_THRESHOLD} V")
    index = reached[0]
    crossing = time[index]
    if index > 0 and supply[index] > supply[index - 1]:
        fraction = (SUPPLY_THRESHOLD - supply[index - 1]) / (supply[index] - supply[index - 1])
        crossing = time[index - 1] + min(fraction, 1.0) * (time[index] - time[index - 1])
    if time[-1] - crossing < SHORTEST_TAIL:
        raise MeasureError(f"the run ends {(time[-1] - crossing) * 1e6:.3g} us after VDD reaches "
                           f"{SUPPLY_THRESHOLD} V, short of {SHORTEST_TAIL * 1e6:g} us")

    # the sign of iref follows the deck's probe, so only its size counts
    if abs(columns["iref"][-1]) < DEAD_FRACTION * nominal:
        return {"startup_us": (time[-1] - crossing) * 1e6, "reference_dead": 1}

    last = max(settled(time, columns[name]) for name in LINES)
    return {"startup_us": max(last - crossing, 0.0) * 1e6, "reference_dead": 0}


if __name__ == "__main__":
    sys.exit(main(figures))

import math
import sys

from measure import MeasureError, check_window, main, read_log, read_table
import numpy as np

# top of the band in which radio regulations limit a receiver's spurious emission
TOP_HZ = 12.75e9

# a harmonic with no power at all reads as this floor rather than minus infinity
FLOOR_DBM = -200.0


def harmonic_phasors(time, values, start, stop, frequency, orders):
    # the window must hold whole periods of the lo, so every harmonic falls on a bin of its own
    inside = np.count_nonzero((time >= start) & (time <= stop))
    periods = (stop - start) * frequency
    points = max(8192, 2 * inside, 4 * round(periods * max(orders)))
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, values))
    return {order: 2.0 * spectrum[round(order * periods)] / points for order in orders}


def figures(folder):
    log = read_log(folder, ["lo_hz", "if_hz", "source_ohm", "window_start_s", "window_stop_s"])
    time, columns = read_table(folder, "emission.dat", ["source_a"])
    lo, intermediate, resistance = log["lo_hz"], log["if_hz"], log["source_ohm"]
    start, stop = log["window_start_s"], log["window_stop_s"]

    # window checks
    if lo <= 0 or intermediate <= 0 or resistance <= 0:
        raise MeasureError("lo_hz, if_hz and source_ohm must be positive")
    check_window(time, start, stop, {"LO": lo, "IF": intermediate})

    orders = range(1, math.floor(TOP_HZ / lo * (1 + 1e-9)) + 1)
    if not orders:
        raise MeasureError(f"no LO harmonic at or below {TOP_HZ:.4g} Hz")
    phasors = harmonic_phasors(time, columns["source_a"], start, stop, lo, orders)

    # power of a peak current into the source resistor
    levels = {}
    for order, phasor in phasors.items():
        watts = abs(phasor) ** 2 * resistance / 2
        levels[order] = max(10 * math.log10(watts / 1e-3), FLOOR_DBM) if watts > 0 else FLOOR_DBM

    worst = max(levels, key=levels.get)
    return {
        **{f"emission_h{order}_dbm": level for order, level in levels.items()},
        "rf_port_emission_dbm": levels[worst],
        "rf_port_emission_order": worst,
    }


if __name__ == "__main__":
    sys.exit(main(figures))

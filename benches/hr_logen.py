import math
import sys

from lowindows import PHASES8, circular_mean, windows8
from measure import MeasureError, crossings, main, read_log, read_table
import numpy as np

PERIODS = 2
STEP_S = 0.25e-12


def degrees(seconds, period):
    return math.remainder(360.0 * seconds / period, 360.0)


def levels(values):
    # plateau levels from a uniform grid, so that the fine steps at the edges do not weigh in
    middle = (values.max() + values.min()) / 2
    return np.median(values[values < middle]), np.median(values[values > middle])


def edge_times(time, values, period):
    bottom, top = levels(values)
    swing = top - bottom
    instants = {}
    for fraction in (0.2, 0.8):
        rising, falling = crossings(time, values, bottom + fraction * swing, 0.05 * swing)
        if rising.size < PERIODS or falling.size < PERIODS:
            raise MeasureError(f"fewer than {PERIODS} edges at {fraction:.0%} of the swing")
        instants[fraction] = (circular_mean(rising, period), circular_mean(falling, period))
    rise = math.remainder(instants[0.8][0] - instants[0.2][0], 2 * math.pi) / (2 * math.pi) * period
    fall = math.remainder(instants[0.2][1] - instants[0.8][1], 2 * math.pi) / (2 * math.pi) * period
    return rise, fall


def read_gates(folder, filename, periods):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError("lo_period_ps must be positive")
    time, columns = read_table(folder, filename, list(PHASES8))
    if time[-1] - time[0] < periods * period:
        raise MeasureError(f"{filename} holds less than {periods} lo periods")
    return period, time, columns


def figures(folder):
    period, time, columns = read_gates(folder, "hr_logen.dat", PERIODS)
    return timing(time, columns, period)[0]


def timing(time, columns, period):
    grid = np.arange(time[0], time[-1], STEP_S)
    columns = {name: np.interp(grid, time, values) for name, values in columns.items()}
    starts, widths = windows8(grid, columns, period)

    results = {}
    for name in PHASES8:
        rise, fall = edge_times(grid, columns[name], period)
        results[f"rise_{name}_ps"] = rise * 1e12
        results[f"fall_{name}_ps"] = fall * 1e12
    results["rise_max_ps"] = max(results[f"rise_{name}_ps"] for name in PHASES8)
    results["fall_max_ps"] = max(results[f"fall_{name}_ps"] for name in PHASES8)

    # window centres against the ideal 45-degree grid, from the handovers at the switch gates
    centre = {name: starts[name] + widths[name] / 2 for name in PHASES8}
    error = {name: degrees(centre[name] - centre[PHASES8[0]] - index * period / 8, period)
             for index, name in enumerate(PHASES8)}
    spacing = [error[name] - error[PHASES8[index - 1]] for index, name in enumerate(PHASES8)]
    results["spacing_error_deg"] = max(abs(step) for step in spacing)
    odd = np.mean([error[name] for name in PHASES8[1::2]])
    even = np.mean([error[name] for name in PHASES8[0::2]])
    results["odd_even_offset_deg"] = odd - even
    results["odd_even_offset_size_deg"] = abs(odd - even)
    results["width_error_deg"] = max(abs(degrees(widths[name] - period / 4, period)) for name in PHASES8)

    results["lo_top_v"] = max(values.max() for values in columns.values())
    results["lo_bottom_v"] = min(values.min() for values in columns.values())
    return results, starts, widths


if __name__ == "__main__":
    sys.exit(main(figures))

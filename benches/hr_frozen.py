import os
import sys

import hr
import hr_logen
import hr_s11
from lowindows import PHASES8
from measure import MeasureError, main

TIMING_PERIODS = 4


def figures(folder):
    period, time, columns = hr_logen.read_gates(folder, "hr_lo.dat", TIMING_PERIODS)

    # the last lo periods of the running circuit
    last = time >= time[-1] - TIMING_PERIODS * period
    results, starts, widths = hr_logen.timing(time[last], {name: values[last] for name, values in columns.items()},
                                              period)

    # windows in the layout that the rejection estimate reads
    with open(os.path.join(folder, "hr_windows.dat"), "w") as handle:
        handle.write("phase_deg start_s width_s\n")
        for index, name in enumerate(PHASES8):
            handle.write(f"{45 * index} {starts[name]:.9e} {widths[name]:.9e}\n")

    return {**results, **hr.figures(folder), **hr_s11.figures(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))

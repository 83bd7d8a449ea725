import math
import os
import sys

from conversion import if_phasor
import hr
from measure import MeasureError, check_window, main, read_log, read_table
import numpy as np

# IF of the tones at f_LO + 20 MHz, 3 f_LO + 30 MHz and 5 f_LO + 40 MHz
TONES = {"wanted": 20e6, "third": 30e6, "fifth": 40e6}
OUTPUTS = ("vi", "vq")
EXPECTED = ("hr3_expected_db", "hr5_expected_db")


def expected(folder):
    printed = read_log(folder, [], optional=EXPECTED)
    if len(printed) == len(EXPECTED):
        return printed["hr3_expected_db"], printed["hr5_expected_db"]
    if printed:
        missing = next(name for name in EXPECTED if name not in printed)
        raise MeasureError(f"{missing} is not printed in run.log")

    # no printed estimate, so the deck's own phase windows and slice gains give it
    if not os.path.exists(os.path.join(folder, hr.WINDOWS)):
        raise MeasureError(f"neither {' nor '.join(EXPECTED)} is printed and there is no {hr.WINDOWS}")
    estimate = hr.figures(folder)
    return estimate["hr3_db"], estimate["hr5_db"]


def lo_average(time, values, period):
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return (integral - np.interp(time - period, time, integral)) / period


def figures(folder):
    log = read_log(folder, ["window_start_s", "window_stop_s", "lo_period_ps"])
    time, columns = read_table(folder, "hr_system.dat", OUTPUTS)
    start, stop = log["window_start_s"], log["window_stop_s"]
    period = log["lo_period_ps"] * 1e-12
    if not 0 < period < min(1 / frequency for frequency in TONES.values()):
        raise MeasureError("lo_period_ps must be positive and shorter than the IF periods")
    check_window(time, start, stop, {f"{frequency / 1e6:g} MHz": frequency for frequency in TONES.values()})
    if time[0] > start - period:
        raise MeasureError("the data must begin at least one LO period before window_start_s")
    hr3_expected, hr5_expected = expected(folder)

    results = {}
    for output in OUTPUTS:
        # average over one LO period first, because the LO ripple falls between the IF bins and its leakage
        # would swamp tones 50 dB under the wanted one. The average scales each tone by its sinc.
        averaged = lo_average(time, columns[output], period)
        amplitude = {}
        for name, frequency in TONES.items():
            droop = np.sinc(frequency * period)
            amplitude[name] = abs(if_phasor(time, averaged, start, stop, frequency)) / droop
        if amplitude["wanted"] == 0:
            raise MeasureError(f"no wanted tone at {output}")
        for name, harmonic in (("third", 3), ("fifth", 5)):
            ratio = amplitude["wanted"] / amplitude[name] if amplitude[name] else math.inf
            results[f"rejection{harmonic}_{output[1]}_db"] = 20 * math.log10(ratio)

    rejection3 = min(results["rejection3_i_db"], results["rejection3_q_db"])
    rejection5 = min(results["rejection5_i_db"], results["rejection5_q_db"])
    return {
        "rejection_db": min(rejection3, rejection5),
        "rejection3_db": rejection3,
        "rejection5_db": rejection5,
        "agreement3_db": abs(rejection3 - hr3_expected),
        "agreement5_db": abs(rejection5 - hr5_expected),
        **results,
    }


if __name__ == "__main__":
    sys.exit(main(figures))

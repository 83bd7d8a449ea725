import math
import sys

from measure import MeasureError, check_window, main, read_log, read_table, wrap_degrees
import numpy as np


def if_phasor(time, values, start, stop, frequency):
    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = max(8192, 2 * inside)
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, values)
    samples -= samples.mean()
    return 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def figures(folder):
    log = read_log(folder, ["rf_incident_v", "if_hz", "window_start_s", "window_stop_s",
                            "supply_v", "idd_avg_a", "iddlo_avg_a"])
    time, columns = read_table(folder, "conversion.dat", ["vi", "vq"])
    incident = log["rf_incident_v"]
    frequency = log["if_hz"]
    start, stop = log["window_start_s"], log["window_stop_s"]

    # window checks
    if incident <= 0 or frequency <= 0:
        raise MeasureError("rf_incident_v and if_hz must be positive")
    check_window(time, start, stop, {"IF": frequency})

    in_phase = if_phasor(time, columns["vi"], start, stop, frequency)
    quadrature = if_phasor(time, columns["vq"], start, stop, frequency)
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise MeasureError("no IF signal at one output")

    # ngspice counts a supply's delivered current as negative
    if log["supply_v"] <= 0:
        raise MeasureError("supply_v must be positive")
    if log["idd_avg_a"] > 0 or log["iddlo_avg_a"] > 0:
        raise MeasureError("a supply absorbs current, so its probe or sign is wrong")
    power_core = -log["idd_avg_a"] * log["supply_v"] * 1e3
    power_lo = -log["iddlo_avg_a"] * log["supply_v"] * 1e3

    gain_i = 20 * math.log10(abs(in_phase) / incident)
    gain_q = 20 * math.log10(abs(quadrature) / incident)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "if_phase_deg": wrap_degrees(math.degrees(np.angle(quadrature / in_phase))),
        "power_mw": power_core + power_lo,
        "power_vdd_mw": power_core,
        "power_vddlo_mw": power_lo,
    }


if __name__ == "__main__":
    sys.exit(main(figures))

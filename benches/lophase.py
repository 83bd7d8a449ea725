import math
import sys

from measure import MeasureError, crossings, main, read_log, read_table, wrap_degrees
import numpy as np

PHASES = ("lo_ip", "lo_qp", "lo_in", "lo_qn")
PERIODS = 4
MIN_SWING = 0.05


def pulses(time, values, period, name):
    top, bottom = values.max(), values.min()
    swing = top - bottom
    if swing < MIN_SWING:
        raise MeasureError(f"{name} swings {swing:.3g} V only")
    rising, falling = crossings(time, values, (top + bottom) / 2, 0.2 * swing)

    starts, ends = [], []
    for index, start in enumerate(rising):
        later = falling[falling > start]
        if later.size and (index + 1 == rising.size or later[0] < rising[index + 1]):
            starts.append(start)
            ends.append(later[0])
    starts, ends = np.array(starts), np.array(ends)

    if starts.size < PERIODS - 1:
        raise MeasureError(f"{name} has {starts.size} whole pulses in the last {PERIODS} periods")
    if np.any(np.abs(np.diff(starts) - period) > 0.1 * period):
        raise MeasureError(f"{name} does not repeat at the LO period")
    centre = np.angle(np.mean(np.exp(2j * math.pi * (starts + ends) / 2 / period)))
    return centre, ends - starts, swing


def midway(first, second):
    return first + math.remainder(second - first, 2 * math.pi) / 2


def last_periods(folder, filename, names):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if period <= 0:
        raise MeasureError("lo_period_ps must be positive")
    time, columns = read_table(folder, filename, names)

    start = time[-1] - PERIODS * period
    if start < time[0]:
        raise MeasureError(f"{filename} holds less than {PERIODS} LO periods")
    first = max(np.searchsorted(time, start) - 1, 0)
    return period, time[first:], {name: values[first:] for name, values in columns.items()}


def figures(folder):
    period, time, columns = last_periods(folder, "lophase.dat", PHASES)

    centre, width, swing = {}, {}, {}
    for name in PHASES:
        centre[name], width[name], swing[name] = pulses(time, columns[name], period, name)

    # pulse centres
    phase_i = midway(centre["lo_ip"], centre["lo_in"] - math.pi)
    phase_q = midway(centre["lo_qp"], centre["lo_qn"] - math.pi)
    centre_error = wrap_degrees(math.degrees(phase_q - phase_i) - 90)
    skews = [wrap_degrees(math.degrees(centre[negative] - centre[positive]) - 180)
             for positive, negative in (("lo_ip", "lo_in"), ("lo_qp", "lo_qn"))]

    # crossovers of each phase with the next
    handovers = []
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % 4]
        band = 0.25 * min(swing[name], swing[following])
        instants, _ = crossings(time, columns[following] - columns[name], 0.0, band)
        if instants.size == 0:
            raise MeasureError(f"no crossover from {name} to {following}")
        handovers.append(instants)
    deviations = []
    for index, instants in enumerate(handovers):
        following = handovers[(index + 1) % 4]
        intervals = [following[following > instant][0] - instant for instant in instants
                     if np.any(following > instant)]
        intervals = [interval for interval in intervals if interval < period]
        if not intervals:
            raise MeasureError(f"no crossover interval after {PHASES[index]}")
        deviations.append(wrap_degrees(360 * np.mean(intervals) / period - 90))
    crossover_error = max(abs(deviation) for deviation in deviations)

    # conversion gain follows sin(pi w / T)
    width_i = np.mean(np.concatenate([width["lo_ip"], width["lo_in"]]))
    width_q = np.mean(np.concatenate([width["lo_qp"], width["lo_qn"]]))
    if not 0 < width_i < period or not 0 < width_q < period:
        raise MeasureError("a pulse is wider than the LO period")
    gain_ratio = math.sin(math.pi * width_q / period) / math.sin(math.pi * width_i / period)

    return {
        "phase_error_deg": max(abs(centre_error), crossover_error),
        "centre_error_deg": centre_error,
        "crossover_error_deg": crossover_error,
        "duty_skew_deg": max(abs(skew) for skew in skews),
        "pulse_gain_ratio_db": 20 * math.log10(gain_ratio),
    }


if __name__ == "__main__":
    sys.exit(main(figures))

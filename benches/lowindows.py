import math

from measure import MeasureError, crossings
import numpy as np

PHASES8 = ("lo_0", "lo_45", "lo_90", "lo_135", "lo_180", "lo_225", "lo_270", "lo_315")


def circular_mean(instants, period):
    return np.angle(np.mean(np.exp(2j * math.pi * np.asarray(instants) / period)))


def handover_windows(time, columns, period, step):
    # each phase opens at the handover from the phase step places before it and closes at the handover to
    # the phase step places after it, each handover averaged on the circle of the lo period
    names = list(columns)
    handover = []
    for index, name in enumerate(names):
        following = names[(index + step) % len(names)]
        swing = min(np.ptp(columns[name]), np.ptp(columns[following]))
        if swing < 0.05:
            raise MeasureError(f"{name} or {following} does not swing")
        instants, _ = crossings(time, columns[following] - columns[name], 0.0, 0.25 * swing)
        if instants.size < 2:
            raise MeasureError(f"fewer than two handovers from {name} to {following}")
        handover.append(circular_mean(instants, period))

    starts, widths = {}, {}
    for index, name in enumerate(names):
        opens = handover[(index - step) % len(names)]
        closes = handover[index]
        starts[name] = (opens / (2 * math.pi)) % 1.0 * period
        widths[name] = ((closes - opens) / (2 * math.pi)) % 1.0 * period
    return starts, widths


def windows8(time, columns, period):
    # the phase 90 degrees before and after each one drives the same quad pin pair of another slice
    names = list(columns)
    if len(names) != 8:
        raise MeasureError("eight lo phases are needed, in the order lo_0 lo_45 ... lo_315")
    starts, widths = handover_windows(time, columns, period, 2)

    for first in (0, 1):
        total = sum(widths[name] for name in names[first::2])
        if abs(total - period) > 1e-3 * period:
            raise MeasureError(f"the windows of {names[first]} and its set add up to {total / period:.4f} lo periods")

    # every phase must open between 0 and 90 degrees after the one before it
    for index, name in enumerate(names):
        step = (starts[name] - starts[names[index - 1]]) % period
        if not 0 < step < period / 4:
            raise MeasureError(f"{name} opens {360 * step / period:.1f} degrees after {names[index - 1]}")
    return starts, widths

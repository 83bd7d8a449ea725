import cmath
import math
import os
import sys

from measure import MeasureError, main, read_log, read_rows

PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
HARMONICS = (1, 3, 5)
WINDOWS = "hr_windows.dat"
WINDOW_COLUMNS = ("phase_deg", "start_s", "width_s")

# the LO phase on each switch of each slice's quad
SLICES = {
    "a": {"ip": 315, "qp": 45, "in": 135, "qn": 225},
    "b": {"ip": 0, "qp": 90, "in": 180, "qn": 270},
    "c": {"ip": 45, "qp": 135, "in": 225, "qn": 315},
}
OUTPUTS = {"i": ("ip", "in"), "q": ("qp", "qn")}


def coefficient(window, period, harmonic):
    start, width = window
    centre = (start + width / 2) / period
    return cmath.exp(-2j * math.pi * harmonic * centre) * math.sin(math.pi * harmonic * width / period) / (
        math.pi * harmonic)


def check(windows, gains, period):
    if not math.isfinite(period) or period <= 0:
        raise MeasureError("the LO period must be positive")
    for phase in PHASES:
        if phase not in windows:
            raise MeasureError(f"no window for lo_{phase}")
        start, width = windows[phase]
        if not math.isfinite(start) or not math.isfinite(width):
            raise MeasureError(f"the window of lo_{phase} is not finite")
        if not 0 < width < period:
            raise MeasureError(f"lo_{phase} is {width:.4g} s wide, not inside the LO period {period:.4g} s")
    for name in SLICES:
        for output in OUTPUTS:
            gain = gains.get(name, {}).get(output)
            if gain is None:
                raise MeasureError(f"no gain of slice {name} into {output}")
            if not cmath.isfinite(gain):
                raise MeasureError(f"the gain of slice {name} into {output} is not finite")


def rejection(windows, gains, period):
    check(windows, gains, period)

    figures = {}
    for output, (positive, negative) in OUTPUTS.items():
        harmonic = {}
        for n in HARMONICS:
            total = 0j
            for name, switches in SLICES.items():
                switching = (coefficient(windows[switches[positive]], period, n)
                             - coefficient(windows[switches[negative]], period, n))
                # the output at n f_LO + f_IF takes the gain times the conjugate coefficient, so a slice whose
                # RF current and LO are late by the same time converts as if neither were
                total += gains[name][output] * switching.conjugate()
            harmonic[n] = abs(total)
        if harmonic[1] == 0:
            raise MeasureError(f"the {output.upper()} output has no fundamental")
        for n in HARMONICS[1:]:
            ratio = harmonic[1] / harmonic[n] if harmonic[n] else math.inf
            figures[f"hr{n}_{output}_db"] = 20 * math.log10(ratio)

    return {
        "hr3_db": min(figures["hr3_i_db"], figures["hr3_q_db"]),
        "hr5_db": min(figures["hr5_i_db"], figures["hr5_q_db"]),
        **figures,
    }


def read_windows(folder):
    path = os.path.join(folder, WINDOWS)
    header, rows = read_rows(path)
    if rows.size == 0:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    for name in WINDOW_COLUMNS:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
    phase, start, width = (rows[:, header.index(name)] for name in WINDOW_COLUMNS)

    windows = {}
    for angle, begin, length in zip(phase, start, width):
        if angle not in PHASES:
            raise MeasureError(f"{path}: {angle:g} is not one of the eight phases")
        if int(angle) in windows:
            raise MeasureError(f"{path}: lo_{angle:g} appears twice")
        windows[int(angle)] = (float(begin), float(length))
    return windows


def read_gains(folder):
    names = [f"gain_{name}_{output}_{part}" for name in SLICES for output in OUTPUTS for part in ("re", "im")]
    log = read_log(folder, names)
    return {name: {output: complex(log[f"gain_{name}_{output}_re"], log[f"gain_{name}_{output}_im"])
                   for output in OUTPUTS} for name in SLICES}


def figures(folder):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    return rejection(read_windows(folder), read_gains(folder), period)


if __name__ == "__main__":
    sys.exit(main(figures))

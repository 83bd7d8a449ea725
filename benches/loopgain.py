import math
import os
import sys

from measure import MeasureError, main, read_rows
import numpy as np

COLUMNS = ["vx_re", "vx_im", "vy_re", "vy_im", "ip_re", "ip_im"]


def loop_gain(vx, vy, ip):
    # voltage injection gives -vy/vx, current injection the probe current over the rest of the unit source
    voltage_ratio = -vy / vx
    current_ratio = ip / (1 - ip)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no unity crossing above it")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain stays above unity over the whole sweep")
    k = below[0]

    # interpolate on log frequency and log magnitude
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    unity = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 20 * math.log10(magnitude[0]), unity, 180 + phase_at_unity


def figures(folder):
    path = os.path.join(folder, "loopgain.dat")
    header, rows = read_rows(path)
    if header[:1] != ["frequency"] or any(name not in header for name in COLUMNS):
        raise MeasureError(f"{path}: columns {header}, not frequency and {COLUMNS}")
    if rows.shape[0] < 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: no whole, finite data")
    frequency = rows[:, 0]
    columns = {name: rows[:, header.index(name)] for name in COLUMNS}
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loopgain.dat frequencies are not positive and rising")
    vx = columns["vx_re"] + 1j * columns["vx_im"]
    vy = columns["vy_re"] + 1j * columns["vy_im"]
    ip = columns["ip_re"] + 1j * columns["ip_im"]
    if np.any(vx == 0) or np.any(ip == 1):
        raise MeasureError("an injection left the break point unchanged")
    dc_gain_db, unity_hz, margin_deg = margins(frequency, loop_gain(vx, vy, ip))
    return {"loop_gain_db": dc_gain_db, "unity_gain_hz": unity_hz, "phase_margin_deg": margin_deg}


if __name__ == "__main__":
    sys.exit(main(figures))

import numpy as np
import pytest

import lodrive
from measure import MeasureError

PERIOD = 1 / 2.4e9
PS = 1e-12
STEP = 1 * PS


def drivers(tops=None, glitches=(), periods=6):
    # each driver pulses in its own quarter, with glitches (name, level) in the opposite quarter
    tops = tops or {}
    time = np.arange(0, periods * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    columns = {}
    for index, name in enumerate(lodrive.DRIVERS):
        start = index / 4
        values = np.where((phase >= start) & (phase < start + 0.25), tops.get(name, 1.0), 0.0)
        for glitched, level in glitches:
            if glitched == name:
                centre = (start + 0.125 + 0.5) % 1.0
                values = np.where(np.abs(((phase - centre + 0.5) % 1.0) - 0.5) < 0.02, level, values)
        columns[name] = values
    return time, columns


def write(run, time, columns):
    run.table("lodrive.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS)


def test_clean_drivers(run):
    write(run, *drivers())
    figures = lodrive.figures(str(run.path))
    assert figures["drive_top_min_v"] == pytest.approx(1.0)
    assert figures["drive_deselected_max_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("glitches", [
    (("d_ip", 0.3), ("d_qn", 0.1)),
    (("d_ip", 0.1), ("d_qn", 0.3)),
])
def test_highest_deselected_level_in_both_orders(run, glitches):
    write(run, *drivers(glitches=glitches))
    assert lodrive.figures(str(run.path))["drive_deselected_max_v"] == pytest.approx(0.3)


def test_glitch_next_to_the_pulse_is_not_the_deselected_window(run):
    time, columns = drivers()
    phase = (time / PERIOD) % 1.0
    columns["d_qp"] = np.where((phase > 0.55) & (phase < 0.57), 0.4, columns["d_qp"])
    write(run, time, columns)
    assert lodrive.figures(str(run.path))["drive_deselected_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_lowest_top(run):
    write(run, *drivers(tops={"d_qp": 0.9, "d_in": 0.95}))
    assert lodrive.figures(str(run.path))["drive_top_min_v"] == pytest.approx(0.9)


def test_driver_at_the_clock_rate_fails(run):
    time, columns = drivers()
    phase = (time / PERIOD) % 1.0
    columns["d_ip"] = np.where((phase % 0.5) < 0.25, 1.0, 0.0)
    write(run, time, columns)
    with pytest.raises(MeasureError):
        lodrive.figures(str(run.path))


def test_missing_column_fails(run):
    time, columns = drivers()
    del columns["d_qn"]
    write(run, time, columns)
    with pytest.raises(MeasureError):
        lodrive.figures(str(run.path))


def test_missing_file_fails(run):
    run.log(lo_period_ps=PERIOD / PS)
    with pytest.raises(MeasureError):
        lodrive.figures(str(run.path))

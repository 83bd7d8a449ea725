import math

import numpy as np
import pytest

from lowindows import PHASES8, windows8
from measure import MeasureError

PERIOD = 1 / 1.2e9
PS = 1e-12
EDGE = 30 * PS


def trapezoids(time, rises, width=PERIOD / 4):
    level = np.zeros_like(time)
    for n in range(-2, int(time[-1] / PERIOD) + 3):
        for rise in rises:
            start = rise + n * PERIOD
            level += np.clip((time - start) / EDGE + 0.5, 0, 1) - np.clip((time - start - width) / EDGE + 0.5, 0, 1)
    return 0.33 + 1.0 * level


def phases(delays=None, rise_delays=None):
    # 50% rise of lo_k at k T/8, moved by a delay of the whole pulse or of its rise alone
    time = np.arange(0.0, 4 * PERIOD, 0.5 * PS)
    columns = {}
    for index, name in enumerate(PHASES8):
        rise = index * PERIOD / 8 + (delays or {}).get(name, 0.0)
        late = (rise_delays or {}).get(name, 0.0)
        columns[name] = trapezoids(time, [rise + late], PERIOD / 4 - late)
    return time, columns


def offset(start, index):
    return math.remainder(start - index * PERIOD / 8, PERIOD)


def test_ideal_phases_open_every_45_degrees_for_a_quarter_period():
    starts, widths = windows8(*phases(), PERIOD)
    for index, name in enumerate(PHASES8):
        assert offset(starts[name], index) == pytest.approx(0.0, abs=0.05 * PS)
        assert widths[name] == pytest.approx(PERIOD / 4, abs=0.05 * PS)


@pytest.mark.parametrize("delay", [2 * PS, -2 * PS])
def test_odd_set_delay_moves_only_odd_starts(delay):
    delays = {name: delay for name in PHASES8[1::2]}
    starts, widths = windows8(*phases(delays), PERIOD)
    for index, name in enumerate(PHASES8):
        assert offset(starts[name], index) == pytest.approx(delay if index % 2 else 0.0, abs=0.05 * PS)
        assert widths[name] == pytest.approx(PERIOD / 4, abs=0.05 * PS)


def test_late_rise_moves_the_handover_by_half():
    # lo_90 rising 4 ps late crosses the falling lo_0 2 ps later
    starts, widths = windows8(*phases(rise_delays={"lo_90": 4 * PS}), PERIOD)
    assert offset(starts["lo_90"], 2) == pytest.approx(2 * PS, abs=0.1 * PS)
    assert widths["lo_0"] == pytest.approx(PERIOD / 4 + 2 * PS, abs=0.1 * PS)
    assert widths["lo_90"] == pytest.approx(PERIOD / 4 - 2 * PS, abs=0.1 * PS)
    assert offset(starts["lo_45"], 1) == pytest.approx(0.0, abs=0.05 * PS)


def test_seven_phases_fail():
    time, columns = phases()
    del columns["lo_315"]
    with pytest.raises(MeasureError):
        windows8(time, columns, PERIOD)


def test_flat_phase_fails():
    time, columns = phases()
    columns["lo_135"] = np.full_like(time, 0.33)
    with pytest.raises(MeasureError):
        windows8(time, columns, PERIOD)


def test_swapped_phases_fail():
    time, columns = phases()
    order = ["lo_0", "lo_90", "lo_45", "lo_135", "lo_180", "lo_225", "lo_270", "lo_315"]
    with pytest.raises(MeasureError, match="opens"):
        windows8(time, {name: columns[name] for name in order}, PERIOD)

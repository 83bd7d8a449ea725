import numpy as np
import pytest

import hr_divtoggle
from measure import MeasureError

CLOCK = 5.3e9
PERIOD = 4 / CLOCK
PS = 1e-12
STOP = 8 * PERIOD


def pulses(time, rises, width=PERIOD / 4, edge=25 * PS):
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 1.08 * level


def write_run(run, step=PERIOD, order=None, stop_phase=None):
    time = run.uneven_time(STOP, 2 * PS)
    rank = order or list(range(8))
    columns = {}
    for phase in range(8):
        rises = np.arange(0.2e-9 + rank[phase] * PERIOD / 8, STOP, step)
        if phase == stop_phase:
            rises = rises[rises < STOP / 2]
        columns[f"xgen.xlogen.d{phase}"] = pulses(time, rises)
    run.table("hr_divtoggle.dat", time, columns)
    run.log(clock_ghz=CLOCK / 1e9, supply_v=1.08)


def test_clean_division_reads_the_clock(run):
    write_run(run)
    assert hr_divtoggle.figures(str(run.path))["toggle_ghz"] == pytest.approx(5.3)


def test_division_by_two_reads_zero(run):
    write_run(run, step=PERIOD / 2)
    assert hr_divtoggle.figures(str(run.path))["toggle_ghz"] == 0.0


def test_phase_that_stops_reads_zero(run):
    write_run(run, stop_phase=5)
    assert hr_divtoggle.figures(str(run.path))["toggle_ghz"] == 0.0


def test_phases_out_of_order_read_zero(run):
    write_run(run, order=[0, 2, 1, 3, 4, 5, 6, 7])
    assert hr_divtoggle.figures(str(run.path))["toggle_ghz"] == 0.0


def test_missing_supply_fails(run):
    write_run(run)
    (run.path / "run.log").write_text("clock_ghz = 5.3\n")
    with pytest.raises(MeasureError):
        hr_divtoggle.figures(str(run.path))

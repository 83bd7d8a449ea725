import numpy as np
import pytest

import divstart
from measure import MeasureError

PERIOD = 1 / 2.4e9
PS = 1e-12
NS = 1e-9
STOP = 8 * NS


def pulses(time, rises, width=PERIOD / 4, edge=30 * PS):
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 0.3 + 1.0 * level


def write_run(run, starts=None, spacing=None):
    # each case divides from its start time, with pulses on QP a quarter period after IP
    time = run.uneven_time(STOP, 2 * PS)
    columns = {}
    for case in divstart.CASES:
        start = (starts or {}).get(case, 0.5 * NS)
        step = (spacing or {}).get(case, PERIOD)
        rises = np.arange(start, STOP, step)
        columns[f"v(ip_{case})"] = pulses(time, rises)
        columns[f"v(qp_{case})"] = pulses(time, rises + step / 4)
    run.table("divstart.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS)


def test_third_pulse_of_a_dividing_start(run):
    # the third qp pulse, a quarter period after the third ip pulse, ends the start
    write_run(run)
    figures = divstart.figures(str(run.path))
    assert figures["divstart_ns"] == pytest.approx(0.5 + 2.25 * PERIOD / NS, abs=0.01)


def test_latest_case_sets_the_figure_in_both_orders(run):
    write_run(run, starts={"iq": 1.0 * NS, "mid": 2.0 * NS})
    assert divstart.figures(str(run.path))["divstart_ns"] == pytest.approx(2.0 + 2.25 * PERIOD / NS, abs=0.01)
    write_run(run, starts={"iq": 2.0 * NS, "mid": 1.0 * NS})
    figures = divstart.figures(str(run.path))
    assert figures["divstart_ns"] == pytest.approx(2.0 + 2.25 * PERIOD / NS, abs=0.01)
    assert figures["divstart_mid_ns"] == pytest.approx(1.0 + 2.25 * PERIOD / NS, abs=0.01)


def test_pulses_every_clock_period_read_the_run_length(run):
    write_run(run, spacing={"high": PERIOD / 2})
    figures = divstart.figures(str(run.path))
    assert figures["divstart_high_ns"] == pytest.approx(STOP / NS, abs=0.01)
    assert figures["divstart_ns"] == pytest.approx(STOP / NS, abs=0.01)


def test_late_wrong_spacing_moves_the_start(run):
    # pulses at the clock period up to 3 ns, then at the lo period
    time = run.uneven_time(STOP, 2 * PS)
    wrong = np.arange(0.5 * NS, 3 * NS, PERIOD / 2)
    right = np.arange(wrong[-1] + PERIOD, STOP, PERIOD)
    rises = np.concatenate([wrong, right])
    columns = {}
    for case in divstart.CASES:
        columns[f"v(ip_{case})"] = pulses(time, rises)
        columns[f"v(qp_{case})"] = pulses(time, rises + PERIOD / 4)
    run.table("divstart.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS)
    assert divstart.figures(str(run.path))["divstart_ns"] == pytest.approx((right[1] + PERIOD / 4) / NS, abs=0.01)


def test_pulses_that_stop_read_the_run_length(run):
    time = run.uneven_time(STOP, 2 * PS)
    columns = {}
    for case in divstart.CASES:
        rises = np.arange(0.5 * NS, STOP if case != "low" else 4 * NS, PERIOD)
        columns[f"v(ip_{case})"] = pulses(time, rises)
        columns[f"v(qp_{case})"] = pulses(time, rises + PERIOD / 4)
    run.table("divstart.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS)
    assert divstart.figures(str(run.path))["divstart_low_ns"] == pytest.approx(STOP / NS, abs=0.01)


def test_missing_column_fails(run):
    write_run(run)
    text = (run.path / "divstart.dat").read_text().replace("v(qp_mid)", "v(qp_xxx)")
    (run.path / "divstart.dat").write_text(text)
    with pytest.raises(MeasureError):
        divstart.figures(str(run.path))


def test_missing_period_fails(run):
    write_run(run)
    (run.path / "run.log").write_text("no figures here\n")
    with pytest.raises(MeasureError):
        divstart.figures(str(run.path))


def test_missing_file_fails_from_the_command_line(run):
    run.log(lo_period_ps=PERIOD / PS)
    result, figures = run.script("divstart")
    assert result.returncode != 0
    assert not figures

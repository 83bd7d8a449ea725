import numpy as np
import pytest

import hr_divstart
from measure import MeasureError

PERIOD = 1 / 1.2e9
PS = 1e-12
NS = 1e-9
STOP = 6 * NS


def pulses(time, rises, width=PERIOD / 4, edge=30 * PS):
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 1.2 * level


def write_run(run, starts=None, spacing=None, order=None):
    # each case divides from its start, phase k rising k T/8 after phase 0
    time = run.uneven_time(STOP, 2 * PS)
    columns = {}
    for case in hr_divstart.CASES:
        start = (starts or {}).get(case, 0.5 * NS)
        step = (spacing or {}).get(case, PERIOD)
        rank = (order or {}).get(case, list(range(8)))
        for phase in range(8):
            rises = np.arange(start + rank[phase] * PERIOD / 8, STOP, step)
            columns[f"x{case}.xlogen.d{phase}"] = pulses(time, rises)
    run.table("hr_divstart.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS)


def test_third_pulse_of_the_last_phase(run):
    write_run(run)
    figures = hr_divstart.figures(str(run.path))
    assert figures["divstart_ns"] == pytest.approx(0.5 + (2 + 7 / 8) * PERIOD / NS, abs=0.01)


def test_latest_case_sets_the_figure_in_both_orders(run):
    write_run(run, starts={"empty": 1.0 * NS, "mid": 2.0 * NS})
    assert hr_divstart.figures(str(run.path))["divstart_ns"] == pytest.approx(2.0 + 2.875 * PERIOD / NS, abs=0.01)
    write_run(run, starts={"empty": 2.0 * NS, "mid": 1.0 * NS})
    figures = hr_divstart.figures(str(run.path))
    assert figures["divstart_ns"] == pytest.approx(2.0 + 2.875 * PERIOD / NS, abs=0.01)
    assert figures["divstart_mid_ns"] == pytest.approx(1.0 + 2.875 * PERIOD / NS, abs=0.01)


def test_two_tokens_read_the_run_length(run):
    write_run(run, spacing={"twohot": PERIOD / 2})
    figures = hr_divstart.figures(str(run.path))
    assert figures["divstart_twohot_ns"] == pytest.approx(STOP / NS, abs=0.01)
    assert figures["divstart_ns"] == pytest.approx(STOP / NS, abs=0.01)


def test_phases_out_of_order_read_the_run_length(run):
    write_run(run, order={"full": [0, 1, 2, 4, 3, 5, 6, 7]})
    assert hr_divstart.figures(str(run.path))["divstart_full_ns"] == pytest.approx(STOP / NS, abs=0.01)


def test_missing_column_fails(run):
    write_run(run)
    text = (run.path / "hr_divstart.dat").read_text().replace("xequal.xlogen.d3", "xequal.xlogen.q3")
    (run.path / "hr_divstart.dat").write_text(text)
    with pytest.raises(MeasureError):
        hr_divstart.figures(str(run.path))


def test_missing_file_fails_from_the_command_line(run):
    run.log(lo_period_ps=PERIOD / PS)
    result, figures = run.script("hr_divstart")
    assert result.returncode != 0
    assert not figures

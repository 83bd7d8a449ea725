import numpy as np
import pytest

import hr_logen
from lowindows import PHASES8
from measure import MeasureError

PERIOD = 1 / 1.2e9
PS = 1e-12
EDGE = 30 * PS


def write_run(run, delays=None, top=1.33, bottom=0.33):
    # trapezoids with 30 ps edges, lo_k rising at k T/8 plus its delay
    time = run.uneven_time(4 * PERIOD, 1 * PS)
    columns = {}
    for index, name in enumerate(PHASES8):
        rise = index * PERIOD / 8 + (delays or {}).get(name, 0.0)
        level = np.zeros_like(time)
        for n in range(-2, 7):
            start = rise + n * PERIOD
            level += np.clip((time - start) / EDGE + 0.5, 0, 1)
            level -= np.clip((time - start - PERIOD / 4) / EDGE + 0.5, 0, 1)
        columns[name] = bottom + (top - bottom) * level
    run.table("hr_logen.dat", time, columns)
    run.log(lo_period_ps=PERIOD / PS, power_mw=17.0)


def test_ideal_phases(run):
    write_run(run)
    figures = hr_logen.figures(str(run.path))
    assert figures["spacing_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["odd_even_offset_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["width_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["lo_top_v"] == pytest.approx(1.33, abs=1e-6)
    assert figures["lo_bottom_v"] == pytest.approx(0.33, abs=1e-6)


def test_edge_times_are_20_to_80_percent(run):
    # a linear 30 ps edge spends 18 ps between 20% and 80%
    write_run(run)
    figures = hr_logen.figures(str(run.path))
    for name in PHASES8:
        assert figures[f"rise_{name}_ps"] == pytest.approx(18.0, abs=0.3)
        assert figures[f"fall_{name}_ps"] == pytest.approx(18.0, abs=0.3)


@pytest.mark.parametrize("delay, sign", [(2 * PS, 1), (-2 * PS, -1)])
def test_odd_delay_reads_as_offset_with_its_sign(run, delay, sign):
    # 2 ps of 833 ps is 0.864 degrees
    write_run(run, {name: delay for name in PHASES8[1::2]})
    figures = hr_logen.figures(str(run.path))
    assert figures["odd_even_offset_deg"] == pytest.approx(sign * 0.864, abs=0.01)
    assert figures["odd_even_offset_size_deg"] == pytest.approx(0.864, abs=0.01)
    assert figures["spacing_error_deg"] == pytest.approx(0.864, abs=0.01)


def test_one_late_phase_moves_its_handovers_by_half(run):
    # lo_135 4 ps late moves its window centre 2 ps and those of lo_45 and lo_225 1 ps each
    write_run(run, {"lo_135": 4 * PS})
    figures = hr_logen.figures(str(run.path))
    assert figures["spacing_error_deg"] == pytest.approx(0.864, abs=0.01)
    assert figures["odd_even_offset_deg"] == pytest.approx(0.432, abs=0.01)


def test_missing_phase_fails(run):
    write_run(run)
    text = (run.path / "hr_logen.dat").read_text().replace("lo_225", "lo_999")
    (run.path / "hr_logen.dat").write_text(text)
    with pytest.raises(MeasureError):
        hr_logen.figures(str(run.path))


def test_missing_period_fails(run):
    write_run(run)
    (run.path / "run.log").write_text("nothing printed\n")
    with pytest.raises(MeasureError):
        hr_logen.figures(str(run.path))


def test_missing_file_fails_from_the_command_line(run):
    run.log(lo_period_ps=PERIOD / PS)
    result, figures = run.script("hr_logen")
    assert result.returncode != 0
    assert not figures

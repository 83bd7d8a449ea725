import pytest

import lophase
from measure import MeasureError

PERIOD = 1 / 2.4e9
PS = 1e-12


def nominal():
    return {"lo_ip": [0.0, PERIOD / 4], "lo_qp": [PERIOD / 4, PERIOD / 2],
            "lo_in": [PERIOD / 2, 3 * PERIOD / 4], "lo_qn": [3 * PERIOD / 4, PERIOD]}


def shifted(edges, names, rise, fall=None):
    fall = rise if fall is None else fall
    return {name: [start + rise, stop + fall] if name in names else [start, stop]
            for name, (start, stop) in edges.items()}


def write_run(run, edges, period=PERIOD, periods=7, dead_periods=0, names=None):
    run.lo_phases(edges, period, periods, dead_periods, names=names)
    run.log(lo_period_ps=period / PS)


def test_nominal_phases_read_zero(run):
    write_run(run, nominal(), dead_periods=2)
    figures = lophase.figures(str(run.path))
    for name in ("phase_error_deg", "centre_error_deg", "crossover_error_deg", "duty_skew_deg",
                 "pulse_gain_ratio_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.01), name


def test_rise_fall_skew_is_no_phase_error(run):
    write_run(run, shifted(nominal(), ("lo_ip", "lo_qp", "lo_in", "lo_qn"), 4 * PS, 0.0))
    figures = lophase.figures(str(run.path))
    assert figures["centre_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("names, delay, sign", [
    (("lo_qp", "lo_qn"), 3.47 * PS, 1),
    (("lo_qp", "lo_qn"), -3.47 * PS, -1),
    (("lo_ip", "lo_in"), 3.47 * PS, -1),
])
def test_quadrature_delay(run, names, delay, sign):
    write_run(run, shifted(nominal(), names, delay))
    figures = lophase.figures(str(run.path))
    assert figures["centre_error_deg"] == pytest.approx(sign * 3.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["crossover_error_deg"] == pytest.approx(0.0, abs=0.01)


def test_q_centred_82_degrees_after_i(run):
    write_run(run, shifted(nominal(), ("lo_qp", "lo_qn"), -8 / 360 * PERIOD))
    figures = lophase.figures(str(run.path))
    assert figures["phase_error_deg"] == pytest.approx(8.0, abs=0.01)
    assert figures["centre_error_deg"] == pytest.approx(-8.0, abs=0.01)


def test_swapped_order_reads_180(run):
    edges = nominal()
    edges["lo_qp"], edges["lo_qn"] = edges["lo_qn"], edges["lo_qp"]
    write_run(run, edges)
    assert lophase.figures(str(run.path))["phase_error_deg"] == pytest.approx(180.0, abs=0.01)


def test_late_q_latch_shows_at_the_crossovers(run):
    period = 416.7 * PS
    late = 8 * PS
    edges = {"lo_ip": [period / 4 + late, period / 2], "lo_qp": [period / 2, 3 * period / 4 + late],
             "lo_in": [3 * period / 4 + late, period], "lo_qn": [period, 5 * period / 4 + late]}
    write_run(run, edges, period=period)
    figures = lophase.figures(str(run.path))
    assert figures["centre_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["crossover_error_deg"] == pytest.approx(8 / 416.7 * 360, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(6.91, abs=0.02)
    assert figures["pulse_gain_ratio_db"] == pytest.approx(1.05, abs=0.01)


@pytest.mark.parametrize("name", ["lo_ip", "lo_qn"])
def test_duty_skew_is_printed_apart(run, name):
    write_run(run, shifted(nominal(), (name,), 5 * PS))
    figures = lophase.figures(str(run.path))
    assert figures["duty_skew_deg"] == pytest.approx(5 * PS / PERIOD * 360, abs=0.01)
    assert abs(figures["centre_error_deg"]) == pytest.approx(2.5 * PS / PERIOD * 360, abs=0.01)


def test_garbled_row_fails(run):
    write_run(run, nominal())
    lines = (run.path / "lophase.dat").read_text().splitlines()
    lines[300] = lines[300][:40]
    (run.path / "lophase.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        lophase.figures(str(run.path))


def test_missing_phase_fails(run):
    edges = nominal()
    del edges["lo_qn"]
    write_run(run, edges)
    with pytest.raises(MeasureError, match="lo_qn"):
        lophase.figures(str(run.path))


def test_short_file_fails(run):
    write_run(run, nominal(), periods=3)
    with pytest.raises(MeasureError, match="less than"):
        lophase.figures(str(run.path))


def test_flat_phase_fails(run):
    write_run(run, nominal(), dead_periods=8)
    with pytest.raises(MeasureError, match="swings"):
        lophase.figures(str(run.path))


def test_wrong_period_fails(run):
    write_run(run, nominal(), period=2 * PERIOD, periods=4)
    run.log(lo_period_ps=PERIOD / PS)
    with pytest.raises(MeasureError):
        lophase.figures(str(run.path))


def test_script_reads_voltage_names(run):
    write_run(run, shifted(nominal(), ("lo_qp", "lo_qn"), 3.47 * PS),
              names={name: f"v({name})" for name in nominal()})
    result, figures = run.script("lophase")
    assert result.returncode == 0, result.stderr
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.01)


def test_script_fails_on_a_missing_file(run):
    run.log(lo_period_ps=416.7)
    result, figures = run.script("lophase")
    assert result.returncode != 0 and not figures and "lophase.dat" in result.stderr

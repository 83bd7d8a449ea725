import math

import pytest

import imbalance
from measure import MeasureError


def test_equal_paths_read_zero(run):
    run.log(gain_ip=8.0, gain_in=8.2, gain_qp=8.2, gain_qn=8.0, pulse_gain_ratio_db=0.0)
    figures = imbalance.figures(str(run.path))
    assert figures["gain_imbalance_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["imbalance_pulse_db"] == 0.0


@pytest.mark.parametrize("gain_i, gain_q, ac_part", [(4.0, 8.0, 6.0206), (8.0, 4.0, -6.0206)])
def test_factor_of_two_in_both_orders(run, gain_i, gain_q, ac_part):
    run.log(gain_ip=gain_i * 1.1, gain_in=gain_i * 0.9, gain_qp=gain_q * 0.95, gain_qn=gain_q * 1.05,
            pulse_gain_ratio_db=0.0)
    figures = imbalance.figures(str(run.path))
    assert figures["imbalance_ac_db"] == pytest.approx(ac_part, abs=1e-3)
    assert figures["gain_imbalance_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("pulse_part, expected", [(0.3, 0.6), (-0.3, 0.0), (-0.9, 0.6)])
def test_pulse_ratio_adds_to_the_ac_part(run, pulse_part, expected):
    gain_q = 8.0 * 10 ** (0.3 / 20)
    run.log(gain_ip=8.0, gain_in=8.0, gain_qp=gain_q, gain_qn=gain_q, pulse_gain_ratio_db=pulse_part)
    figures = imbalance.figures(str(run.path))
    assert figures["imbalance_ac_db"] == pytest.approx(0.3, abs=1e-4)
    assert figures["imbalance_pulse_db"] == pytest.approx(pulse_part, abs=1e-6)
    assert figures["gain_imbalance_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name", ["gain_ip", "gain_in", "gain_qp", "gain_qn"])
def test_missing_gain_fails(run, name):
    values = {"gain_ip": 8.0, "gain_in": 8.0, "gain_qp": 8.0, "gain_qn": 8.0, "pulse_gain_ratio_db": 0.0}
    del values[name]
    run.log(**values)
    with pytest.raises(MeasureError, match=name):
        imbalance.figures(str(run.path))


@pytest.mark.parametrize("value", [0.0, -1.0, "nan", "1.0e+00,2.0e-01"])
def test_bad_gain_fails(run, value):
    run.log(gain_ip=8.0, gain_in=value, gain_qp=8.0, gain_qn=8.0, pulse_gain_ratio_db=0.0)
    with pytest.raises(MeasureError, match="gain_in"):
        imbalance.figures(str(run.path))


def late_q_latch(run):
    # both Q latch edges 8 ps late, so the Q pulses are 16 ps wider than the I pulses
    period, late = 416.7e-12, 8e-12
    edges = {"lo_ip": [period / 4 + late, period / 2], "lo_qp": [period / 2, 3 * period / 4 + late],
             "lo_in": [3 * period / 4 + late, period], "lo_qn": [period, 5 * period / 4 + late]}
    run.lo_phases(edges, period)
    return period


@pytest.mark.parametrize("gain_q, expected", [(8.0, 1.05), (8.0 * 10 ** (-1.05 / 20), 0.0)])
def test_pulse_ratio_from_the_lo_waveforms(run, gain_q, expected):
    period = late_q_latch(run)
    run.log(gain_ip=8.0, gain_in=8.0, gain_qp=gain_q, gain_qn=gain_q, lo_period_ps=period * 1e12)
    figures = imbalance.figures(str(run.path))
    assert figures["imbalance_pulse_db"] == pytest.approx(1.05, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(expected, abs=0.01)


def test_printed_pulse_ratio_wins_over_the_waveforms(run):
    period = late_q_latch(run)
    run.log(gain_ip=8.0, gain_in=8.0, gain_qp=8.0, gain_qn=8.0, lo_period_ps=period * 1e12,
            pulse_gain_ratio_db=0.2)
    assert imbalance.figures(str(run.path))["gain_imbalance_db"] == pytest.approx(0.2, abs=1e-6)


def test_no_pulse_ratio_fails(run):
    run.log(gain_ip=8.0, gain_in=8.0, gain_qp=8.0, gain_qn=8.0)
    with pytest.raises(MeasureError, match="pulse_gain_ratio_db"):
        imbalance.figures(str(run.path))


def test_script_prints_figures(run):
    run.log(gain_ip=8.0, gain_in=8.0, gain_qp=7.6, gain_qn=7.8, pulse_gain_ratio_db=0.1)
    result, figures = run.script("imbalance")
    assert result.returncode == 0, result.stderr
    assert figures["gain_imbalance_db"] == pytest.approx(abs(20 * math.log10(7.7 / 8) + 0.1), abs=1e-5)


def test_script_fails_on_a_missing_log(run):
    result, figures = run.script("imbalance")
    assert result.returncode != 0 and not figures and "run.log" in result.stderr

import math

import numpy as np
import pytest

import hr
import hr_system
from measure import MeasureError
from test_hr import weighted_gains, write_run as write_hr_run

LO_HZ = 0.433e9
START, STOP = 12e-9, 212e-9


def tones(time, amplitudes, phases=(0.3, -1.1, 2.0)):
    values = 0.45 + 0.0 * time
    for frequency, amplitude, phase in zip(hr_system.TONES.values(), amplitudes, phases):
        values += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return values


def lo_ripple(time, amplitude):
    # a square-ish ripple at the LO and its harmonics, none on the IF bins
    return sum(amplitude / k * np.sin(2 * math.pi * k * LO_HZ * time + k) for k in (1, 2, 3, 4, 5))


def write_run(run, amplitude_i, amplitude_q, ripple=0.0, stop=STOP, expected=(50.0, 52.0), columns=("vi", "vq"),
              period_ps=1e12 / LO_HZ):
    time = run.uneven_time(STOP, 4e-12)
    data = {}
    for name, amplitudes in zip(columns, (amplitude_i, amplitude_q)):
        data[name] = tones(time, amplitudes) + lo_ripple(time, ripple)
    run.table("hr_system.dat", time, data)
    printed = {"window_start_s": START, "window_stop_s": stop, "lo_period_ps": period_ps}
    if expected:
        printed.update(hr3_expected_db=expected[0], hr5_expected_db=expected[1])
    run.log(**printed)


I_TONES = (0.02, 0.02 / 300, 0.02 / 500)
Q_TONES = (0.02, 0.02 / 200, 0.02 / 1000)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_output_for_each_harmonic(run, swap):
    first, second = (Q_TONES, I_TONES) if swap else (I_TONES, Q_TONES)
    write_run(run, first, second)
    figures = hr_system.figures(str(run.path))
    worse3, better5 = ("i", "q") if swap else ("q", "i")
    assert figures[f"rejection3_{worse3}_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert figures[f"rejection5_{better5}_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert figures["rejection3_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["rejection5_db"] == pytest.approx(53.98, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["agreement3_db"] == pytest.approx(3.98, abs=0.01)
    assert figures["agreement5_db"] == pytest.approx(1.98, abs=0.01)


@pytest.mark.parametrize("third, fifth, lower", [(1 / 400, 1 / 100, 40.0), (1 / 100, 1 / 400, 40.0)])
def test_lower_of_the_two_tones(run, third, fifth, lower):
    amplitudes = (0.02, 0.02 * third, 0.02 * fifth)
    write_run(run, amplitudes, amplitudes, expected=(45.0, 45.0))
    figures = hr_system.figures(str(run.path))
    assert figures["rejection3_db"] == pytest.approx(-20 * math.log10(third), abs=0.01)
    assert figures["rejection5_db"] == pytest.approx(-20 * math.log10(fifth), abs=0.01)
    assert figures["rejection_db"] == pytest.approx(lower, abs=0.01)
    assert figures["agreement3_db"] == pytest.approx(abs(45.0 + 20 * math.log10(third)), abs=0.01)


def test_lo_ripple_does_not_leak_into_the_rejected_tones(run):
    write_run(run, I_TONES, I_TONES, ripple=0.01)
    figures = hr_system.figures(str(run.path))
    assert figures["rejection3_db"] == pytest.approx(20 * math.log10(300), abs=0.05)
    assert figures["rejection5_db"] == pytest.approx(20 * math.log10(500), abs=0.05)


def test_expected_from_the_windows_and_gains(run):
    write_run(run, I_TONES, Q_TONES, expected=None)
    period = 1 / LO_HZ
    windows = {phase: (phase / 360 * period, period / 4) for phase in hr.PHASES}
    write_hr_run(run, windows, weighted_gains(5.0, 7.0), period=period)
    log = run.path / "run.log"
    log.write_text(log.read_text() + f"window_start_s = {START}\nwindow_stop_s = {STOP}\n")
    figures = hr_system.figures(str(run.path))
    assert figures["agreement3_db"] == pytest.approx(55.47 - 46.02, abs=0.02)
    assert figures["agreement5_db"] == pytest.approx(59.91 - 53.98, abs=0.02)


def test_window_of_partial_periods_fails(run):
    write_run(run, I_TONES, Q_TONES, stop=START + 150e-9)
    with pytest.raises(MeasureError, match="30 MHz"):
        hr_system.figures(str(run.path))


def test_window_without_a_lo_period_ahead_fails(run):
    write_run(run, I_TONES, Q_TONES)
    log = run.path / "run.log"
    log.write_text(log.read_text().replace("window_start_s = 1.2", "window_start_s = 0.0"))
    log.write_text(log.read_text() + "window_stop_s = 2e-07\n")
    with pytest.raises(MeasureError, match="one LO period"):
        hr_system.figures(str(run.path))


def test_missing_column_fails(run):
    write_run(run, I_TONES, Q_TONES, columns=("vi", "v(ifq_p)"))
    with pytest.raises(MeasureError, match="no column vq"):
        hr_system.figures(str(run.path))


def test_wanted_tone_under_a_rejected_one_reads_negative(run):
    write_run(run, (0.001, 0.002, 0.0001), I_TONES)
    figures = hr_system.figures(str(run.path))
    assert figures["rejection3_i_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(-6.02, abs=0.01)


def test_half_printed_expectation_fails(run):
    write_run(run, I_TONES, Q_TONES)
    log = run.path / "run.log"
    log.write_text(log.read_text().replace("hr5_expected_db", "hr5_estimate_db"))
    with pytest.raises(MeasureError, match="hr5_expected_db"):
        hr_system.figures(str(run.path))


def test_no_expectation_fails(run):
    write_run(run, I_TONES, Q_TONES, expected=None)
    with pytest.raises(MeasureError, match="hr_windows.dat"):
        hr_system.figures(str(run.path))


def test_missing_lo_period_fails(run):
    write_run(run, I_TONES, Q_TONES)
    log = run.path / "run.log"
    log.write_text(log.read_text().replace("lo_period_ps", "lo_period"))
    with pytest.raises(MeasureError, match="lo_period_ps"):
        hr_system.figures(str(run.path))


def test_script_prints_the_figures(run):
    write_run(run, I_TONES, Q_TONES, ripple=0.01)
    result, figures = run.script("hr_system")
    assert result.returncode == 0, result.stderr
    assert figures["rejection_db"] == pytest.approx(46.02, abs=0.05)
    assert {"rejection3_db", "rejection5_db", "agreement3_db", "agreement5_db"} <= set(figures)


def test_script_fails_on_a_missing_file(run):
    run.log(window_start_s=START, window_stop_s=STOP, lo_period_ps=2309.47, hr3_expected_db=50.0,
            hr5_expected_db=52.0)
    result, figures = run.script("hr_system")
    assert result.returncode != 0 and not figures and "hr_system.dat" in result.stderr

import math

import numpy as np
import pytest

import conversion
from measure import MeasureError

IF_HZ = 20e6
START, STOP = 10e-9, 60e-9
INCIDENT = 0.25


def write_run(run, amplitude_i, amplitude_q, phase_i=30.0, phase_q=-60.0, ripple=0.0, stop=STOP,
              idd=-8e-3, iddlo=-4e-3):
    time = run.uneven_time(STOP, 2.5e-12)
    columns = {}
    for name, amplitude, phase in (("vi", amplitude_i, phase_i), ("vq", amplitude_q, phase_q)):
        values = amplitude * np.cos(2 * math.pi * IF_HZ * time + math.radians(phase)) + 0.4
        values += ripple * np.sin(2 * math.pi * 2.4e9 * time + 1.0)
        values += np.where(time < START, 1.0, 0.0)
        columns[name] = values
    run.table("conversion.dat", time, columns)
    run.log(rf_incident_v=INCIDENT, if_hz="20e6", window_start_s=START, window_stop_s=stop,
            supply_v=1.2, idd_avg_a=idd, iddlo_avg_a=iddlo)


@pytest.mark.parametrize("amplitude_i, amplitude_q", [(2.0, 1.5), (1.5, 2.0)])
def test_gains_of_unequal_outputs(run, amplitude_i, amplitude_q):
    write_run(run, amplitude_i, amplitude_q)
    figures = conversion.figures(str(run.path))
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(amplitude_i / INCIDENT), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(amplitude_q / INCIDENT), abs=0.01)
    assert figures["gain_db"] == pytest.approx(15.563, abs=0.01)
    assert figures["if_phase_deg"] == pytest.approx(-90.0, abs=0.1)


@pytest.mark.parametrize("phase_q, expected", [(75.0, 45.0), (-140.0, -170.0), (230.0, -160.0)])
def test_if_phase_sign_and_wrap(run, phase_q, expected):
    write_run(run, 1.0, 1.0, phase_i=30.0, phase_q=phase_q)
    assert conversion.figures(str(run.path))["if_phase_deg"] == pytest.approx(expected, abs=0.1)


def test_lo_ripple_leaves_the_if_amplitude(run):
    write_run(run, 1.0, 1.0, ripple=1.5)
    figures = conversion.figures(str(run.path))
    assert abs(figures["gain_i_db"] - 20 * math.log10(4)) < 0.1
    assert abs(figures["gain_q_db"] - 20 * math.log10(4)) < 0.1


def test_missing_file(run):
    write_run(run, 1.0, 1.0)
    (run.path / "conversion.dat").unlink()
    with pytest.raises(MeasureError):
        conversion.figures(str(run.path))


def test_missing_column(run):
    write_run(run, 1.0, 1.0)
    time = np.linspace(0, STOP, 1000)
    run.table("conversion.dat", time, {"vi": np.cos(2 * math.pi * IF_HZ * time), "v(ifq_p)": time})
    with pytest.raises(MeasureError, match="no column vq"):
        conversion.figures(str(run.path))


def test_window_beyond_data(run):
    write_run(run, 1.0, 1.0, stop=STOP + 50e-9)
    with pytest.raises(MeasureError, match="cover"):
        conversion.figures(str(run.path))


def test_window_of_a_partial_period(run):
    write_run(run, 1.0, 1.0, stop=STOP - 10e-9)
    with pytest.raises(MeasureError, match="whole number"):
        conversion.figures(str(run.path))


def test_nan_in_data(run):
    write_run(run, 1.0, 1.0)
    text = (run.path / "conversion.dat").read_text().splitlines()
    fields = text[500].split()
    fields[1] = "nan"
    text[500] = " ".join(fields)
    (run.path / "conversion.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        conversion.figures(str(run.path))


def test_script_prints_figures(run):
    write_run(run, 2.0, 1.5)
    result, figures = run.script("conversion")
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(15.563, abs=0.01)


def test_script_fails_without_log(run):
    write_run(run, 2.0, 1.5)
    (run.path / "run.log").unlink()
    result, figures = run.script("conversion")
    assert result.returncode != 0 and not figures and "run.log" in result.stderr


@pytest.mark.parametrize("idd, iddlo", [(-8e-3, -4e-3), (-4e-3, -8e-3)])
def test_power_of_both_supplies(run, idd, iddlo):
    write_run(run, 2.0, 1.5, idd=idd, iddlo=iddlo)
    result = conversion.figures(str(run.path))
    assert result["power_mw"] == pytest.approx(14.4, abs=1e-6)
    assert result["power_vdd_mw"] == pytest.approx(-idd * 1.2e3, abs=1e-6)
    assert result["power_vddlo_mw"] == pytest.approx(-iddlo * 1.2e3, abs=1e-6)


def test_power_with_a_reversed_supply_probe_fails(run):
    write_run(run, 2.0, 1.5, idd=8e-3)
    with pytest.raises(MeasureError):
        conversion.figures(str(run.path))

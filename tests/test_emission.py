import math

import numpy as np
import pytest

import emission
from measure import MeasureError

LO_HZ = 2.4e9
IF_HZ = 20e6
START, STOP = 10e-9, 60e-9
OHM = 50.0


def peak_current(dbm):
    return math.sqrt(2 * 1e-3 * 10 ** (dbm / 10) / OHM)


def write_run(run, tones, lo=LO_HZ, stop=STOP, step=1e-12, intermediate="20e6"):
    # tones maps a frequency to its level in dBm into the source resistor
    time = run.uneven_time(STOP, step)
    current = 2e-4 + np.where(time < START, 1e-3, 0.0)
    for frequency, dbm in tones.items():
        current = current + peak_current(dbm) * np.cos(2 * math.pi * frequency * time + 0.7)
    run.table("emission.dat", time, {"source_a": current})
    run.log(lo_hz=lo, if_hz=intermediate, source_ohm=OHM, window_start_s=START, window_stop_s=stop)


def test_known_tones(run):
    write_run(run, {LO_HZ: -80.0, 4 * LO_HZ: -36.1, 5 * LO_HZ: -52.3})
    figures = emission.figures(str(run.path))
    assert figures["emission_h1_dbm"] == pytest.approx(-80.0, abs=0.1)
    assert figures["emission_h4_dbm"] == pytest.approx(-36.1, abs=0.1)
    assert figures["emission_h5_dbm"] == pytest.approx(-52.3, abs=0.1)
    assert figures["emission_h2_dbm"] < -100 and figures["emission_h3_dbm"] < -100
    assert figures["rf_port_emission_dbm"] == pytest.approx(-36.1, abs=0.1)
    assert figures["rf_port_emission_order"] == 4


def test_harmonics_up_to_the_band_top(run):
    write_run(run, {0.4e9 * 31: -60.0}, lo=0.4e9, step=0.5e-12)
    figures = emission.figures(str(run.path))
    orders = sorted(int(name[len("emission_h"):-len("_dbm")]) for name in figures if name.startswith("emission_h"))
    assert orders == list(range(1, 32))
    assert figures["rf_port_emission_dbm"] == pytest.approx(-60.0, abs=0.1)
    assert figures["rf_port_emission_order"] == 31


@pytest.mark.parametrize("second, fifth, order", [(-40.0, -55.0, 2), (-55.0, -40.0, 5)])
def test_largest_in_both_orders(run, second, fifth, order):
    write_run(run, {2 * LO_HZ: second, 5 * LO_HZ: fifth})
    figures = emission.figures(str(run.path))
    assert figures["rf_port_emission_dbm"] == pytest.approx(-40.0, abs=0.1)
    assert figures["rf_port_emission_order"] == order


def test_rf_tone_is_no_harmonic(run):
    write_run(run, {LO_HZ + IF_HZ: -20.0, 4 * LO_HZ + IF_HZ: -25.0, 3 * LO_HZ: -60.0})
    figures = emission.figures(str(run.path))
    assert figures["emission_h1_dbm"] < -100 and figures["emission_h4_dbm"] < -100
    assert figures["rf_port_emission_dbm"] == pytest.approx(-60.0, abs=0.1)
    assert figures["rf_port_emission_order"] == 3


def test_window_of_partial_lo_periods(run):
    write_run(run, {LO_HZ: -50.0}, lo=2.41e9)
    with pytest.raises(MeasureError, match="LO periods"):
        emission.figures(str(run.path))


def test_window_of_partial_if_periods(run):
    write_run(run, {LO_HZ: -50.0}, intermediate="30e6")
    with pytest.raises(MeasureError, match="IF periods"):
        emission.figures(str(run.path))


def test_window_beyond_data(run):
    write_run(run, {LO_HZ: -50.0}, stop=STOP + 50e-9)
    with pytest.raises(MeasureError, match="cover"):
        emission.figures(str(run.path))


def test_missing_file(run):
    write_run(run, {LO_HZ: -50.0})
    (run.path / "emission.dat").unlink()
    with pytest.raises(MeasureError, match="emission.dat"):
        emission.figures(str(run.path))


def test_missing_column(run):
    write_run(run, {LO_HZ: -50.0})
    time = np.linspace(0, STOP, 1000)
    run.table("emission.dat", time, {"i(vrf)": time})
    with pytest.raises(MeasureError, match="no column source_a"):
        emission.figures(str(run.path))


def test_garbled_data(run):
    write_run(run, {LO_HZ: -50.0})
    text = (run.path / "emission.dat").read_text().splitlines()
    fields = text[700].split()
    fields[1] = fields[1] + "x"
    text[700] = " ".join(fields)
    (run.path / "emission.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        emission.figures(str(run.path))


def test_missing_lo_frequency(run):
    write_run(run, {LO_HZ: -50.0})
    log = run.path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("lo_hz")))
    with pytest.raises(MeasureError, match="lo_hz"):
        emission.figures(str(run.path))


def test_script_prints_figures(run):
    write_run(run, {4 * LO_HZ: -36.1})
    result, figures = run.script("emission")
    assert result.returncode == 0, result.stderr
    assert figures["rf_port_emission_dbm"] == pytest.approx(-36.1, abs=0.1)


def test_script_fails_without_data(run):
    write_run(run, {4 * LO_HZ: -36.1})
    (run.path / "emission.dat").unlink()
    result, figures = run.script("emission")
    assert result.returncode != 0 and not figures and "emission.dat" in result.stderr

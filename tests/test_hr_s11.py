import numpy as np
import pytest

import hr_s11
from measure import MeasureError

LEVELS = {"rfin_running_v": 0.227, "rfin_frozen_v": 0.227, "dcg_running_v": 0.568, "dcg_frozen_v": 0.560,
          "dcs_running_v": 0.487, "dcs_frozen_v": 0.494, "out_running_v": 0.878, "out_frozen_v": 0.878}


def write_port(run, impedances, frequencies=None):
    frequencies = np.linspace(0.3e9, 2.5e9, len(impedances)) if frequencies is None else frequencies
    port = np.array(impedances, dtype=complex) / (np.array(impedances, dtype=complex) + 50)
    rows = np.column_stack([frequencies, port.real, port.imag])
    header = " frequency       vport           vport          "
    np.savetxt(run.path / "s11.dat", rows, fmt="% .8e", header=header, comments="")
    run.log(**LEVELS)


def test_matched_port_reads_very_low(run):
    write_port(run, [50, 50, 50])
    assert hr_s11.figures(run.path)["s11_max_db"] < -100


def test_worst_point_in_both_orders(run):
    # 150 ohm reflects a half (-6.02 dB), 100 ohm a third (-9.54 dB)
    write_port(run, [150, 50, 100])
    first = hr_s11.figures(run.path)
    write_port(run, [100, 50, 150])
    second = hr_s11.figures(run.path)
    assert first["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert second["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert first["s11_worst_ghz"] == pytest.approx(0.3)
    assert second["s11_worst_ghz"] == pytest.approx(2.5)


def test_low_impedance_reads_like_high(run):
    write_port(run, [25, 50, 50])
    assert hr_s11.figures(run.path)["s11_max_db"] == pytest.approx(-9.542, abs=0.01)


def test_points_outside_the_band_are_left_out(run):
    write_port(run, [150, 50, 50, 100], frequencies=np.array([0.2e9, 0.3e9, 2.5e9, 2.6e9]))
    assert hr_s11.figures(run.path)["s11_max_db"] < -100


def test_sweep_from_the_four_phase_band_fails(run):
    write_port(run, [100, 50, 50], frequencies=np.array([0.4e9, 1e9, 2.5e9]))
    with pytest.raises(MeasureError, match="0.3 to 2.5"):
        hr_s11.figures(run.path)


def test_missing_and_garbled_files_fail(run):
    with pytest.raises(MeasureError):
        hr_s11.figures(run.path)
    (run.path / "s11.dat").write_text(" frequency vport vport\n 3e8 0.5 x\n")
    with pytest.raises(MeasureError):
        hr_s11.figures(run.path)


def test_as_a_post_step(run):
    write_port(run, [150, 50, 50])
    result, figures = run.script("hr_s11")
    assert result.returncode == 0
    assert figures["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert figures["dc_error_v"] == pytest.approx(0.008)
    (run.path / "run.log").unlink()
    result, figures = run.script("hr_s11")
    assert result.returncode != 0 and "s11_max_db" not in figures

import numpy as np
import pytest

import s11
from measure import MeasureError


LEVELS = {"rfin_running_v": 0.190, "rfin_frozen_v": 0.187, "dcg_running_v": 0.232, "dcg_frozen_v": 0.225,
          "dcs_running_v": 0.308, "dcs_frozen_v": 0.263, "out_running_v": 0.820, "out_frozen_v": 0.775}


def write_port(run, impedances, frequencies=None):
    frequencies = np.linspace(0.4e9, 2.5e9, len(impedances)) if frequencies is None else frequencies
    port = np.array(impedances, dtype=complex) / (np.array(impedances, dtype=complex) + 50)
    rows = np.column_stack([frequencies, port.real, port.imag])
    header = " frequency       vport           vport          "
    np.savetxt(run.path / "s11.dat", rows, fmt="% .8e", header=header, comments="")
    run.log(**LEVELS)


def test_matched_port_reads_very_low(run):
    write_port(run, [50, 50, 50])
    assert s11.figures(run.path)["s11_max_db"] < -100


def test_high_and_low_impedance_read_alike(run):
    # 100 ohm and 25 ohm both reflect a third, with opposite signs
    write_port(run, [100, 50, 50])
    assert s11.figures(run.path)["s11_max_db"] == pytest.approx(-9.542, abs=0.01)
    write_port(run, [25, 50, 50])
    assert s11.figures(run.path)["s11_max_db"] == pytest.approx(-9.542, abs=0.01)


def test_worst_point_in_both_orders(run):
    # 150 ohm reflects a half (-6.02 dB), 100 ohm a third (-9.54 dB)
    write_port(run, [150, 50, 100])
    first = s11.figures(run.path)
    write_port(run, [100, 50, 150])
    second = s11.figures(run.path)
    assert first["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert second["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert first["s11_worst_ghz"] == pytest.approx(0.4)
    assert second["s11_worst_ghz"] == pytest.approx(2.5)


def test_reactive_port(run):
    # 50 - j50 ohm: |s11| = |-j50 / (100 - j50)| = 0.447, -6.99 dB
    write_port(run, [50 - 50j, 50, 50])
    assert s11.figures(run.path)["s11_max_db"] == pytest.approx(-6.990, abs=0.01)


def test_dc_error_beside_s11(run):
    write_port(run, [100, 50, 50])
    figures = s11.figures(run.path)
    assert figures["dc_error_v"] == pytest.approx(0.045)
    assert figures["dc_error_dcs_v"] == pytest.approx(-0.045)
    assert figures["dc_error_rfin_v"] == pytest.approx(-0.003)


def test_missing_dc_levels_fail(run):
    write_port(run, [100, 50, 50])
    (run.path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log"):
        s11.figures(run.path)


def test_short_sweep_fails(run):
    write_port(run, [100, 50, 50], frequencies=np.array([0.4e9, 1e9, 2e9]))
    with pytest.raises(MeasureError):
        s11.figures(run.path)


def test_missing_and_garbled_files_fail(run):
    with pytest.raises(MeasureError):
        s11.figures(run.path)
    (run.path / "s11.dat").write_text(" frequency vport vport\n 4e8 0.5 x\n")
    with pytest.raises(MeasureError):
        s11.figures(run.path)


def test_as_a_post_step(run):
    write_port(run, [150, 50, 50])
    result, figures = run.script("s11")
    assert result.returncode == 0
    assert figures["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    (run.path / "s11.dat").unlink()
    result, figures = run.script("s11")
    assert result.returncode != 0 and "s11_max_db" not in figures


def test_core_bench_reads_the_port_without_running_levels(run):
    write_port(run, [150, 50, 50])
    (run.path / "run.log").unlink()
    result, figures = run.script("core_s11")
    assert result.returncode == 0
    assert figures["s11_max_db"] == pytest.approx(-6.021, abs=0.01)
    assert "dc_error_v" not in figures
    (run.path / "s11.dat").unlink()
    result, figures = run.script("core_s11")
    assert result.returncode != 0 and "s11_max_db" not in figures

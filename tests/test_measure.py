import numpy as np
import pytest

from measure import MeasureError, crossings, main, read_log, read_table, wrap_degrees


def test_log_keeps_the_last_value_and_skips_chatter(run):
    run.log(gain_ip=1.0, if_hz="20e6")
    with open(run.path / "run.log", "a") as log:
        log.write("gain_ip = 2.500000e+00\nGAIN_QP   =   3e-3\n")
    values = read_log(str(run.path), ["gain_ip", "if_hz", "gain_qp"], optional=["temp"])
    assert values == {"gain_ip": 2.5, "if_hz": 20e6, "gain_qp": 3e-3}


def test_table_accepts_voltage_names(run):
    time = np.linspace(0, 1e-9, 11)
    run.table("data.dat", time, {"v(lo_ip)": time * 2, "vi": -time})
    _, columns = read_table(str(run.path), "data.dat", ["lo_ip", "vi"])
    assert columns["lo_ip"][-1] == pytest.approx(2e-9)
    assert columns["vi"][-1] == pytest.approx(-1e-9)


def test_table_without_time_fails(run):
    (run.path / "data.dat").write_text(" vi vq\n 1 2\n 3 4\n")
    with pytest.raises(MeasureError, match="time"):
        read_table(str(run.path), "data.dat", ["vi"])


def test_table_running_backwards_fails(run):
    (run.path / "data.dat").write_text(" time vi\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(MeasureError, match="backwards"):
        read_table(str(run.path), "data.dat", ["vi"])


def test_crossings_with_ringing():
    time = np.linspace(0, 10, 1001)
    values = np.sin(2 * np.pi * time / 10) + 0.01 * np.sin(2 * np.pi * 20 * time)
    rising, falling = crossings(time, values, 0.0, band=0.2)
    assert rising.size == 0
    assert falling.size == 1 and falling[0] == pytest.approx(5.0, abs=0.02)
    rising, falling = crossings(time, -values, 0.0, band=0.2)
    assert falling.size == 0
    assert rising.size == 1 and rising[0] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("angle, wrapped", [(270, -90), (-180, 180), (180, 180), (-540, 180), (45, 45)])
def test_wrap(angle, wrapped):
    assert wrap_degrees(angle) == wrapped


def test_main_prints_fixed_decimals(run, capsys):
    assert main(lambda folder: {"a_deg": -1e-12, "b_db": 2.5, "c_us": 12.0}, ["x", str(run.path)]) == 0
    assert capsys.readouterr().out == "a_deg = 0\nb_db = 2.5\nc_us = 12\n"


def test_main_prints_nothing_on_a_bad_figure(run, capsys):
    assert main(lambda folder: {"a_deg": 1.0, "b_db": float("nan")}, ["x", str(run.path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "b_db" in output.err


def test_main_fails_on_a_missing_folder(run, capsys):
    assert main(lambda folder: {"a_deg": 1.0}, ["x", str(run.path / "nowhere")]) == 1
    assert capsys.readouterr().out == ""


def test_failed_measure_printed_last_fails(run):
    (run.path / "run.log").write_text("lo_period_ps        =  4.16667e+02\n"
                                      "  Measurements for Transient Analysis\n"
                                      "lo_period_ps        =   failed\n")
    with pytest.raises(MeasureError, match="lo_period_ps"):
        read_log(str(run.path), ["lo_period_ps"])

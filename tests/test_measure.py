import numpy as np
import pytest

from measure import MeasureError, crossings, dc_errors, main, read_log, read_table, wrap_degrees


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


RUNNING = {"rfin": 0.240, "dcg": 0.375, "dcs": 0.419, "out": 0.916}


def write_levels(run, frozen, running=RUNNING):
    # meas lines as ngspice prints them for the running means, print lines for the frozen nodes
    lines = [f"{node}_running_v      =  {value:e} from=  4.000000e-08 to=  7.000000e-08"
             for node, value in running.items()]
    lines += [f"{node}_frozen_v = {value:e}" for node, value in frozen.items()]
    (run.path / "run.log").write_text("\n".join(lines) + "\n")


def test_dc_errors_are_signed_differences(run):
    write_levels(run, {"rfin": 0.250, "dcg": 0.345, "dcs": 0.439, "out": 0.911})
    errors = dc_errors(str(run.path))
    assert errors["dc_error_rfin_v"] == pytest.approx(0.010)
    assert errors["dc_error_dcg_v"] == pytest.approx(-0.030)
    assert errors["dc_error_dcs_v"] == pytest.approx(0.020)
    assert errors["dc_error_out_v"] == pytest.approx(-0.005)
    assert errors["dc_error_v"] == pytest.approx(0.030)


@pytest.mark.parametrize("dcg, out, worst", [(0.415, 0.856, 0.060), (0.395, 0.856, 0.060), (0.435, 0.896, 0.060)])
def test_dc_error_takes_the_largest_in_either_order(run, dcg, out, worst):
    # the 60 mV node is out below its mean, then dcg above it
    write_levels(run, {"rfin": 0.240, "dcg": dcg, "dcs": 0.419, "out": out})
    assert dc_errors(str(run.path))["dc_error_v"] == pytest.approx(worst)


def test_dc_error_of_matched_nodes_is_zero(run):
    write_levels(run, RUNNING)
    assert dc_errors(str(run.path))["dc_error_v"] == 0


def test_dc_error_with_a_node_missing_fails(run):
    write_levels(run, {"rfin": 0.250, "dcg": 0.345, "dcs": 0.439})
    with pytest.raises(MeasureError, match="out_frozen_v"):
        dc_errors(str(run.path))


def test_dc_error_with_a_failed_mean_fails(run):
    write_levels(run, {"rfin": 0.250, "dcg": 0.345, "dcs": 0.439, "out": 0.911})
    with open(run.path / "run.log", "a") as log:
        log.write("dcs_running_v       =   failed\n")
    with pytest.raises(MeasureError, match="dcs_running_v"):
        dc_errors(str(run.path))

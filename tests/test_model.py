import cmath
import math
import os
import subprocess

import numpy as np
import pytest

import model
from conftest import ROOT
from measure import MeasureError

PERIOD = 1 / 2.4e9
PS = 1e-12
KNOWN = ROOT / "tests" / "cases" / "model_known_params.txt"


# power and intercept arithmetic
def test_dbm_of_known_amplitudes():
    assert model.dbm(3.1623e-3) == pytest.approx(-40.0, abs=0.001)
    assert model.dbm(0.31623) == pytest.approx(0.0, abs=0.001)
    assert model.dbm(2 * 3.1623e-3) - model.dbm(3.1623e-3) == pytest.approx(6.0206, abs=1e-3)
    assert model.incident(-40.0) == pytest.approx(3.1623e-3, rel=1e-4)
    assert model.incident(model.dbm(0.0123)) == pytest.approx(0.0123, rel=1e-9)


def test_dbm_refuses_zero():
    with pytest.raises(MeasureError):
        model.dbm(0.0)


def test_gain_of_known_ratio():
    assert model.gain_db(10 * 3.1623e-3, 3.1623e-3) == pytest.approx(20.0, abs=1e-9)
    assert model.gain_db(3.1623e-3, 10 * 3.1623e-3) == pytest.approx(-20.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.gain_db(0.0, 1.0)


def test_third_order_intercept():
    # 40 db between fundamental and im3 at -30 dbm puts the intercept 20 db higher
    assert model.intercept(-30.0, 1e-2, 1e-4, 3) == pytest.approx(-10.0, abs=1e-9)
    assert model.intercept(-30.0, 1e-4, 1e-2, 3) == pytest.approx(-50.0, abs=1e-9)


def test_second_order_intercept():
    assert model.intercept(-30.0, 1e-2, 1e-4, 2) == pytest.approx(10.0, abs=1e-9)
    assert model.intercept(-20.0, 2e-2, 1e-5, 2) == pytest.approx(-20.0 + 20 * math.log10(2000), abs=1e-9)


def test_intercept_refuses_missing_spur_and_order_one():
    with pytest.raises(MeasureError):
        model.intercept(-30.0, 1e-2, 0.0, 3)
    with pytest.raises(MeasureError):
        model.intercept(-30.0, 1e-2, 1e-4, 1)


def test_slope_of_a_third_order_product():
    # 10 db more input: 30 db more im3, 20 db more im2
    assert model.slope(-30.0, -20.0, 1e-6, 10**-4.5) == pytest.approx(3.0, abs=1e-9)
    assert model.slope(-30.0, -20.0, 1e-6, 1e-5) == pytest.approx(2.0, abs=1e-9)
    assert model.slope(-30.0, -20.0, 1e-5, 1e-6) == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.slope(-20.0, -30.0, 1e-6, 1e-5)


def test_difference_is_absolute_in_both_orders():
    assert model.difference(15.2, 14.7) == pytest.approx(0.5, abs=1e-12)
    assert model.difference(14.7, 15.2) == pytest.approx(0.5, abs=1e-12)
    assert model.difference(-1.0, 1.0) == pytest.approx(2.0, abs=1e-12)


# lo windows
def lo_waves(late_fall_ps=0.0, periods=6, edge=30e-12):
    time = np.arange(0, periods * PERIOD, 0.5 * PS)
    columns = {}
    for index, name in enumerate(model.PHASES):
        rise = index * PERIOD / 4
        fall = rise + PERIOD / 4 + (late_fall_ps * PS if name == "ip" else 0.0)
        level = np.zeros_like(time)
        for n in range(-2, periods + 3):
            level += np.clip((time - rise - n * PERIOD) / edge + 0.5, 0, 1)
            level -= np.clip((time - fall - n * PERIOD) / edge + 0.5, 0, 1)
        columns[name] = 0.4 + 0.9 * level
    return time, columns


def test_windows_of_even_phases_are_quarters():
    starts, widths = model.windows(*lo_waves(), PERIOD)
    for index, name in enumerate(model.PHASES):
        assert widths[name] == pytest.approx(PERIOD / 4, abs=0.05 * PS)
        assert starts[name] == pytest.approx(index * PERIOD / 4, abs=0.05 * PS)


def test_late_fall_widens_its_window_by_half():
    # ip falls 6 ps late while qp rises on time, so they cross 3 ps late
    _, widths = model.windows(*lo_waves(late_fall_ps=6.0), PERIOD)
    assert widths["ip"] - PERIOD / 4 == pytest.approx(3 * PS, abs=0.1 * PS)
    assert widths["qp"] - PERIOD / 4 == pytest.approx(-3 * PS, abs=0.1 * PS)
    assert widths["in"] == pytest.approx(PERIOD / 4, abs=0.1 * PS)


def test_windows_need_four_swinging_phases():
    time, columns = lo_waves()
    with pytest.raises(MeasureError):
        model.windows(time, {name: columns[name] for name in ("ip", "qp", "in")}, PERIOD)
    columns["in"] = np.full_like(time, 0.4)
    with pytest.raises(MeasureError):
        model.windows(time, columns, PERIOD)


# transfer polynomial, pole and loads
def test_polynomial_recovers_known_coefficients():
    v = np.arange(-0.08, 0.0801, 0.004)
    current = 0.02 * v + 0.1 * v**2 - 0.5 * v**3
    c1, c2, c3 = model.polynomial(v, current)
    assert c1 == pytest.approx(0.02, rel=1e-6)
    assert c2 == pytest.approx(0.1, rel=1e-6)
    assert c3 == pytest.approx(-0.5, rel=1e-6)


def test_polynomial_needs_the_running_point():
    v = np.arange(0.002, 0.08, 0.004)
    with pytest.raises(MeasureError):
        model.polynomial(v, 0.02 * v)


def test_pole_and_delay_of_a_known_ratio():
    frequency, pole, delay = 2.42e9, 3.0e9, 12 * PS
    ratio = cmath.exp(-2j * math.pi * frequency * delay) / (1 + 1j * frequency / pole)
    found_pole, found_delay = model.pole_and_delay(ratio, frequency)
    assert found_pole == pytest.approx(pole, rel=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-3 * PS)
    _, lead = model.pole_and_delay(cmath.exp(2j * math.pi * frequency * delay) / (1 + 1j * frequency / pole),
                                   frequency)
    assert lead == pytest.approx(-delay, abs=1e-3 * PS)


def test_load_parts_of_a_known_branch():
    resistance, capacitance = 120.0, 3e-12
    if_admittance = 1 / resistance + 2j * math.pi * 20e6 * capacitance
    rf_admittance = 1 / resistance + 2j * math.pi * 2.42e9 * capacitance
    assert model.load_parts(if_admittance, rf_admittance, 2.42e9) == pytest.approx((resistance, capacitance))
    with pytest.raises(MeasureError):
        model.load_parts(-if_admittance, rf_admittance, 2.42e9)


# model output
GOOD = """\
bin 1 f_hz 2.000000e+07 i -1.0e-03 2.0e-03 q 2.0e-03 1.0e-03
density 1 f_hz 2.000000e+07 i 1.0e-17 q 2.0e-17
bin 2 f_hz 4.000000e+07 i 1.0e-09 0 q 0 0
density 2 f_hz 4.000000e+07 i 1.0e-18 q 1.0e-18
bin 3 f_hz 6.000000e+07 i 0 0 q 0 0
density 3 f_hz 6.000000e+07 i 1.0e-18 q 1.0e-18
bin 4 f_hz 8.000000e+07 i 0 0 q 0 0
density 4 f_hz 8.000000e+07 i 1.0e-18 q 1.0e-18
- tb_wakiq.sv:112: Verilog $finish
"""


def test_model_output_is_read():
    phasors, densities = model.parse_model(GOOD)
    assert phasors[1][0] == complex(-1e-3, 2e-3)
    assert phasors[1][1] == complex(2e-3, 1e-3)
    assert densities[1] == (1e-17, 2e-17)


def test_garbled_or_short_model_output_fails():
    with pytest.raises(MeasureError):
        model.parse_model(GOOD.replace("i -1.0e-03 2.0e-03", "i -1.0e-03 nan"))
    with pytest.raises(MeasureError):
        model.parse_model(GOOD.replace("bin 3 f_hz 6.000000e+07 i 0 0 q 0 0", "bin 3 f_hz 6e7 i 0 0"))
    with pytest.raises(MeasureError):
        model.parse_model("\n".join(GOOD.splitlines()[2:]))


# deck composition
def test_compose_drops_netlisted_cells_and_reasserts_parameters(tmp_path):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "top.spice").write_text(
        ".subckt core a b\nr1 a b 1k\n.ends core\n.subckt top a b\nxcore a b core\n.ends top\n")
    (tmp_path / "deck.sp").write_text(
        'title line\n.include "levels/top.spice"\n.param vdd=1.2\nxtop 1 0 top\n.end\n')
    (tmp_path / "header.spice").write_text("* slow\n.temp -40\n.param vdd=1.08\n")
    (tmp_path / "cells.spice").write_text(".subckt core a b\nr1 a b 2k\n.ends\n")
    text = model.compose(str(tmp_path / "deck.sp"), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "r1 a b 1k" not in lines
    assert ".subckt top a b" in lines
    assert lines.index(".param vdd=1.08") > lines.index(".param vdd=1.2")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.parameters(str(tmp_path), 2.0)


# the verilator model on a known circuit
def run_known(tmp_path, replace=None, noise=False, **tone):
    params = KNOWN.read_text()
    for name, value in (replace or {}).items():
        lines = [line for line in params.splitlines() if not line.startswith(name + " ")]
        params = "\n".join(lines + [f"{name} {value}"]) + "\n"
    path = tmp_path / "params.txt"
    path.write_text(params)
    settings = {"f1_hz": 2.42e9, "v1": 1e-3, "f2_hz": 0.0, "v2": 0.0, "phase2_deg": 0.0, "segments": 1, **tone}
    if not os.access(model.MODEL, os.X_OK):
        pytest.fail(f"{model.MODEL} is missing: run make model")
    return model.run_model(str(path), str(tmp_path), "known", settings["f1_hz"], settings["v1"],
                           settings["f2_hz"], settings["v2"], settings["phase2_deg"], settings["segments"], noise)


def test_cg_path_gives_the_quarter_duty_conversion(tmp_path):
    # 10 ms/s into r_mid + r_out = 500 ohm through 25% windows: 2 sqrt(2) / pi / 2 * 10 uA * 500 ohm
    phasors, _ = run_known(tmp_path)
    expected = math.sqrt(2) / math.pi * 1e-5 * 500
    assert abs(phasors[1][0]) == pytest.approx(expected, rel=0.01)
    assert abs(phasors[1][1]) == pytest.approx(expected, rel=0.01)
    assert math.degrees(cmath.phase(phasors[1][1] / phasors[1][0])) == pytest.approx(90.0, abs=0.5)


def test_cs_path_adds_to_the_cg_path(tmp_path):
    # the cs current enters the opposite phase's mid node, so a rising cs current adds to a falling cg one
    cg, _ = run_known(tmp_path, {"cg_c1": -0.01})
    cs, _ = run_known(tmp_path, {"cg_c1": 0.0, "cs_c1": 0.04})
    both, _ = run_known(tmp_path, {"cg_c1": -0.01, "cs_c1": 0.04})
    assert abs(cs[1][0]) == pytest.approx(math.sqrt(2) / math.pi * 4e-5 * 100, rel=0.01)
    assert abs(both[1][0]) == pytest.approx(abs(cg[1][0]) + abs(cs[1][0]), rel=0.01)


def test_noise_is_seeded(tmp_path):
    first = run_known(tmp_path, {"noise_emf_v2hz": 1e-17}, True, v1=0.0, segments=2)[1]
    second = run_known(tmp_path, {"noise_emf_v2hz": 1e-17}, True, v1=0.0, segments=2)[1]
    quiet = run_known(tmp_path, {"noise_emf_v2hz": 1e-17}, False, v1=0.0, segments=2)[1]
    assert first == second
    assert first[1][0] > 0
    assert quiet[1][0] == 0


def test_model_refuses_a_short_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(KNOWN.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError):
        model.run_model(str(path), str(tmp_path), "short", 2.42e9, 1e-3)
    result = subprocess.run([model.MODEL, f"+params={tmp_path / 'absent.txt'}", "+f1_hz=2.42e9", "+v1=0",
                             "+f2_hz=0", "+v2=0", "+phase2_deg=0", "+if_hz=2e7", "+settle_s=1e-9", "+segments=1",
                             "+noise=0"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0

import math

import numpy as np
import pytest

import loopgain
from measure import MeasureError

FREQUENCY = np.logspace(3, 9, 121)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def injections(forward, output_impedance, load_impedance):
    # amplifier of transconductance forward into output_impedance, loaded by load_impedance at the break
    vx = 1 / (1 + output_impedance * (forward + 1 / load_impedance))
    vy = vx - 1
    vx_current = 1 / (forward + 1 / output_impedance + 1 / load_impedance)
    ip = forward * vx_current + vx_current / output_impedance
    return vx, vy, ip


def write(run, vx, vy, ip, frequency=FREQUENCY):
    columns = [frequency, vx.real, vx.imag, vy.real, vy.imag, ip.real, ip.imag]
    header = " frequency vx_re vx_im vy_re vy_im ip_re ip_im"
    np.savetxt(run.path / "loopgain.dat", np.column_stack(columns), fmt="% .10e", header=header, comments="")


def expected(gain, first, second):
    frequency = np.logspace(3, 9, 200001)
    s = 2j * np.pi * frequency
    values = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    k = np.nonzero(np.abs(values) < 1)[0][0]
    return frequency[k], 180 + np.degrees(np.angle(values[k]))


def test_both_injections_give_the_loop_gain():
    s = 2j * np.pi * FREQUENCY
    output = 5e6 / (1 + s * 5e6 * 2e-12)
    load = 3e3 + 1 / (s * 2.6e-12)
    forward = 70e-6 * 0.43
    gain = loopgain.loop_gain(*injections(forward, output, load))
    assert np.allclose(gain, forward * output * load / (output + load), rtol=1e-9)


@pytest.mark.parametrize("first, second", [(1e4, 20e6), (1e4, 2e6), (1e5, 1e6)])
def test_two_pole_margin(run, first, second):
    target = two_pole(300.0, first, second)
    # any split between the amplifier and the load gives the same loop gain
    load = np.full(FREQUENCY.shape, 1e4 + 0j)
    output = 1e6 + 0j
    forward = target * (output + load) / (output * load)
    write(run, *injections(forward, output, load))
    figures = loopgain.figures(str(run.path))
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(abs(target[0])), abs=0.01)
    unity, margin = expected(300.0, first, second)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.02)


def test_margin_orders_with_the_second_pole(run, tmp_path):
    margins = []
    for second in (20e6, 2e6):
        write(run, *injections(two_pole(300.0, 1e4, second) / 1e4 * 2, 1e4 / 2 + 0j, np.full(FREQUENCY.shape, 1e4 + 0j)))
        margins.append(loopgain.figures(str(run.path))["phase_margin_deg"])
    assert margins[0] > 80 and margins[1] < margins[0] - 20


def test_positive_feedback_fails(run):
    load = np.full(FREQUENCY.shape, 1e4 + 0j)
    output = 1e6 + 0j
    forward = -two_pole(300.0, 1e4, 20e6) * (output + load) / (output * load)
    write(run, *injections(forward, output, load))
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.figures(str(run.path))


def test_no_unity_crossing_fails(run):
    load = np.full(FREQUENCY.shape, 1e4 + 0j)
    output = 1e6 + 0j
    forward = 3e6 * np.ones(FREQUENCY.shape) * (output + load) / (output * load)
    write(run, *injections(forward, output, load))
    with pytest.raises(MeasureError, match="stays above unity"):
        loopgain.figures(str(run.path))


def test_missing_file_fails(run):
    with pytest.raises(MeasureError):
        loopgain.figures(str(run.path))


def test_garbled_file_fails(run):
    (run.path / "loopgain.dat").write_text("frequency vx_re vx_im vy_re vy_im ip_re ip_im\n1e3 1 0 0 0 nan 0\n2e3 1 0 0 0 0 0\n")
    with pytest.raises(MeasureError):
        loopgain.figures(str(run.path))


def test_time_table_fails(run):
    run.table("loopgain.dat", FREQUENCY, {name: np.ones(FREQUENCY.shape) for name in loopgain.COLUMNS})
    with pytest.raises(MeasureError, match="not frequency"):
        loopgain.figures(str(run.path))

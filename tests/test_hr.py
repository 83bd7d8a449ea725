import cmath
import math

import numpy as np
import pytest

import hr
from measure import MeasureError

PERIOD = 1 / 1.2e9
DEGREE = PERIOD / 360


def ideal_windows(width=PERIOD / 4, offset=0.0):
    return {phase: (offset + phase * DEGREE, width) for phase in hr.PHASES}


def weighted_gains(outer=1.0, middle=math.sqrt(2)):
    return {"a": {"i": outer, "q": outer}, "b": {"i": middle, "q": middle}, "c": {"i": outer, "q": outer}}


def late(windows, phases, degrees):
    return {phase: (start + degrees * DEGREE if phase in phases else start, width)
            for phase, (start, width) in windows.items()}


def write_run(run, windows, gains, period=PERIOD, skip=()):
    lines = ["phase_deg start_s width_s"]
    lines += [f"{phase} {start:.12e} {width:.12e}" for phase, (start, width) in windows.items()]
    (run.path / hr.WINDOWS).write_text("\n".join(lines) + "\n")
    printed = {"lo_period_ps": period * 1e12}
    for name, outputs in gains.items():
        for output, gain in outputs.items():
            printed[f"gain_{name}_{output}_re"] = complex(gain).real
            printed[f"gain_{name}_{output}_im"] = complex(gain).imag
    run.log(**{name: value for name, value in printed.items() if name not in skip})


def test_exact_weights_and_spacing_cancel_both():
    figures = hr.rejection(ideal_windows(), weighted_gains(), PERIOD)
    for name in ("hr3_i_db", "hr3_q_db", "hr5_i_db", "hr5_q_db"):
        assert figures[name] > 80, name


def test_unit_weights_leave_55_5_and_59_9_db():
    figures = hr.rejection(ideal_windows(), weighted_gains(5.0, 7.0), PERIOD)
    assert figures["hr3_db"] == pytest.approx(55.47, abs=0.02)
    assert figures["hr5_db"] == pytest.approx(59.91, abs=0.02)
    assert figures["hr3_i_db"] == pytest.approx(figures["hr3_q_db"], abs=1e-6)


def test_one_outer_slice_a_degree_late_leaves_44_db():
    # lo_315 and lo_135 are slice a's I switches and slice c's Q switches
    figures = hr.rejection(late(ideal_windows(), (315, 135), 1.0), weighted_gains(), PERIOD)
    expected = 20 * math.log10(2 * math.sqrt(2) / math.radians(1.0))
    for name in ("hr3_i_db", "hr3_q_db", "hr5_i_db", "hr5_q_db"):
        assert figures[name] == pytest.approx(expected, abs=0.05), name
    assert expected == pytest.approx(44.2, abs=0.05)


def test_slice_b_one_percent_heavy_leaves_56_db():
    figures = hr.rejection(ideal_windows(), weighted_gains(middle=1.01 * math.sqrt(2)), PERIOD)
    assert figures["hr3_db"] == pytest.approx(20 * math.log10(3 * 2.01 / 0.01), abs=0.02)
    assert figures["hr5_db"] == pytest.approx(20 * math.log10(5 * 2.01 / 0.01), abs=0.02)
    assert figures["hr3_db"] == pytest.approx(55.6, abs=0.05)


def test_odd_phases_a_degree_late_leave_41_db():
    figures = hr.rejection(late(ideal_windows(), (45, 135, 225, 315), 1.0), weighted_gains(), PERIOD)
    assert figures["hr3_db"] == pytest.approx(41.2, abs=0.05)
    assert figures["hr5_db"] == pytest.approx(41.2, abs=0.05)


@pytest.mark.parametrize("turn", [1.0, -1.0])
def test_outer_gain_turned_a_degree(turn):
    gains = weighted_gains()
    gains["c"]["q"] = cmath.rect(1.0, math.radians(turn))
    figures = hr.rejection(ideal_windows(), gains, PERIOD)
    assert figures["hr3_db"] == pytest.approx(20 * math.log10(2 * math.sqrt(2) * 3 / math.radians(1.0)), abs=0.05)
    assert figures["hr5_db"] == pytest.approx(20 * math.log10(2 * math.sqrt(2) * 5 / math.radians(1.0)), abs=0.05)
    assert figures["hr3_db"] == pytest.approx(53.7, abs=0.1)
    assert figures["hr3_i_db"] > 80


def test_equal_pulses_of_another_width_still_cancel():
    figures = hr.rejection(ideal_windows(width=0.3 * PERIOD, offset=25.3e-9), weighted_gains(), PERIOD)
    assert min(figures.values()) > 80


def test_gain_lag_matching_the_lo_delay_cancels_at_the_third():
    # slice a's I switches late by 1 degree of LO, and its current late by as much at 3 f_LO
    gains = weighted_gains()
    gains["a"]["i"] = cmath.rect(1.0, math.radians(-3.0))
    figures = hr.rejection(late(ideal_windows(), (315, 135), 1.0), gains, PERIOD)
    assert figures["hr3_i_db"] > 80

    # slice a, 45 degrees early, turns 2 degrees farther from slice b at f_LO and 2 degrees off at 5 f_LO
    turn = math.radians(2.0)
    fundamental = abs(math.sqrt(2) + cmath.exp(-1j * (math.pi / 4 + turn)) + cmath.exp(1j * math.pi / 4))
    fifth = abs(cmath.exp(1j * turn) - 1)
    assert figures["hr5_i_db"] == pytest.approx(20 * math.log10(5 * fundamental / fifth), abs=0.01)
    assert figures["hr5_i_db"] == pytest.approx(52.08, abs=0.01)


def sampled(windows, gains, output, harmonic, points=360000):
    time = (np.arange(points) + 0.5) / points * PERIOD
    rotation = np.exp(-2j * math.pi * harmonic * time / PERIOD)

    def on(phase):
        start, width = windows[phase]
        return ((time - start) % PERIOD) < width

    positive, negative = hr.OUTPUTS[output]
    total = 0j
    for name, switches in hr.SLICES.items():
        switching = on(switches[positive]).astype(float) - on(switches[negative])
        total += gains[name][output] * np.conj(np.mean(switching * rotation))
    return abs(total)


def test_uneven_windows_and_gains_agree_with_a_sampled_sum():
    generator = np.random.default_rng(7)
    windows = {phase: ((phase + generator.uniform(-3, 3)) * DEGREE, generator.uniform(0.22, 0.28) * PERIOD)
               for phase in hr.PHASES}
    gains = {}
    for name, weight in (("a", 1.0), ("b", math.sqrt(2)), ("c", 1.0)):
        gains[name] = {output: weight * cmath.rect(generator.uniform(0.97, 1.03), math.radians(generator.uniform(-4, 4)))
                       for output in hr.OUTPUTS}
    figures = hr.rejection(windows, gains, PERIOD)
    for output in hr.OUTPUTS:
        for n in (3, 5):
            expected = 20 * math.log10(sampled(windows, gains, output, 1) / sampled(windows, gains, output, n))
            assert figures[f"hr{n}_{output}_db"] == pytest.approx(expected, abs=0.01)
            assert 15 < expected < 45


def test_wrong_sign_of_an_outer_slice_leaves_a_plain_mixer():
    gains = weighted_gains()
    gains["a"]["i"] = -1.0
    figures = hr.rejection(ideal_windows(), gains, PERIOD)
    assert figures["hr3_i_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["hr5_i_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["hr3_q_db"] > 80


def test_swapped_phases_leave_a_plain_mixer():
    windows = ideal_windows()
    windows[135], windows[315] = windows[315], windows[135]
    figures = hr.rejection(windows, weighted_gains(), PERIOD)
    assert figures["hr3_i_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["hr3_db"] == pytest.approx(20 * math.log10(3), abs=0.01)


@pytest.mark.parametrize("gain_output, timing_phases", [("i", (90, 270)), ("q", (0, 180))])
def test_worst_of_i_and_q_is_taken_for_each_harmonic(gain_output, timing_phases):
    # one output has slice b 4% heavy (hr5 4.4 dB above hr3), the other slice b 0.5 degree late (hr3 = hr5)
    timing_output = "q" if gain_output == "i" else "i"
    gains = weighted_gains()
    gains["b"][gain_output] = 1.04 * math.sqrt(2)
    figures = hr.rejection(late(ideal_windows(), timing_phases, 0.5), gains, PERIOD)

    heavy3 = 20 * math.log10(3 * 2.04 / 0.04)
    heavy5 = 20 * math.log10(5 * 2.04 / 0.04)
    delayed = 20 * math.log10(2 / math.radians(0.5))
    assert heavy3 < delayed < heavy5
    assert figures[f"hr3_{gain_output}_db"] == pytest.approx(heavy3, abs=0.05)
    assert figures[f"hr5_{timing_output}_db"] == pytest.approx(delayed, abs=0.05)
    assert figures["hr3_db"] == figures[f"hr3_{gain_output}_db"]
    assert figures["hr5_db"] == figures[f"hr5_{timing_output}_db"]


def test_missing_phase_fails():
    windows = ideal_windows()
    del windows[225]
    with pytest.raises(MeasureError, match="lo_225"):
        hr.rejection(windows, weighted_gains(), PERIOD)


def test_missing_gain_fails():
    gains = weighted_gains()
    del gains["c"]["q"]
    with pytest.raises(MeasureError, match="slice c into q"):
        hr.rejection(ideal_windows(), gains, PERIOD)


@pytest.mark.parametrize("width", [0.0, PERIOD, -PERIOD / 4, math.nan])
def test_impossible_width_fails(width):
    windows = ideal_windows()
    windows[90] = (windows[90][0], width)
    with pytest.raises(MeasureError, match="lo_90"):
        hr.rejection(windows, weighted_gains(), PERIOD)


def test_dead_output_fails():
    gains = weighted_gains()
    for name in gains:
        gains[name]["q"] = 0.0
    with pytest.raises(MeasureError, match="Q output has no fundamental"):
        hr.rejection(ideal_windows(), gains, PERIOD)


def test_run_folder_reads_unit_weights(run):
    write_run(run, ideal_windows(offset=31.7e-9), weighted_gains(5.0 - 0.3j, 7.0 - 0.42j))
    figures = hr.figures(str(run.path))
    assert figures["hr3_db"] == pytest.approx(55.47, abs=0.02)
    assert figures["hr5_db"] == pytest.approx(59.91, abs=0.02)


def test_run_folder_reads_the_imaginary_part(run):
    gains = weighted_gains()
    gains["a"]["i"] = cmath.rect(1.0, math.radians(-3.0))
    write_run(run, late(ideal_windows(), (315, 135), 1.0), gains)
    assert hr.figures(str(run.path))["hr3_i_db"] > 80


def test_missing_row_fails(run):
    windows = ideal_windows()
    del windows[0]
    write_run(run, windows, weighted_gains())
    with pytest.raises(MeasureError, match="lo_0"):
        hr.figures(str(run.path))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.__setitem__(3, "90 1.0e-10"), "unreadable"),
    (lambda lines: lines.__setitem__(3, "90 1.0e-10 abc"), "unreadable"),
    (lambda lines: lines.__setitem__(3, "30 1.0e-10 2.0e-10"), "not one of the eight"),
    (lambda lines: lines.__setitem__(3, lines[2]), "twice"),
    (lambda lines: lines.__setitem__(0, "phase_deg begin_s width_s"), "no column start_s"),
    (lambda lines: lines.__setitem__(0, "phase_deg start_s"), "columns under"),
    (lambda lines: lines.__delitem__(slice(1, None)), "no data"),
])
def test_garbled_windows_fail(run, change, message):
    write_run(run, ideal_windows(), weighted_gains())
    path = run.path / hr.WINDOWS
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        hr.figures(str(run.path))


def test_missing_windows_file_fails(run):
    write_run(run, ideal_windows(), weighted_gains())
    (run.path / hr.WINDOWS).unlink()
    with pytest.raises(MeasureError, match=hr.WINDOWS):
        hr.figures(str(run.path))


@pytest.mark.parametrize("skip", ["gain_b_q_im", "lo_period_ps"])
def test_missing_printed_value_fails(run, skip):
    write_run(run, ideal_windows(), weighted_gains(), skip=(skip,))
    with pytest.raises(MeasureError, match=skip):
        hr.figures(str(run.path))


def test_garbled_gain_fails(run):
    write_run(run, ideal_windows(), weighted_gains())
    log = run.path / "run.log"
    log.write_text(log.read_text().replace("gain_c_i_re = ", "gain_c_i_re = nan "))
    with pytest.raises(MeasureError, match="gain_c_i_re"):
        hr.figures(str(run.path))


def test_script_prints_the_figures(run):
    write_run(run, late(ideal_windows(), (45, 135, 225, 315), 1.0), weighted_gains())
    result, figures = run.script("hr")
    assert result.returncode == 0, result.stderr
    assert figures["hr3_db"] == pytest.approx(41.2, abs=0.05)
    assert set(figures) == {"hr3_db", "hr5_db", "hr3_i_db", "hr3_q_db", "hr5_i_db", "hr5_q_db"}


def test_script_fails_on_a_missing_file(run):
    run.log(lo_period_ps=833.333)
    result, figures = run.script("hr")
    assert result.returncode != 0 and not figures and hr.WINDOWS in result.stderr

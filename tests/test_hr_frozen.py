import math

import numpy as np
import pytest

import hr
import hr_frozen
from lowindows import PHASES8

PERIOD = 1 / 1.2e9


def pulses(time, delays):
    # 25% pulses 45 degrees apart, 20 ps edges, 0.3 to 1.3 V
    columns = {}
    for index, name in enumerate(PHASES8):
        # distance from the window's centre, in lo periods
        centre = ((time - index * PERIOD / 8 - delays.get(name, 0.0)) / PERIOD - 0.125 + 0.5) % 1.0 - 0.5
        columns[name] = 0.3 + np.clip(0.5 + (0.125 - np.abs(centre)) * PERIOD / 20e-12, 0.0, 1.0)
    return columns


def write_run(run, delays=None, gains=None, periods=6):
    time = np.arange(0, periods * PERIOD, 0.5e-12)
    columns = pulses(time, delays or {})
    with open(run.path / "hr_lo.dat", "w") as handle:
        handle.write("time " + " ".join(PHASES8) + "\n")
        for row in zip(time, *(columns[name] for name in PHASES8)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    weights = gains or {"a": 5.0, "b": 7.0, "c": 5.0}
    values = {f"gain_{slice_}_{output}_{part}": (weight if part == "re" else 0.0)
              for slice_, weight in weights.items() for output in ("i", "q") for part in ("re", "im")}
    levels = {f"{node}_{state}_v": 0.5 for node in ("rfin", "dcg", "dcs", "out") for state in ("running", "frozen")}
    run.log(lo_period_ps=PERIOD * 1e12, **values, **levels)
    frequency = np.linspace(0.2e9, 2.6e9, 25)
    with open(run.path / "s11.dat", "w") as handle:
        handle.write("frequency vport vport\n")
        for value in frequency:
            handle.write(f"{value:.6e} 0.4 0.0\n")


def test_unit_weights_and_exact_phases_read_the_unit_figures(run):
    write_run(run)
    figures = hr_frozen.figures(str(run.path))
    assert figures["hr3_db"] == pytest.approx(55.5, abs=0.3)
    assert figures["hr5_db"] == pytest.approx(59.9, abs=0.3)
    assert figures["spacing_error_deg"] == pytest.approx(0.0, abs=0.02)
    # 0.4 v at the port for a 0.5 v incident wave reflects 0.2
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert (run.path / "hr_windows.dat").exists()


def test_late_phases_move_the_windows_by_their_handovers(run):
    # lo_315 and lo_135 are slice a's ip and in (and slice c's qn and qp), 1 degree late; each window opens
    # and closes at handovers with the phases 90 degrees away, so each of its edges moves by half the delay
    late = PERIOD / 360
    delays = {"lo_315": late, "lo_135": late}
    write_run(run, delays=delays)
    figures = hr_frozen.figures(str(run.path))

    expected = {}
    for index, name in enumerate(PHASES8):
        before, after = PHASES8[(index - 2) % 8], PHASES8[(index + 2) % 8]
        opens = index * PERIOD / 8 + (delays.get(name, 0) + delays.get(before, 0)) / 2
        closes = index * PERIOD / 8 + PERIOD / 4 + (delays.get(name, 0) + delays.get(after, 0)) / 2
        expected[45 * index] = (opens, closes - opens)
    gains = {name: {"i": weight, "q": weight} for name, weight in (("a", 5.0), ("b", 7.0), ("c", 5.0))}
    estimate = hr.rejection(expected, gains, PERIOD)
    assert figures["hr3_db"] == pytest.approx(estimate["hr3_db"], abs=0.2)
    assert figures["hr5_db"] == pytest.approx(estimate["hr5_db"], abs=0.2)
    assert figures["hr3_db"] < 50
    # the two late phases are half of the odd set, so the odd set reads 0.5 degrees late
    assert figures["odd_even_offset_size_deg"] == pytest.approx(0.5, abs=0.02)


def test_short_timing_record_fails(run):
    write_run(run, periods=3)
    with pytest.raises(hr_frozen.MeasureError):
        hr_frozen.figures(str(run.path))

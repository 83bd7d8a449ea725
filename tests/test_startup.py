import math

import numpy as np
import pytest

import startup
from measure import MeasureError

US = 1e-6
ENDS = {"vb_cg": 0.85, "vb_sink": 0.52, "vb_csn": 0.61, "vb_csp_drop": 0.58, "vb_lo": 0.63}
NOMINAL = 50e-6


def settling(time, end, settle, tau=0.3 * US):
    # reaches 2% of its end value exactly at settle
    start = settle - tau * math.log(50)
    return np.where(time > start, end * (1 - np.exp(-(time - start) / tau)), 0.0)


def write_run(run, supply=1.32, settle=None, stop=13 * US, iref=NOMINAL, drop=()):
    settle = settle or {}
    time = run.uneven_time(stop, 0.01 * US)
    columns = {"vdd": supply * np.clip(time / (10 * US), 0, 1)}
    for name, end in ENDS.items():
        columns[name] = settling(time, end, settle.get(name, 6.3 * US))
    columns["iref"] = np.where(time > 5 * US, iref, 0.0)
    for name in drop:
        del columns[name]
    run.table("startup.dat", time, columns)
    run.log(startup_nominal_iref=NOMINAL)
    return columns


def test_bias_settled_before_the_crossing_reads_zero(run):
    write_run(run)
    figures = startup.figures(str(run.path))
    assert figures == {"startup_us": 0.0, "reference_dead": 0}


@pytest.mark.parametrize("late", list(ENDS))
def test_late_line_in_any_position(run, late):
    write_run(run, settle={late: 9.5 * US})
    assert startup.figures(str(run.path))["startup_us"] == pytest.approx(1.32, abs=0.01)


@pytest.mark.parametrize("first, second", [("vb_cg", "vb_lo"), ("vb_lo", "vb_cg")])
def test_latest_of_two_late_lines(run, first, second):
    write_run(run, settle={first: 9.0 * US, second: 10.5 * US})
    assert startup.figures(str(run.path))["startup_us"] == pytest.approx(2.32, abs=0.01)


def test_last_exit_counts_after_a_disturbance(run):
    columns = write_run(run)
    time = run.uneven_time(13 * US, 0.01 * US)
    columns["vb_sink"] = columns["vb_sink"] * np.where((time > 9.0 * US) & (time < 9.2 * US), 1.05, 1.0)
    run.table("startup.dat", time, columns)
    assert startup.figures(str(run.path))["startup_us"] == pytest.approx(1.02, abs=0.01)


@pytest.mark.parametrize("iref", [0.0, 2e-6])
def test_dead_reference_reads_above_the_limit(run, iref):
    write_run(run, iref=iref)
    figures = startup.figures(str(run.path))
    assert figures["startup_us"] == pytest.approx(13 - 8.1818, abs=0.01)
    assert figures["startup_us"] > 2
    assert figures["reference_dead"] == 1


def test_reversed_probe_is_not_dead(run):
    write_run(run, iref=-NOMINAL)
    assert startup.figures(str(run.path))["reference_dead"] == 0


def test_supply_below_threshold_fails(run):
    write_run(run, supply=1.0)
    with pytest.raises(MeasureError, match="never"):
        startup.figures(str(run.path))


def test_short_run_fails(run):
    write_run(run, stop=10 * US)
    with pytest.raises(MeasureError, match="short"):
        startup.figures(str(run.path))


def test_missing_column_fails(run):
    write_run(run, drop=("vb_csp_drop",))
    with pytest.raises(MeasureError, match="vb_csp_drop"):
        startup.figures(str(run.path))


def test_empty_file_fails(run):
    write_run(run)
    header = (run.path / "startup.dat").read_text().splitlines()[0]
    (run.path / "startup.dat").write_text(header + "\n")
    with pytest.raises(MeasureError, match="no data"):
        startup.figures(str(run.path))


def test_script_prints_figures(run):
    write_run(run, settle={"vb_csn": 9.5 * US})
    result, figures = run.script("startup")
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx(1.32, abs=0.01)
    assert figures["reference_dead"] == 0


def test_script_fails_without_the_nominal_current(run):
    write_run(run)
    (run.path / "run.log").write_text("startup_nominal_iref = \n")
    result, figures = run.script("startup")
    assert result.returncode != 0 and not figures


def test_script_takes_the_folder_from_the_environment(run):
    write_run(run, settle={"vb_lo": 9.5 * US})
    result, figures = run.script("startup", argument=False, SIGNOFF_DIR=str(run.path))
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx(1.32, abs=0.01)


def test_script_without_a_folder_fails(run):
    result, figures = run.script("startup", argument=False)
    assert result.returncode != 0 and not figures and "SIGNOFF_DIR" in result.stderr


def test_supply_ending_on_the_threshold(run):
    # the slow corners ramp to exactly 1.08 V at 10 us
    write_run(run, supply=1.08, settle={"vb_lo": 9.8 * US}, stop=13.5 * US)
    assert startup.figures(str(run.path))["startup_us"] == 0
    write_run(run, supply=1.08, settle={"vb_lo": 11.0 * US}, stop=13.5 * US)
    assert startup.figures(str(run.path))["startup_us"] == pytest.approx(1.0, abs=0.01)

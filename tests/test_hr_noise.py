import math
import shutil
from pathlib import Path

import pytest

import hr_noise
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
SOURCE = 3.0e-17
REFERENCE_C = 290 - 273.15
LEVELS = {"rfin_running_v": 0.227, "rfin_frozen_v": 0.227, "dcg_running_v": 0.568, "dcg_frozen_v": 0.560,
          "dcs_running_v": 0.487, "dcs_frozen_v": 0.494, "out_running_v": 0.878, "out_frozen_v": 0.878}


def write_run(run, values=None, load=0.0, **changes):
    # a noiseless core: the source alone at f_LO in the cosine sum and at 7 f_LO, rejected at 3 and 5 f_LO
    printed = {}
    for k in hr_noise.HARMONICS:
        for part in hr_noise.SUMS:
            source = SOURCE if part == "cos" and k in (1, 7) else 0.0
            printed[f"noise_total_k{k}_{part}"] = source
            printed[f"noise_source_k{k}_{part}"] = source
            for device in hr_noise.DEVICES:
                printed[f"noise_device_{device}_k{k}_{part}"] = 0.0
    printed["noise_load"] = load
    printed.update(LEVELS)
    printed.update(values or {})
    printed.update(changes)
    run.log(**{name: value for name, value in printed.items() if value is not None})


def add_device(values, device, tag, density):
    values[f"noise_device_{device}_{tag}"] = density
    source = SOURCE if tag in ("k1_cos", "k7_cos") else 0.0
    values[f"noise_total_{tag}"] = values.get(f"noise_total_{tag}", source) + density


def test_noiseless_core_reads_the_seventh_harmonic_only(run):
    write_run(run)
    figures = hr_noise.figures(str(run.path), REFERENCE_C)
    assert figures["noise_factor"] == pytest.approx(1 + 1 / 49, rel=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(0.0877, abs=1e-4)
    assert figures["nf_term_k3"] == 0 and figures["nf_term_k5"] == 0
    assert figures["nf_part_source"] == pytest.approx(1 + 1 / 49, rel=1e-6)
    assert figures["nf_part_bias_and_rest"] == pytest.approx(0, abs=1e-9)


def test_sine_sum_counts_like_the_cosine_sum(run):
    values = {}
    add_device(values, "cg_a", "k1_sin", SOURCE)
    write_run(run, values)
    figures = hr_noise.figures(str(run.path), REFERENCE_C)
    assert figures["nf_term_k1"] == pytest.approx(2.0, rel=1e-6)
    assert figures["nf_part_cg_a"] == pytest.approx(1.0, rel=1e-6)


def test_harmonics_are_divided_by_k_squared(run):
    values = {}
    add_device(values, "cg_c", "k3_cos", 9 * SOURCE)
    add_device(values, "cs", "k5_sin", 12.5 * SOURCE)
    write_run(run, values)
    figures = hr_noise.figures(str(run.path), REFERENCE_C)
    assert figures["nf_term_k3"] == pytest.approx(1.0, rel=1e-6)
    assert figures["nf_term_k5"] == pytest.approx(0.5, rel=1e-6)
    assert figures["nf_part_cg_c"] == pytest.approx(1.0, rel=1e-6)
    assert figures["nf_part_cs"] == pytest.approx(0.5, rel=1e-6)
    assert figures["noise_factor"] == pytest.approx(1 + 1 / 49 + 1.5, rel=1e-6)


def test_load_term_and_parts_add_up(run):
    values = {}
    add_device(values, "sink", "k1_cos", 0.5 * SOURCE)
    write_run(run, values, load=SOURCE * 4 / math.pi**2)
    figures = hr_noise.figures(str(run.path), REFERENCE_C)
    assert figures["nf_load_term"] == pytest.approx(1.0, rel=1e-6)
    assert figures["nf_part_loads"] == pytest.approx(1.0, rel=1e-6)
    assert figures["nf_part_sink"] == pytest.approx(0.5, rel=1e-6)
    parts = sum(value for name, value in figures.items() if name.startswith("nf_part_"))
    assert parts == pytest.approx(figures["noise_factor"], rel=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2.5 + 1 / 49), abs=1e-4)


def test_source_is_referred_to_290_kelvin(run):
    # at 85 C the device noise equals the 290 K source share at f_LO, so the first term is 2
    values = {"noise_total_k1_cos": SOURCE + SOURCE * 290 / 358.15}
    write_run(run, values)
    figures = hr_noise.figures(str(run.path), 85.0)
    assert figures["nf_term_k1"] == pytest.approx(2.0, rel=1e-6)


def test_unnamed_noise_is_the_rest(run):
    write_run(run, {"noise_total_k1_cos": 1.25 * SOURCE})
    figures = hr_noise.figures(str(run.path), REFERENCE_C)
    assert figures["nf_part_bias_and_rest"] == pytest.approx(0.25, rel=1e-5)


def test_parts_above_the_total_fail(run):
    write_run(run, {"noise_device_switches_k1_cos": SOURCE})
    with pytest.raises(MeasureError, match="parts"):
        hr_noise.figures(str(run.path), REFERENCE_C)


def test_source_above_total_fails(run):
    write_run(run, {"noise_source_k3_cos": SOURCE})
    with pytest.raises(MeasureError, match="k = 3"):
        hr_noise.figures(str(run.path), REFERENCE_C)


@pytest.mark.parametrize("missing", ["noise_total_k5_sin", "noise_source_k1_cos", "noise_device_cg_b_k3_cos",
                                     "noise_load", "dcs_frozen_v"])
def test_missing_value_fails(run, missing):
    write_run(run, **{missing: None})
    with pytest.raises(MeasureError, match=missing):
        hr_noise.figures(str(run.path), REFERENCE_C)


@pytest.mark.parametrize("garbled", ["nan", "3e-17,0.0", "failed"])
def test_garbled_value_fails(run, garbled):
    write_run(run, noise_total_k3_cos=garbled)
    with pytest.raises(MeasureError, match="noise_total_k3_cos"):
        hr_noise.figures(str(run.path), REFERENCE_C)


def test_script_reads_an_ngspice_log(run):
    shutil.copy(CASES / "hr_noise_typical.log", run.path / "run.log")
    result, figures = run.script("hr_noise", SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(5.430, abs=2e-3)
    assert figures["nf_part_source"] == pytest.approx(1.006, abs=2e-3)
    assert figures["dc_error_v"] < 0.02


def test_script_fails_without_temperature(run):
    shutil.copy(CASES / "hr_noise_typical.log", run.path / "run.log")
    result, figures = run.script("hr_noise")
    assert result.returncode != 0 and not figures and "SIGNOFF_TEMP" in result.stderr

import math
import shutil
from pathlib import Path

import pytest

import noise
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
SOURCE = 1.6e-16
FOLDING_DB = 10 * math.log10(1 + 1 / 9 + 1 / 25 + 1 / 49)
LEVELS = {"rfin_running_v": 0.244, "rfin_frozen_v": 0.250, "dcg_running_v": 0.384, "dcg_frozen_v": 0.383,
          "dcs_running_v": 0.417, "dcs_frozen_v": 0.412, "out_running_v": 0.756, "out_frozen_v": 0.756}


def write_run(run, totals, sources, load, **changes):
    values = {}
    for k, total, source in zip((1, 3, 5, 7), totals, sources):
        values[f"noise_total_k{k}"] = total
        values[f"noise_source_k{k}"] = source
    values["noise_load"] = load
    values.update(LEVELS)
    values.update(changes)
    run.log(**{name: value for name, value in values.items() if value is not None})


@pytest.mark.parametrize("temperature", [27.0, 85.0, -40.0])
def test_noiseless_core_reads_the_folding_sum(run, temperature):
    write_run(run, [SOURCE] * 4, [SOURCE] * 4, 0.0)
    figures = noise.figures(str(run.path), temperature)
    assert figures["nf_dsb_db"] == pytest.approx(0.69, abs=0.005)
    assert figures["nf_dsb_db"] == pytest.approx(FOLDING_DB, abs=1e-4)
    assert figures["nf_term_k3"] == pytest.approx(1 / 9, rel=1e-6)
    assert figures["nf_load_term"] == 0


def test_source_is_referred_to_290_kelvin(run):
    # at 85 C the device noise equals the 290 K source share at f_LO, so the first term is 2
    device = SOURCE * 290 / 358.15
    write_run(run, [SOURCE + device, SOURCE, SOURCE, SOURCE], [SOURCE] * 4, 0.0)
    figures = noise.figures(str(run.path), 85.0)
    assert figures["nf_term_k1"] == pytest.approx(2.0, rel=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2 + 1 / 9 + 1 / 25 + 1 / 49), abs=1e-3)


def test_terms_and_doubling(run):
    totals = [3 * SOURCE, 2 * SOURCE, 1.5 * SOURCE, 1.2 * SOURCE]
    write_run(run, totals, [SOURCE] * 4, 0.5 * SOURCE)
    figures = noise.figures(str(run.path), 16.85)
    assert figures["nf_term_k1"] == pytest.approx(3.0, rel=1e-6)
    assert figures["nf_term_k3"] == pytest.approx(2 / 9, rel=1e-6)
    assert figures["nf_term_k7"] == pytest.approx(1.2 / 49, rel=1e-6)
    assert figures["nf_load_term"] == pytest.approx(math.pi**2 / 8, rel=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(6.571, abs=1e-3)

    write_run(run, [2 * total for total in totals], [SOURCE] * 4, SOURCE)
    doubled = noise.figures(str(run.path), 16.85)
    assert doubled["nf_dsb_db"] - figures["nf_dsb_db"] == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("missing", ["noise_total_k5", "noise_source_k7", "noise_load", "dcs_frozen_v"])
def test_missing_value_fails(run, missing):
    write_run(run, [SOURCE] * 4, [SOURCE] * 4, 0.0, **{missing: None})
    with pytest.raises(MeasureError, match=missing):
        noise.figures(str(run.path), 27.0)


@pytest.mark.parametrize("garbled", ["nan", "1.6e-16,0.0", "failed"])
def test_garbled_value_fails(run, garbled):
    write_run(run, [SOURCE] * 4, [SOURCE] * 4, 0.0, noise_total_k3=garbled)
    with pytest.raises(MeasureError, match="noise_total_k3"):
        noise.figures(str(run.path), 27.0)


def test_source_above_total_fails(run):
    write_run(run, [SOURCE] * 4, [SOURCE, 1.2 * SOURCE, SOURCE, SOURCE], 0.0)
    with pytest.raises(MeasureError, match="k = 3"):
        noise.figures(str(run.path), 27.0)


def test_last_printed_value_counts(run):
    write_run(run, [SOURCE] * 4, [SOURCE] * 4, 0.0)
    with open(run.path / "run.log", "a") as log:
        log.write(f"noise_total_k1 = {2 * SOURCE:e}\n")
    assert noise.figures(str(run.path), 16.85)["nf_term_k1"] == pytest.approx(2.0, rel=1e-6)


def test_script_reads_an_ngspice_log(run):
    shutil.copy(CASES / "noise_noiseless.log", run.path / "run.log")
    result, figures = run.script("noise", SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(FOLDING_DB, abs=1e-3)
    assert figures["dc_error_v"] == pytest.approx(0.006, abs=1e-6)
    assert figures["dc_error_dcs_v"] == pytest.approx(-0.005, abs=1e-6)


def test_dc_error_beside_the_noise_figure(run):
    write_run(run, [SOURCE] * 4, [SOURCE] * 4, 0.0, out_frozen_v=0.716)
    figures = noise.figures(str(run.path), 27.0)
    assert figures["dc_error_v"] == pytest.approx(0.040)
    assert figures["dc_error_out_v"] == pytest.approx(-0.040)


def test_script_fails_without_temperature(run):
    shutil.copy(CASES / "noise_noiseless.log", run.path / "run.log")
    result, figures = run.script("noise")
    assert result.returncode != 0 and not figures and "SIGNOFF_TEMP" in result.stderr


SHARES = {"sink": 1.0e-17, "cg": 0.5e-17, "cs_nmos": 2.0e-17, "cs_pmos": 0.2e-17,
          "gate_feeds": 0.1e-17, "switches": 0.1e-17}


def test_device_shares_are_ordered_fractions(run):
    devices = {f"noise_device_{name}_k1": value for name, value in SHARES.items()}
    write_run(run, [8e-17] * 4, [4e-17] * 4, 1e-17, **devices)
    result = noise.figures(str(run.path), temperature_c=27.0)
    shares = [name for name in result if name.startswith("noise_share_")]
    assert shares[:3] == ["noise_share_source", "noise_share_cs_nmos", "noise_share_sink"]
    assert result["noise_share_source"] == pytest.approx(0.5)
    assert result["noise_share_cs_nmos"] == pytest.approx(0.25)
    assert result["noise_share_cs_pmos"] == pytest.approx(0.025)


def test_partial_or_excess_device_shares_fail(run):
    write_run(run, [8e-17] * 4, [4e-17] * 4, 1e-17, noise_device_sink_k1=1e-17)
    with pytest.raises(MeasureError):
        noise.figures(str(run.path), temperature_c=27.0)
    devices = {f"noise_device_{name}_k1": 2 * value for name, value in SHARES.items()}
    write_run(run, [8e-17] * 4, [4e-17] * 4, 1e-17, **devices)
    with pytest.raises(MeasureError):
        noise.figures(str(run.path), temperature_c=27.0)

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError

spec = importlib.util.spec_from_file_location("iip2_spread", ROOT / "doc" / "iip2_spread.py")
iip2_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iip2_spread)

KNOWN = ROOT / "tests" / "cases" / "model_known_params.txt"
PERIOD = 1 / 2.4e9


def gates(run, late=None, periods=8):
    # four 25% pulses whose falls overlap the next rise, one phase optionally falling late
    late = late or {}
    time = np.arange(0, periods * PERIOD, 0.5e-12)
    columns = {}
    for index, name in enumerate(iip2_spread.PHASES):
        phase = (time / PERIOD - index / 4) % 1.0
        high = phase < 0.25 + late.get(name, 0.0) / PERIOD
        columns[f"lo_{name}"] = np.where(high, 1.3, 0.4) + 0.01 * np.sin(2 * math.pi * phase)
    run.table("lophase.dat", time, columns)
    run.log(lo_period_ps=PERIOD * 1e12)


def test_windows_of_a_sample(run):
    gates(run, late={"ip": 2e-12})
    starts, widths = iip2_spread.sample_windows(str(run.path))
    # the late fall moves the handover to qp, so ip gains what qp loses
    assert widths["ip"] - widths["in"] == pytest.approx(2e-12, abs=0.6e-12)
    assert widths["ip"] - widths["qp"] == pytest.approx(4e-12, abs=0.6e-12)
    assert sum(widths.values()) == pytest.approx(PERIOD, rel=1e-6)


def test_windows_replace_only_the_windows():
    base = iip2_spread.read_parameters(KNOWN)
    starts = {name: 1e-12 * index for index, name in enumerate(iip2_spread.PHASES)}
    widths = {name: 100e-12 + index * 1e-12 for index, name in enumerate(iip2_spread.PHASES)}
    changed = iip2_spread.with_windows(base, starts, widths)
    assert changed["window_width_qn_s"] == 103e-12 and changed["window_start_qp_s"] == 1e-12
    assert {key: value for key, value in changed.items() if not key.startswith("window_")} == \
           {key: value for key, value in base.items() if not key.startswith("window_")}
    assert base["window_width_qn_s"] != 103e-12


def test_unequal_windows_lower_iip2(tmp_path):
    base = iip2_spread.read_parameters(KNOWN)
    base["cg_c2"] = 0.05
    even = iip2_spread.iip2(base, str(tmp_path), "even")
    starts = {name: base[f"window_start_{name}_s"] for name in iip2_spread.PHASES}
    widths = {name: base[f"window_width_{name}_s"] for name in iip2_spread.PHASES}
    widths["ip"] += 2e-12
    widths["qp"] -= 2e-12
    skewed = iip2_spread.iip2(iip2_spread.with_windows(base, starts, widths), str(tmp_path), "skewed")
    assert skewed < even - 6


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("lo_hz 2.4e9\nwindow_start_ip_s\n")
    with pytest.raises(MeasureError, match="unparsed"):
        iip2_spread.read_parameters(path)
    path.write_text("lo_hz 2.4e9\n")
    with pytest.raises(MeasureError, match="no window"):
        iip2_spread.read_parameters(path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no sample folders"):
        iip2_spread.samples(tmp_path)

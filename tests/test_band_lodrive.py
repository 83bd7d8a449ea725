import importlib.util
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "band"))
spec = importlib.util.spec_from_file_location("lodrive_record", ROOT / "band" / "lodrive.py")
lodrive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lodrive)
from record import RecordError  # noqa: E402


def values(pairs):
    return {(row, where): (value, "V") for row, where, value in pairs}


def test_rows_pair_up_by_corner_lo_and_supply():
    rows = lodrive.lodrive_rows(values([
        ("cg_vds", "typical flo=0.4g vdd=1.32", 0.31), ("gate_pulse_top", "typical flo=0.4g vdd=1.32", 1.41),
        ("gate_pulse_top", "typical flo=2.4g vdd=1.08", 1.28), ("cg_vds", "typical flo=2.4g vdd=1.08", 0.24),
        ("power", "typical flo=2.4g vdd=1.08", 20.0)]))
    assert rows == [("typical", 0.4, 1.32, 1.41, 0.31), ("typical", 2.4, 1.08, 1.28, 0.24)]


def test_missing_partner_fails():
    with pytest.raises(RecordError, match="no cg_vds"):
        lodrive.lodrive_rows(values([("gate_pulse_top", "typical flo=0.4g vdd=1.32", 1.41)]))


def test_unreadable_run_fails():
    with pytest.raises(RecordError, match="cannot read the run"):
        lodrive.lodrive_rows(values([("gate_pulse_top", "typical vdd=1.32", 1.41)]))


def test_empty_sweep_fails():
    with pytest.raises(RecordError, match="no gate_pulse_top"):
        lodrive.lodrive_rows({})

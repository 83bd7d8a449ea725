import importlib.util
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "band"))
spec = importlib.util.spec_from_file_location("crossings_tables", ROOT / "crossings" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)
from record import RecordError, read_summary_lines  # noqa: E402


def test_table_has_a_column_a_place_and_a_blank_where_a_row_did_not_run():
    values = {("s11", "fs_cold"): (-10.9687, "dB"), ("s11", "fs_hot"): (-11.5, "dB"), ("s11_dc_error", "fs_hot"): (0.0123, "V")}
    lines = tables.table("s11", values)
    assert lines[5:8] == ["   * - Row", "     - fs_cold", "     - fs_hot"]
    assert lines[8:11] == ["   * - s11 (dB)", "     - -10.97", "     - -11.5"]
    assert lines[11:14] == ["   * - s11_dc_error (V)", "     -", "     - 0.0123"]


def test_summary_gives_names_in_order_and_the_commit(tmp_path):
    (tmp_path / "summary.log").write_text("== conversion: signoff sim c conversion --corner a\nrow x\n"
                                          "== skew_3ps: signoff sim c lophase --corner b\ncommit abc1234\n")
    assert read_summary_lines(tmp_path) == (["conversion", "skew_3ps"], "abc1234")


def test_unfinished_or_garbled_summary_fails(tmp_path):
    (tmp_path / "summary.log").write_text("== conversion: signoff sim c conversion\n")
    with pytest.raises(RecordError, match="no commit"):
        read_summary_lines(tmp_path)
    (tmp_path / "summary.log").write_text("== conversion signoff\ncommit abc1234\n")
    with pytest.raises(RecordError, match="cannot parse"):
        read_summary_lines(tmp_path)

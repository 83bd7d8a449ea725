import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("band_tables", ROOT / "band" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write(path, text):
    path.write_text("# generated\n" + text)
    return path


def test_grid_puts_corners_down_and_lo_across(tmp_path):
    rows = tables.read(write(tmp_path / "b.csv", "corner,flo_ghz,gain_db\ntypical,2.4,15.2\ntypical,0.4,16.1\n"))
    lines = tables.grid(rows, "gain_db", "flo_ghz", "Gain:")
    assert lines[5:10] == ["   * - Corner", "     - 0.4", "     - 2.4", "   * - typical", "     - 16.1"]


def test_missing_cell_fails(tmp_path):
    rows = tables.read(write(tmp_path / "b.csv", "corner,flo_ghz,gain_db\ntypical,2.4,15.2\nslow_cold,0.4,16.1\n"))
    with pytest.raises(tables.TableError, match="no gain_db"):
        tables.grid(rows, "gain_db", "flo_ghz", "Gain:")


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read(tmp_path / "absent.csv")
    with pytest.raises(tables.TableError, match="no rows"):
        tables.read(write(tmp_path / "e.csv", ""))

"""Datasheet table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_tables  # noqa: E402


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},ps,schematic\n" for r, w, v in rows))


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer_both_orders(tmp_path, order):
    rows = [("delay", "tt vcm=0.25", 500), ("delay", "tt vcm=1.45", 520),
            ("delay", "ss_hot vcm=1.45", 915), ("delay", "ff_cold vcm=0.85", 410),
            ("delay", "crossing vcm=0.85", 2000)]
    write_values(tmp_path / "values.csv", rows[::order])
    values = datasheet_tables.read_values(tmp_path / "values.csv")
    assert datasheet_tables.spread(values, "delay") == (410, 520, 915)
    assert "| 410 | 520 | 915 | ps |" in datasheet_tables.markdown(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError, match="missing"):
        datasheet_tables.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("delay", "tt vcm=0.25", "5x0")])
    with pytest.raises(datasheet_tables.TableError, match="not a number"):
        datasheet_tables.read_values(tmp_path / "values.csv")


def test_missing_row_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("delay", "tt vcm=0.25", 500)])
    values = datasheet_tables.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet_tables.TableError, match="no figure"):
        datasheet_tables.spread(values, "jitter")


@pytest.mark.parametrize("order", [1, -1])
def test_by_corner_ranges_both_orders(tmp_path, order):
    rows = [("delay", "tt vcm=0.25", 500), ("delay", "tt vcm=1.45", 520),
            ("delay", "ss_hot vcm=1.45", 915), ("delay", "ff_cold vcm=0.85", 410)]
    write_values(tmp_path / "values.csv", rows[::order])
    table = datasheet_tables.by_corner(datasheet_tables.read_values(tmp_path / "values.csv"))
    assert "| ps | 500 to 520 |  | 915 | 410 |" in table


@pytest.mark.parametrize("order", [1, -1])
def test_typical_margin_is_least_at_tt(tmp_path, order):
    rows = [("stability", "tt vcm=0.25", 54.1), ("stability", "tt vcm=0.85", 51.7),
            ("stability", "ff_cold vcm=0.85", 47.5), ("stability", "ss_hot vcm=0.25", 63.5)]
    write_values(tmp_path / "values.csv", rows[::order])
    values = datasheet_tables.read_values(tmp_path / "values.csv")
    assert datasheet_tables.spread(values, "stability") == (47.5, 51.7, 63.5)

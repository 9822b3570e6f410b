import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wireload_table as table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wireload"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_rows_follow_the_include():
    names = [row["name"] for row in table.rows(CASES / "config.toml")]
    assert names == ["spur", "window", "floor", "cases"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_least_margin_in_either_order(order):
    row = {"name": "window", "min": 12, "max": 25}
    entries = [(13.0, "ss_cold"), (24.5, "ff_cold"), (18.0, "tt")]
    if order:
        entries.reverse()
    assert table.worst(row, entries) == (pytest.approx(0.5), 24.5, "ff_cold")
    spur = {"name": "spur", "max": -35}
    pair = [(-57.4, "ss_hot"), (-60.8, "tt")][:: 1 if order else -1]
    assert table.worst(spur, pair)[1:] == (-57.4, "ss_hot")
    assert table.worst(spur, pair)[0] == pytest.approx(22.4)


def test_a_missed_limit_has_a_negative_margin():
    assert table.margin({"name": "floor", "min": 4}, 3.5) == pytest.approx(-0.5)
    assert table.margin({"name": "spur", "max": -35}, -30) == pytest.approx(-5)


def test_table_of_two_runs(tmp_path):
    nominal = table.read_values(write(tmp_path, "a.csv", "spur,tt,-60,dBc,schematic\nwindow,tt,16,MHz,schematic\n"))
    doubled = table.read_values(write(tmp_path, "b.csv", "spur,tt,-50,dBc,schematic\n"))
    text = table.table(CASES / "config.toml", nominal, doubled)
    assert "| spur | at most -35 dBc | -60 (tt) | 25 | -50 (tt) | 15 |" in text
    assert "| window | at least 12, at most 25 MHz | 16 (tt) | 4 | not measured |  |" in text
    assert "| floor (stretch) |" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.read_values(tmp_path / "none.csv")
    with pytest.raises(ValueError):
        table.read_values(write(tmp_path, "c.csv", "spur,tt,abc,dBc,schematic\n"))
    with pytest.raises(ValueError):
        table.read_values(write(tmp_path, "d.csv", "spur,tt,nan,dBc,schematic\n"))
    bad = tmp_path / "e.csv"
    bad.write_text("name,value\nspur,-60\n")
    with pytest.raises(ValueError):
        table.read_values(bad)
    with pytest.raises(ValueError):
        table.margin({"name": "loose"}, 1.0)

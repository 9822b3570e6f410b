import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"


def read(*names):
    return area.read_netlists([CASES / name for name in names])


def test_one_four_fin_device():
    found = area.tally(read("leaf.spice", "single.spice"), "single")
    assert found.devices == 1
    assert found.fins == 4
    # eight fin pitches by two gate pitches (the gate and its diffusion break)
    assert found.device_um2 == pytest.approx(8 * 0.027 * 2 * 0.054, rel=1e-9)
    assert found.placed_um2 == pytest.approx(1.5 * 8 * 0.027 * 2 * 0.054, rel=1e-9)
    assert found.wire_loads == 1
    assert found.cap_um2 == 0


def test_long_device_is_folded_into_series_gates():
    found = area.tally(read("long.spice"), "long")
    assert found.gates == 4
    assert found.device_um2 == pytest.approx(12 * 0.027 * 5 * 0.054, rel=1e-9)


def test_capacitors_and_resistor():
    found = area.tally(read("passives.spice"), "passives")
    assert found.mos_cap_f == pytest.approx(10e-12)
    assert found.mom_cap_f == pytest.approx(1e-12)
    assert found.cap_um2 == pytest.approx(10000 / 10 + 1000 / 2)
    assert found.resistance_ohm == pytest.approx(50e3)
    assert found.resistor_um2 == pytest.approx(100 * 0.1 * 0.2)
    assert found.wire_loads == 2
    assert found.devices == 0


def test_hierarchy_counts_every_instance():
    subckts = read("leaf.spice", "hierarchy.spice")
    found = area.tally(subckts, "top")
    assert found.devices == 9
    assert found.device_um2 == pytest.approx(9 * 8 * 0.027 * 2 * 0.054, rel=1e-9)
    rows = area.blocks(subckts, "top")
    assert [(instance, cell, count) for instance, cell, _, count in rows] == [("x1", "mid", 1), ("x2", "mid", 2)]
    text, total = area.table(rows)
    assert total.devices == 9
    assert "| x2 (m=2) | mid | 6 |" in text


@pytest.mark.parametrize("names", [
    ["missing.spice"],
    ["missing_child.spice"],
    ["unparsed_source.spice"],
    ["no_nfin.spice"],
    ["wrong_model.spice"],
    ["garbled_value.spice"],
    ["leaf.spice", "leaf.spice"],
])
def test_bad_netlists_fail(names):
    with pytest.raises(area.NetlistError):
        subckts = read(*names)
        area.tally(subckts, next(iter(subckts)))


def test_missing_top_fails_in_main(capsys):
    assert area.main([str(CASES / "leaf.spice"), "--top", "aucqua"]) == 1
    assert "aucqua" in capsys.readouterr().err

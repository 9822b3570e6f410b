import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_jitter  # noqa: E402


def result(rj, ring):
    return {"rj_s": rj, "by_source_s": {"ring": ring, "pump": 0.1e-12},
            "share": {"ring": 0.9, "regulator and VBG": 0.1}}


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_ratio_sets_rj_in_either_order(order, capsys):
    results = {6: result(1.7e-12, 1.5e-12), 8: result(2.1e-12, 1.9e-12)}
    if order:
        results = dict(reversed(list(results.items())))
    worst = model_jitter.show_jitter(results)
    lines = capsys.readouterr().out.splitlines()
    assert worst == 8
    assert "rj_ps = 2.1" in lines
    assert "rj_ps_n6 = 1.7" in lines
    assert "rj_share_regulator_VBG_pct = 10" in lines


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_ratio_sets_sij_in_either_order(order, capsys):
    paths = {"cpu_s": {"total": 20.0}, "rejection": {"freq_hz": [1e6, 1e8], "db": [50.0, 30.0]}}
    results = {6: {"sij_pp_ps": 0.4, "worst_hz": 1e8}, 7: {"sij_pp_ps": 1.2, "worst_hz": 1e7}}
    if order:
        results = dict(reversed(list(results.items())))
    model_jitter.show_supply(paths, results)
    lines = capsys.readouterr().out.splitlines()
    assert "sij_pp_ps = 1.2" in lines
    assert "sij_worst_mhz_n7 = 10" in lines
    assert "model_ldo_rejection_100mhz_db = 30" in lines


def test_a_ratio_without_a_lock_point_fails():
    with pytest.raises(ValueError):
        model_jitter.lock_point({}, {"band": 22, "icp": 24}, 7)

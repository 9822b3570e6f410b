import math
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


def noise_inputs(sensitivity):
    params = {"ring": {"rail_sensitivity": 0.3},
              "filter": {"r_ohm": 5e3, "c1_f": 8e-12, "c2_f": 400e-15}, "ldo": {"final_v": 0.55},
              "f_ref_hz": 250e6}
    shared = {"rail": {"freq_hz": [1e4, 1e9], "total_v2hz": [1e-16, 1e-16]},
              "pump": {"average_freq_hz": [1e4, 1e9], "average_a2hz": [1e-24, 1e-24]}}
    edges = {name: {"sigma_s": 10e-15, "rate_hz": 250e6} for name in ("detector", "divn", "div2", "buffer")}
    lock = {"ratio": 7, "band": 27, "kvco_hz_per_v": 2e9, "f_ring_hz": 3.5e9, "icp_a": 100e-6,
            "rail_sensitivity": sensitivity}
    ring = {"white_s2": 1e-30, "flicker_s3": 1e-25}
    return params, lock, ring, shared, edges


def test_rail_noise_takes_the_lock_point_sensitivity_whatever_its_sign():
    settings = {"temp": 25.0}
    rail = [model_jitter.sources(settings, *noise_inputs(value))["regulator and VBG"][0](1e6)
            for value in (-0.6, 0.6, 0.2)]
    # 1e-16 V^2/Hz through (0.6 / 0.55 / 2 pi 1 MHz)^2
    assert rail[0] == pytest.approx(1e-16 * (0.6 / 0.55 / (2 * math.pi * 1e6)) ** 2, rel=1e-9)
    assert rail[1] == pytest.approx(rail[0], rel=1e-12)
    assert rail[2] == pytest.approx(rail[0] / 9, rel=1e-9)

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.analysis import (lock_point_figures, lock_vctrl, sampled_loop, sampled_step,  # noqa: E402
                            step_error_pct)
from model.plant import PlantError, load_params  # noqa: E402

# typed-in stand-in values, see tests/cases/model/README.md
TT = Path(__file__).resolve().parent / "cases" / "model" / "tt.json"

KVCO = 1.6e9
ICP = 144e-6
R = 5900.0
C1 = 7.6e-12
C2 = 3.8e-13
RATIO = 14


def second_order(kvco, icp, r, c1, ratio):
    gain = icp * kvco / (ratio * c1)
    tau = r * c1
    wc = math.sqrt((gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2)
    return wc / (2 * math.pi), math.degrees(math.atan(wc * tau)), gain, tau


def test_second_order_limit_matches_closed_form():
    f_c, pm, _, _ = second_order(KVCO, ICP, R, C1, RATIO)
    figures = sampled_loop(KVCO, ICP, R, C1, C1 * 1e-6, RATIO, 2000 * f_c)
    assert figures["bw_hz"] == pytest.approx(f_c, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["bw_ct_hz"] == pytest.approx(f_c, rel=1e-6)
    assert figures["pm_ct_deg"] == pytest.approx(pm, abs=0.01)


def test_bandwidth_follows_the_loop_gain_formula():
    # zero and pole far from crossover, so f_c = Icp R Kvco / (2 pi ratio)
    expected = ICP * R * KVCO / (2 * math.pi * RATIO)
    figures = sampled_loop(KVCO, ICP, R, 1e-9, 1e-14, RATIO, 1e12)
    assert figures["bw_ct_hz"] == pytest.approx(expected, rel=0.01)
    double = sampled_loop(KVCO, 2 * ICP, R, 1e-9, 1e-14, RATIO, 1e12)
    assert double["bw_ct_hz"] / figures["bw_ct_hz"] == pytest.approx(2.0, rel=0.01)


def test_sampled_margin_is_lower_at_one_fifteenth():
    continuous = sampled_loop(KVCO, ICP, R, C1, C2, RATIO, 1e13)
    f_ref = 15 * continuous["bw_ct_hz"]
    figures = sampled_loop(KVCO, ICP, R, C1, C2, RATIO, f_ref)
    assert figures["pm_ct_deg"] == pytest.approx(continuous["pm_ct_deg"], abs=1e-9)
    assert figures["pm_deg"] < figures["pm_ct_deg"] - 1.0
    assert figures["pm_deg"] > 45.0


def test_sampled_step_matches_continuous_second_order():
    f_c, _, gain, tau = second_order(KVCO, ICP, R / 3, C1, RATIO)
    f_ref = 1000 * f_c
    cycles = 3000
    error = sampled_step(KVCO, ICP, R / 3, C1, C1 * 1e-6, RATIO, f_ref, 1.0, cycles)
    wn = math.sqrt(gain)
    zeta = wn * tau / 2
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.arange(cycles) / f_ref
    expected = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert np.max(np.abs(error - expected)) < 0.01


def test_unstable_loop_has_no_sampled_margin():
    figures = sampled_loop(KVCO, 40 * ICP, R, C1, C2, RATIO, 250e6)
    assert math.isnan(figures["pm_deg"])


@pytest.mark.parametrize("bad", [float("nan"), -1.6e9, 0.0, "1.6e9", None])
def test_garbled_loop_input_raises(bad):
    with pytest.raises(ValueError):
        sampled_loop(bad, ICP, R, C1, C2, RATIO, 250e6)
    with pytest.raises(ValueError):
        sampled_loop(KVCO, ICP, R, C1, bad, RATIO, 250e6)


# lock point

def curved_params():
    params = load_params(TT)
    grid = params["ring"]["vctrl_v"]
    params["ring"]["bands"] = {"3": [3.0e9 * (1 + 0.45 * (v - 0.325) + 1.0 * (v - 0.325) ** 2) for v in grid]}
    count = len(grid)
    params["pump"]["up_unit_a"] = [6e-6] * count
    params["pump"]["dn_unit_a"] = [5e-6] * count
    return params


@pytest.mark.parametrize("vctrl", [0.25, 0.325, 0.41])
def test_lock_point_uses_local_slope_and_mean_pump(vctrl):
    params = curved_params()
    figures = lock_point_figures(params, 3, vctrl, 24, 1)
    slope = 3.0e9 * (0.45 + 2.0 * (vctrl - 0.325))
    assert figures["kvco_hz_per_v"] == pytest.approx(slope, rel=0.01)
    assert figures["icp_a"] == pytest.approx(24 * 5.5e-6, rel=1e-12, abs=0)
    direct = sampled_loop(slope, 24 * 5.5e-6, R, C1, C2, 14, 250e6)
    assert figures["bw_hz"] == pytest.approx(direct["bw_hz"], rel=0.01)


def test_steeper_lock_point_gives_wider_loop_in_both_orders():
    params = curved_params()
    low = lock_point_figures(params, 3, 0.22, 24, 1)
    high = lock_point_figures(params, 3, 0.43, 24, 1)
    assert high["kvco_hz_per_v"] > 1.5 * low["kvco_hz_per_v"]
    assert high["bw_hz"] > low["bw_hz"]
    assert lock_point_figures(params, 3, 0.43, 24, 2)["bw_hz"] < high["bw_hz"]


def test_tt_set_at_code_24():
    params = load_params(TT)
    vctrl = lock_vctrl(params, 15, 1)
    figures = lock_point_figures(params, 15, vctrl, 24, 1)
    assert 13e6 < figures["bw_hz"] < 20e6
    assert figures["pm_deg"] < figures["pm_ct_deg"]


def test_lock_point_refuses_what_was_not_measured():
    params = curved_params()
    with pytest.raises(PlantError, match="band 4"):
        lock_point_figures(params, 4, 0.3, 24, 1)
    with pytest.raises(PlantError):
        lock_point_figures(params, 3, 0.55, 24, 1)
    broken = copy.deepcopy(params)
    del broken["filter"]["r_ohm"]
    with pytest.raises(PlantError, match="filter.r_ohm"):
        lock_point_figures(broken, 3, 0.3, 24, 1)


# step error

def test_step_error_known_values_in_both_orders():
    reference = [10.0, 5.0, 0.0, -2.0]
    model = [12.0, 5.0, -1.0, -2.0]
    assert step_error_pct(model, reference) == pytest.approx(100 * 3 / 17)
    assert step_error_pct(reference, model) == pytest.approx(100 * 3 / 20)
    assert step_error_pct(reference, reference) == 0.0


def test_step_error_catches_a_swapped_sign():
    reference = np.array([70.0, 40.0, 15.0, -5.0, -8.0])
    assert step_error_pct(-reference, reference) == pytest.approx(200.0)


@pytest.mark.parametrize("model, reference", [
    ([1.0, float("nan"), 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    ([1.0], [1.0]),
])
def test_step_error_garbled_input_raises(model, reference):
    with pytest.raises(ValueError):
        step_error_pct(model, reference)

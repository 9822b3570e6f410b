import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.analysis import lock_point_figures, lock_vctrl, sampled_step, step_error_pct  # noqa: E402
from model import plant as plant_module  # noqa: E402
from model.plant import Curve, Plant, PlantError, add_fits, curve_fits, load_params  # noqa: E402

# typed-in stand-in values, see tests/cases/model/README.md
TT = Path(__file__).resolve().parent / "cases" / "model" / "tt.json"
BAND = 15
CODE = 24


@pytest.fixture(scope="module")
def params():
    return load_params(TT)


@pytest.fixture(scope="module")
def lock_v(params):
    return lock_vctrl(params, BAND, 1)


def flat_pump(params, up=6e-6, dn=6e-6):
    flat = copy.deepcopy(params)
    count = len(flat["pump"]["vctrl_v"])
    flat["pump"]["up_unit_a"] = [up] * count
    flat["pump"]["dn_unit_a"] = [dn] * count
    return flat


def scaled_kvco(params, factor, vctrl):
    scaled = copy.deepcopy(params)
    curve = scaled["ring"]["bands"][str(BAND)]
    f_lock = float(np.interp(vctrl, scaled["ring"]["vctrl_v"], curve))
    scaled["ring"]["bands"][str(BAND)] = [f_lock + factor * (f - f_lock) for f in curve]
    return scaled


def step_run(params, vctrl, step_s, cycles, **start):
    plant = Plant(params, start=dict(vctrl=vctrl, band=BAND, icp=CODE, nsel=1, phase_s=step_s, **start))
    plant.advance((cycles + 1) * plant.ref_period)
    return plant, np.array([record["phase_error_s"] for record in plant.history[:cycles]])


def edges(events, name, level):
    return np.array([t for t, kind, value in events if kind == name and value == level])


# dividers

def test_hold_gives_exact_cnt_and_div_periods(params, lock_v):
    plant = Plant(params, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=0.0, cp_en=0))
    freq = 3.61e9
    plant.hold(freq)
    events = plant.advance(200e-9)
    cnt_rise = edges(events, "cnt", 1)
    cnt_fall = edges(events, "cnt", 0)
    div_rise = edges(events, "div", 1)
    assert len(cnt_rise) > 300 and len(div_rise) > 20
    assert np.max(np.abs(np.diff(cnt_rise) - 2 / freq)) < 1e-15
    assert np.max(np.abs(np.diff(div_rise) - 14 / freq)) < 1e-15

    # CNT is high for one ring period, and DIV rises 30 ps after its CNT edge
    first = np.searchsorted(cnt_fall, cnt_rise[0])
    assert abs(cnt_fall[first] - cnt_rise[0] - 1 / freq) < 1e-15
    after_cnt = div_rise - cnt_rise[np.searchsorted(cnt_rise, div_rise) - 1]
    assert np.allclose(after_cnt, 30e-12, rtol=0, atol=1e-15)
    div_fall = edges(events, "div", 0)
    high = div_fall[np.searchsorted(div_fall, div_rise[:-1])] - div_rise[:-1]
    assert np.allclose(high, 6 / freq, rtol=0, atol=1e-15)


@pytest.mark.parametrize("nsel, ratio", [(0, 6), (1, 7), (2, 8)])
def test_ratio_follows_nsel(params, nsel, ratio):
    plant = Plant(params, start=dict(vctrl=0.3, band=BAND, icp=CODE, nsel=nsel, phase_s=0.0, cp_en=0))
    plant.hold(3.2e9)
    div = np.diff(edges(plant.advance(100e-9), "div", 1))
    assert np.allclose(div, 2 * ratio / 3.2e9, rtol=0, atol=1e-15)


@pytest.mark.parametrize("direction", [1, -1])
def test_slip_moves_div_count_by_one(params, lock_v, direction):
    counts = []
    for slip in (False, True):
        plant = Plant(params, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=0.0, cp_en=0))
        plant.hold(3.5e9)
        before = plant.advance(50e-9)
        if slip:
            plant.slip(direction)
        after = plant.advance(150e-9)
        counts.append(len(edges(before + after, "div", 1)))
    assert counts[1] - counts[0] == direction

    # a swallowed edge leaves one REF cycle with no DIV edge within half a period
    missing = [record for record in plant.history if record["phase_error_s"] is None]
    assert len(missing) == (1 if direction < 0 else 0)
    assert all(abs(record["phase_error_s"]) < 1e-15 for record in plant.history if record not in missing)


# filter

def filter_ode(params, current, preset=None):
    r = params["filter"]["r_ohm"]
    c1 = params["filter"]["c1_f"]
    c2 = params["filter"]["c2_f"]
    tau = params["presets"]["tau_s"]

    def rates(t, state):
        v2, v1 = state
        i2 = current(t) - (v2 - v1) / r
        i1 = (v2 - v1) / r
        if preset is not None:
            i2 -= c2 * (v2 - preset) / tau
            i1 -= c1 * (v1 - preset) / tau
        return [i2 / c2, i1 / c1]

    return rates


def test_filter_matches_fine_integration_with_pump(params):
    flat = flat_pump(params)
    step = 150e-12
    plant = Plant(flat, start=dict(vctrl=0.33, c1=0.31, band=BAND, icp=CODE, nsel=1, phase_s=step))
    plant.hold(plant.frequency_hz)
    plant.advance(6e-9)

    pfd = flat["pfd"]
    period = plant.ref_period
    up = (period + pfd["ref_delay_s"], period + step + pfd["div_delay_s"] + pfd["reset_s"])
    dn = (period + step + pfd["div_delay_s"], up[1])
    unit = CODE * 6e-6

    def current(t):
        return unit * ((up[0] <= t < up[1]) - (dn[0] <= t < dn[1]))

    solution = solve_ivp(filter_ode(flat, current), (0, 6e-9), [0.33, 0.31], method="LSODA",
                         rtol=1e-11, atol=1e-13, max_step=2e-12)
    assert abs(plant.vctrl - solution.y[0, -1]) < 2e-6
    assert abs(plant.c1 - solution.y[1, -1]) < 2e-6


def test_preset_matches_fine_integration(params):
    plant = Plant(params, start=dict(vctrl=0.45, c1=0.2, band=BAND, icp=CODE, nsel=1, phase_s=0.0,
                                     cp_en=0, pre_en=1, pre_sel=1))
    plant.advance(7e-9)
    solution = solve_ivp(filter_ode(params, lambda t: 0.0, preset=0.325), (0, 7e-9), [0.45, 0.2],
                         method="LSODA", rtol=1e-11, atol=1e-13)
    assert abs(plant.vctrl - solution.y[0, -1]) < 1e-8
    assert abs(plant.c1 - solution.y[1, -1]) < 1e-8
    mean = (7.6e-12 * plant.c1 + 3.8e-13 * plant.vctrl) / 7.98e-12
    start = (7.6e-12 * 0.2 + 3.8e-13 * 0.45) / 7.98e-12
    assert mean - 0.325 == pytest.approx((start - 0.325) * math.exp(-7e-9 / 5e-9), rel=1e-9, abs=0)


def test_up_pulse_charge_is_conserved(params):
    flat = flat_pump(params, up=6e-6, dn=5e-6)
    step = 100e-12
    plant = Plant(flat, start=dict(vctrl=0.325, band=BAND, icp=CODE, nsel=1, phase_s=step))
    plant.hold(plant.frequency_hz)
    plant.advance(plant.ref_period + 1e-9)
    c1, c2 = flat["filter"]["c1_f"], flat["filter"]["c2_f"]
    charge = (c1 * (plant.c1 - 0.325) + c2 * (plant.vctrl - 0.325))

    # UP stands from its own edge to the end of the reset pulse, DN for the reset pulse alone
    up_width = step + flat["pfd"]["div_delay_s"] - flat["pfd"]["ref_delay_s"] + flat["pfd"]["reset_s"]
    expected = CODE * (6e-6 * up_width - 5e-6 * flat["pfd"]["reset_s"])
    assert charge == pytest.approx(expected, rel=1e-9, abs=0)
    plant.advance(2 * plant.ref_period)
    assert plant.history[1]["charge_c"] == pytest.approx(expected, rel=1e-9, abs=0)


# detector

def test_detector_held_while_pump_disabled(params, lock_v):
    plant = Plant(params, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=-1.5e-9, cp_en=0))
    plant.advance(20e-9)
    assert plant.vctrl == pytest.approx(lock_v, abs=1e-12)
    assert not plant.up and not plant.dn


def test_leading_div_drives_vctrl_down_after_enable(params, lock_v):
    plant = Plant(params, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=-0.5e-9, cp_en=0))
    plant.advance(10.5 * plant.ref_period)
    plant.set_controls(cp_en=1)
    plant.advance(11.9 * plant.ref_period)
    assert plant.history[10]["phase_error_s"] == pytest.approx(-0.5e-9, abs=1e-15)
    assert plant.vctrl < lock_v - 0.01


# loop

def test_small_step_matches_second_order_closed_form():
    # a slow loop with a far pole is close to the continuous second-order loop
    params = load_params(TT)
    grid = params["ring"]["vctrl_v"]
    kvco = 1.6e9
    params["ring"]["bands"] = {"0": [3.5e9 + kvco * (v - 0.325) for v in grid]}
    params["pump"]["up_unit_a"] = [1e-6] * len(grid)
    params["pump"]["dn_unit_a"] = [1e-6] * len(grid)
    params["filter"] = {"r_ohm": 5000.0, "c1_f": 100e-12, "c2_f": 0.1e-12}
    code = 10
    plant = Plant(params, start=dict(vctrl=0.325, band=0, icp=code, nsel=1, phase_s=20e-12))
    cycles = 300
    plant.advance((cycles + 1) * plant.ref_period)
    error = np.array([record["phase_error_s"] for record in plant.history[:cycles]])

    wn = math.sqrt(code * 1e-6 * kvco / (14 * 100e-12))
    zeta = wn * 5000 * 100e-12 / 2
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.arange(cycles) * plant.ref_period
    expected = 20e-12 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert np.max(np.abs(error - expected)) < 0.03 * 20e-12
    assert np.min(error) < -0.1 * 20e-12


@pytest.mark.parametrize("step", [5e-12, 70e-12])
def test_step_response_matches_the_sampled_loop(params, lock_v, step):
    figures = lock_point_figures(params, BAND, lock_v, CODE, 1)
    filt = params["filter"]
    expected = sampled_step(figures["kvco_hz_per_v"], figures["icp_a"], filt["r_ohm"], filt["c1_f"],
                            filt["c2_f"], 14, params["f_ref_hz"], step, 40)
    error = step_run(params, lock_v, step, 40)[1]
    assert np.max(np.abs(error - expected)) < 0.005 * step
    assert np.min(error) < -0.1 * step


def test_step_error_fails_a_loop_with_scaled_kvco(params, lock_v):
    nominal = step_run(params, lock_v, 70e-12, 40)[1]
    assert step_error_pct(step_run(params, lock_v, 70e-12, 40)[1], nominal) == 0.0
    for factor in (1.5, 1 / 1.5):
        other = step_run(scaled_kvco(params, factor, lock_v), lock_v, 70e-12, 40)[1]
        assert step_error_pct(other, nominal) > 20.0
        assert step_error_pct(nominal, other) > 20.0


def test_swapped_loop_sign_diverges(params, lock_v):
    swapped = scaled_kvco(params, -1.0, lock_v)
    plant = Plant(swapped, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=30e-12))
    with pytest.raises(PlantError, match="not known"):
        plant.advance(60 * plant.ref_period)
    error = [record["phase_error_s"] for record in plant.history if record["phase_error_s"] is not None]
    assert np.all(np.diff(error) > 0)
    assert error[-1] > 10 * error[0]


def test_lock_settles_and_holds(params, lock_v):
    plant, error = step_run(params, lock_v, 70e-12, 120)
    assert abs(error[0] - 70e-12) < 1e-15
    assert np.max(np.abs(error[80:])) < 0.5e-12
    assert abs(plant.vctrl - lock_v) < 1e-3


def test_cold_start_from_presets(params):
    plant = Plant(params, nsel=1, seed=3)
    plant.set_controls(ldo_en=1, band=BAND, icp=CODE, pre_en=1, pre_sel=1)
    events = plant.advance(90e-9)
    assert events == []
    events = plant.advance(0.6e-6)
    rises = edges(events, "cnt", 1)
    assert len(rises) > 100
    assert np.allclose(np.diff(rises), 2 / 3.5e9, rtol=1e-6)
    assert rises[0] > 100e-9
    plant.advance(0.6e-6 + plant.ref_period / 2)
    plant.set_controls(pre_en=0, cp_en=1)
    plant.advance(1.6e-6)
    assert abs(plant.history[-2]["phase_error_s"]) < 1e-12


def test_jitter_is_seeded_and_of_the_given_size(params, lock_v):
    runs = []
    for seed in (5, 5, 6):
        plant = Plant(params, seed=seed, jitter_rms_s=2e-12,
                      start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=0.0, cp_en=0))
        plant.hold(3.5e9)
        plant.advance(801 * plant.ref_period)
        runs.append(np.array([record["phase_error_s"] for record in plant.history[:800]]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert np.std(runs[0]) == pytest.approx(2e-12, rel=0.1, abs=0)


# garbled input

def write_params(tmp_path, params):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


def test_non_rising_grid_raises(tmp_path, params):
    broken = copy.deepcopy(params)
    broken["ring"]["vctrl_v"][3] = broken["ring"]["vctrl_v"][2]
    with pytest.raises(PlantError):
        load_params(write_params(tmp_path, broken))


def test_missing_key_raises(tmp_path, params):
    broken = copy.deepcopy(params)
    del broken["filter"]["c2_f"]
    with pytest.raises(PlantError, match="filter.c2_f"):
        load_params(write_params(tmp_path, broken))


def test_nan_raises(tmp_path, params):
    broken = copy.deepcopy(params)
    broken["pump"]["up_unit_a"][4] = float("nan")
    with pytest.raises(PlantError):
        load_params(write_params(tmp_path, broken))


def test_unmeasured_band_raises(params, lock_v):
    partial = copy.deepcopy(params)
    del partial["ring"]["bands"]["16"]
    plant = Plant(partial, start=dict(vctrl=lock_v, band=BAND, icp=CODE, nsel=1, phase_s=0.0))
    plant.advance(5e-9)
    plant.set_controls(band=16)
    with pytest.raises(PlantError, match="band 16"):
        plant.advance(6e-9)


def test_vctrl_far_outside_the_curve_raises(params):
    plant = Plant(params, start=dict(vctrl=0.13, band=BAND, icp=CODE, nsel=1, phase_s=0.0, cp_en=0))
    plant.advance(2e-9)
    with pytest.raises(PlantError):
        Plant(params, start=dict(vctrl=0.10, band=BAND, icp=CODE, nsel=1, phase_s=0.0))


def test_bad_control_raises(params):
    plant = Plant(params)
    with pytest.raises(ValueError):
        plant.set_controls(icp=64)
    with pytest.raises(ValueError):
        plant.set_controls(bandwidth=3)
    with pytest.raises(ValueError):
        plant.advance(-1e-9)


def by_code_pump(params):
    coded = copy.deepcopy(params)
    count = len(coded["pump"]["vctrl_v"])
    coded["pump"]["by_code"] = {
        "8": {"up_unit_a": [8e-6] * count, "dn_unit_a": [7e-6] * count},
        "24": {"up_unit_a": [6e-6] * count, "dn_unit_a": [6e-6] * count},
        "63": {"up_unit_a": [3e-6] * count, "dn_unit_a": [4e-6] * count},
    }
    return coded


def test_pump_unit_current_follows_the_code(params):
    from model.plant import unit_currents
    pump = by_code_pump(params)["pump"]
    up, dn = unit_currents(pump, 16)
    assert up[0] == pytest.approx(7e-6) and dn[0] == pytest.approx(6.5e-6)
    up, dn = unit_currents(pump, 24)
    assert up[0] == pytest.approx(6e-6)
    up, dn = unit_currents(pump, 4)
    assert up[0] == pytest.approx(8e-6) and dn[0] == pytest.approx(7e-6)
    up, _ = unit_currents(pump, 63)
    assert up[0] == pytest.approx(3e-6)


def test_pump_by_code_moves_the_bandwidth(params, lock_v):
    coded = by_code_pump(params)
    low = lock_point_figures(coded, BAND, lock_v, 8, 1)
    high = lock_point_figures(coded, BAND, lock_v, 63, 1)
    assert low["icp_a"] == pytest.approx(8 * 7.5e-6)
    assert high["icp_a"] == pytest.approx(63 * 3.5e-6)


def test_pump_by_code_garbled_fails(params):
    from model.plant import unit_currents
    pump = by_code_pump(params)["pump"]
    pump["by_code"]["63"]["up_unit_a"] = [3e-6]
    with pytest.raises(PlantError):
        unit_currents(pump, 40)
    pump["by_code"]["x"] = pump["by_code"].pop("63")
    with pytest.raises(PlantError):
        unit_currents(pump, 40)


# curve fits passed to the logic simulation
def test_fit_of_a_line_is_the_line():
    curve = Curve([0.1, 0.2, 0.3, 0.4], [1.2, 1.4, 1.6, 1.8], "line")
    assert curve(0.25) == pytest.approx(1.5, rel=1e-12)
    assert curve.slope(0.35) == pytest.approx(2.0, rel=1e-12)
    assert curve.slope_first == pytest.approx(2.0, rel=1e-12)
    assert curve(0.45) == pytest.approx(1.9, rel=1e-12)


def test_passed_fits_equal_fresh_fits(params, monkeypatch):
    monkeypatch.setattr(plant_module, "FITS", {})
    entries = curve_fits(params)
    bands = len(params["ring"]["bands"])
    assert bands + 2 <= len(entries) <= bands + 2 * 65
    passed = [(x, y, dict(table)) for x, y, table in json.loads(json.dumps(entries))]
    monkeypatch.setattr(plant_module, "FITS", {})
    fresh = {(tuple(x), tuple(y)): Curve(x, y, "fresh") for x, y, _ in passed}
    monkeypatch.setattr(plant_module, "FITS", {})
    add_fits(passed)
    for (x, y), curve in fresh.items():
        reused = Curve(x, y, "passed")
        assert reused.coefficients == curve.coefficients
        assert (reused.slope_first, reused.slope_last) == (curve.slope_first, curve.slope_last)


def test_passed_fit_is_the_one_used(monkeypatch):
    monkeypatch.setattr(plant_module, "FITS", {})
    add_fits([[[0.0, 1.0], [1.0, 2.0], {"coefficients": [[0.0, 0.0, 5.0, 1.0]], "slopes": [5.0, 5.0]}]])
    curve = Curve([0.0, 1.0], [1.0, 2.0], "planted")
    assert curve(0.5) == pytest.approx(3.5)
    assert curve.slope(0.5) == pytest.approx(5.0)


@pytest.mark.parametrize("entry", [
    [[0.0, 1.0], [1.0, 2.0]],
    [[0.0, 1.0], [1.0, 2.0], {"coefficients": [[0.0, 0.0, 1.0]], "slopes": [1.0, 1.0]}],
    [[0.0, 1.0, 2.0], [1.0, 2.0], {"coefficients": [[0.0, 0.0, 1.0, 1.0]], "slopes": [1.0, 1.0]}],
    [[0.0, 1.0], [1.0, 2.0], {"coefficients": [[0.0, 0.0, 1.0, 1.0]]}],
    [[0.0, "x"], [1.0, 2.0], {"coefficients": [[0.0, 0.0, 1.0, 1.0]], "slopes": [1.0, 1.0]}],
])
def test_garbled_fit_fails(entry, monkeypatch):
    monkeypatch.setattr(plant_module, "FITS", {})
    with pytest.raises(PlantError):
        add_fits([entry])

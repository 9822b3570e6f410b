import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model import divider_range as prediction  # noqa: E402
from model.divider_range import RangeError, end_error, predicted_range, range_error  # noqa: E402
from ngspice import SimulationError  # noqa: E402


# prediction
def test_prediction_from_known_time_constants():
    low, high = predicted_range(8e-12, 10e-12, 100e-9)
    # a third of the period for ln 9 times 10 ps, and half a period for ln 2 times 100 ns
    assert high == pytest.approx(1 / (3 * math.log(9) * 10e-12), rel=1e-12)
    assert high == pytest.approx(15.17e9, rel=1e-3)
    assert low == pytest.approx(7.213e6, rel=1e-3)


def test_prediction_takes_the_slower_sampling_edge_in_either_order():
    assert predicted_range(8e-12, 10e-12, 100e-9) == predicted_range(10e-12, 8e-12, 100e-9)
    assert predicted_range(8e-12, 20e-12, 100e-9)[1] == pytest.approx(
        predicted_range(8e-12, 10e-12, 100e-9)[1] / 2, rel=1e-12)


def test_prediction_scales_with_the_hold_and_the_edge():
    assert predicted_range(8e-12, 10e-12, 200e-9)[0] == pytest.approx(
        predicted_range(8e-12, 10e-12, 100e-9)[0] / 2, rel=1e-12)
    assert predicted_range(8e-12, 10e-12, 100e-9, edge_share=0.0)[1] == pytest.approx(
        1.5 * predicted_range(8e-12, 10e-12, 100e-9)[1], rel=1e-12)


@pytest.mark.parametrize("values", [(None, 10e-12, 1e-7), (8e-12, float("nan"), 1e-7),
                                    (8e-12, 10e-12, 0.0), (-8e-12, 10e-12, 1e-7)])
def test_prediction_refuses_missing_or_garbled_time_constants(values):
    with pytest.raises(RangeError):
        predicted_range(*values)


def test_prediction_refuses_an_empty_range_and_a_bad_edge():
    with pytest.raises(RangeError, match="no range"):
        predicted_range(8e-12, 10e-12, 10e-12)
    with pytest.raises(RangeError, match="edge_share"):
        predicted_range(8e-12, 10e-12, 100e-9, edge_share=0.5)


# error against the bench
def test_error_in_percent_of_the_bench():
    assert end_error(0.05, 0.1, False, "low") == pytest.approx(50.0)
    assert end_error(14.0, 10.0, False, "high") == pytest.approx(40.0)


def test_error_takes_the_worse_end_in_either_order():
    assert range_error(0.08, 12.0, 0.1, 10.0) == (pytest.approx(20.0), pytest.approx(20.0),
                                                  pytest.approx(20.0))
    worst, low, high = range_error(0.05, 11.0, 0.1, 10.0)
    assert (worst, low, high) == (pytest.approx(50.0), pytest.approx(50.0), pytest.approx(10.0))
    worst, low, high = range_error(0.09, 15.0, 0.1, 10.0)
    assert (worst, low, high) == (pytest.approx(50.0), pytest.approx(10.0), pytest.approx(50.0))


def test_error_at_a_bound():
    # the divider still divides at a 0.05 GHz floor, so a lower prediction cannot be judged
    assert end_error(0.001, 0.05, True, "low") is None
    assert end_error(0.1, 0.05, True, "low") == pytest.approx(100.0)
    assert end_error(60.0, 50.0, True, "high") is None
    assert end_error(40.0, 50.0, True, "high") == pytest.approx(20.0)
    assert range_error(0.001, 11.0, 0.05, 10.0, low_bound=True) == (pytest.approx(10.0), None,
                                                                     pytest.approx(10.0))


def test_error_refuses_missing_values_and_two_open_ends():
    with pytest.raises(RangeError):
        end_error(None, 0.1, False, "low")
    with pytest.raises(RangeError):
        end_error(0.1, float("nan"), False, "low")
    with pytest.raises(RangeError):
        end_error(0.1, 0.1, False, "middle")
    with pytest.raises(RangeError, match="both ends"):
        range_error(0.001, 60.0, 0.05, 50.0, low_bound=True, high_bound=True)


# model bench entry
def test_divider_range_fails_outside_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    settings = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "vbg": 0.45}
    with pytest.raises(SimulationError, match="not set"):
        prediction.divider_range(settings, tmp_path)


# divider bench search
def stand_in(low, high, tried):
    def divides(settings, ghz, info=None, folder=None, light=False):
        tried.append(ghz)
        if info is not None:
            info.update(iring=1e-4, ivdd=1e-4)
        return low <= ghz <= high
    return divides


def test_bench_search_ends_keep_their_own_resolution(monkeypatch):
    import divider
    tried = []
    monkeypatch.setattr(divider, "divides", stand_in(0.6, 11.84, tried))
    found = divider.divider_range({}, low_resolution=divider.LOW_RESOLUTION, low_near=divider.LOW_NEAR)
    assert not found["low_bound"] and not found["high_bound"]
    assert 0.6 <= found["low"] <= 0.6 * 1.15
    assert found["low"] > 0.6 * 1.02
    assert 11.84 / 1.02 <= found["high"] <= 11.84
    assert found["runs"] == len(set(tried))


def test_bench_search_tries_the_floor_straight_after_the_start(monkeypatch):
    import divider
    tried = []
    monkeypatch.setattr(divider, "divides", stand_in(0.0692, 11.84, tried))
    found = divider.divider_range({}, low_resolution=divider.LOW_RESOLUTION, low_near=divider.LOW_NEAR)
    assert (found["low"], found["low_bound"]) == (0.25, True)
    assert [ghz for ghz in tried if ghz < 4.0] == [0.25]

    tried.clear()
    found = divider.divider_range({})
    assert (found["low"], found["low_bound"]) == (0.25, True)
    assert [ghz for ghz in tried if ghz < 4.0] == [1.0, 0.5, 0.25]


def test_bench_search_reads_high_where_the_floor_fails(monkeypatch):
    import divider
    tried = []
    monkeypatch.setattr(divider, "divides", stand_in(1.3, 11.84, tried))
    found = divider.divider_range({}, low_resolution=divider.LOW_RESOLUTION, low_near=divider.LOW_NEAR)
    assert [ghz for ghz in tried if ghz < 4.0][0] == 0.25
    assert not found["low_bound"]
    assert 1.3 <= found["low"] <= 1.3 * 1.15


def test_bench_search_refuses_a_failing_start(monkeypatch):
    import divider
    monkeypatch.setattr(divider, "divides", stand_in(5.0, 11.84, []))
    with pytest.raises(divider.MeasurementError, match="where the search starts"):
        divider.divider_range({}, low_resolution=0.15, low_near=10.0)


def test_cheap_search_tries_its_floor_after_the_start(monkeypatch, tmp_path):
    import divider
    tried = []
    monkeypatch.setattr(divider, "divides", stand_in(0.05, 11.84, tried))
    monkeypatch.setattr(divider, "time_constants", lambda settings, folder: {
        "tau_sample_rise": 8.4e-12, "tau_sample_fall": 10.75e-12, "tau_hold_loop": 62e-9})
    result = prediction.divider_range({}, tmp_path)
    assert [ghz for ghz in tried if ghz < 4.0] == [0.25]
    assert result["bench_low_bound"] and result["bench_low_ghz"] == 0.25
    assert 11.84 / 1.05 <= result["bench_high_ghz"] <= 11.84
    assert result["err_pct"] == pytest.approx(100 * abs(result["predicted_high_ghz"] / result["bench_high_ghz"] - 1))

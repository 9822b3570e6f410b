import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_compare  # noqa: E402
from model.analysis import step_error_pct  # noqa: E402

CYCLES = np.arange(40)


def decay(step, tau, final=0.0):
    return final + step * np.exp(-CYCLES / tau)


def test_step_response_removes_the_final_offset():
    response = loop_compare.step_response(decay(70e-12, 3.0, final=-4e-12))
    assert response[0] == pytest.approx(70e-12, rel=1e-4)
    assert response[-1] == pytest.approx(0.0, abs=1e-14)


def test_a_static_offset_alone_is_no_step_error():
    transistor = decay(70e-12, 3.0, final=-4e-12)
    model = decay(70e-12, 3.0)
    assert step_error_pct(loop_compare.step_response(model), loop_compare.step_response(transistor)) < 1.0


def test_a_faster_loop_fails_both_ways():
    nominal = loop_compare.step_response(decay(70e-12, 3.0))
    fast = loop_compare.step_response(decay(70e-12, 2.0))
    assert step_error_pct(fast, nominal) > 20
    assert step_error_pct(nominal, fast) > 20


def test_a_swapped_sign_fails():
    nominal = loop_compare.step_response(decay(70e-12, 3.0))
    assert step_error_pct(-nominal, nominal) == pytest.approx(200.0)


def test_too_short_or_garbled_responses_fail():
    with pytest.raises(ValueError):
        loop_compare.step_response(decay(70e-12, 3.0)[:5])
    with pytest.raises(ValueError):
        loop_compare.step_response(np.zeros((20, 2)))
    with pytest.raises(ValueError):
        loop_compare.step_response(np.where(CYCLES > 30, np.nan, decay(70e-12, 3.0)))
    with pytest.raises(ValueError):
        step_error_pct(np.full(40, np.nan), loop_compare.step_response(decay(70e-12, 3.0)))


def test_start_point_takes_the_codes_of_the_cold_start():
    assert loop_compare.start_point({"lock": True, "band": 22, "icp": 22, "vctrl": 0.332}) == (22, 22)
    assert loop_compare.start_point({"lock": True, "band": 27, "icp": 24}) == (27, 24)


def test_start_point_without_a_lock_or_codes_fails():
    with pytest.raises(ValueError):
        loop_compare.start_point({"lock": False, "band": 22, "icp": 22})
    with pytest.raises(ValueError):
        loop_compare.start_point({"lock": True, "band": 22})


def test_eleven_edges_take_their_level_from_the_last_three():
    edges = decay(70e-12, 2.0, final=-9e-12)[:11]
    response = loop_compare.step_response(edges)
    assert response.size == 11
    assert response[0] == pytest.approx(70e-12 - np.mean(70e-12 * np.exp(-CYCLES[8:11] / 2.0)))
    assert np.mean(response[-3:]) == pytest.approx(0.0, abs=1e-18)


def test_a_static_offset_alone_is_no_step_error_over_eleven_edges():
    transistor = loop_compare.step_response(decay(70e-12, 2.0, final=-9e-12)[:11])
    model = loop_compare.step_response(decay(70e-12, 2.0, final=2.5e-12)[:11])
    assert step_error_pct(model, transistor) < 1e-6
    slower = loop_compare.step_response(decay(70e-12, 4.0, final=2.5e-12)[:11])
    assert step_error_pct(slower, transistor) > 20
    assert step_error_pct(transistor, slower) > 20

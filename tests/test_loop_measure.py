import numpy as np
import pytest

import loop_measure
from waveform import MeasurementError

PERIOD = 4e-9


def edges(count, offset=0.0, start=1e-9):
    return start + PERIOD * np.arange(count) + offset


def test_lock_error_of_steady_offset_is_zero():
    ref = edges(40)
    div = edges(40, 30e-12)
    assert loop_measure.lock_error_ps(ref, div) == pytest.approx(0, abs=1e-6)


def test_lock_error_is_full_spread():
    ref = edges(40)
    wobble = np.where(np.arange(40) % 2, 4e-12, -4e-12)
    div = ref + wobble
    assert loop_measure.lock_error_ps(ref, div) == pytest.approx(8, rel=1e-6)


def test_lock_error_uses_only_last_cycles():
    ref = edges(40)
    div = ref.copy()
    div[:20] += 100e-12
    assert loop_measure.lock_error_ps(ref, div) == pytest.approx(0, abs=1e-6)
    div[21] += 5e-12
    assert loop_measure.lock_error_ps(ref, div) == pytest.approx(5, rel=1e-6)


def test_lock_error_of_slipping_loop_is_unmet():
    ref = edges(40)
    div = edges(40 * 7 // 8 + 1) * 8 / 7
    assert loop_measure.lock_error_ps(ref, div) > 10


def test_offset_sign_div_late_is_positive():
    ref = edges(10)
    times, offset = loop_measure.phase_offsets(ref, ref + 50e-12)
    assert np.all(offset > 0)
    times, offset = loop_measure.phase_offsets(ref + 50e-12, ref)
    assert np.all(offset < 0)


def test_count_error_locked_and_fast():
    ref = edges(30)
    assert loop_measure.count_error(ref, ref + 20e-12) == 0
    fast = 1e-9 + np.arange(40) * PERIOD * 10 / 11
    assert loop_measure.count_error(ref, fast) == 1


def test_count_error_slow_divider():
    ref = edges(30)
    slow = 1e-9 + np.arange(30) * PERIOD * 10 / 9
    assert loop_measure.count_error(ref, slow) == 1


def test_correction_sign():
    late = [100e-12, 60e-12, 30e-12, 10e-12]
    assert loop_measure.correction_sign_ok(late, [2e-3, 1e-3]) == 1
    assert loop_measure.correction_sign_ok(late, [-2e-3, -1e-3]) == 0
    early = [-100e-12, -60e-12, -30e-12, -10e-12]
    assert loop_measure.correction_sign_ok(early, [-2e-3]) == 1
    assert loop_measure.correction_sign_ok(early, [2e-3]) == 0


def test_correction_that_does_not_settle_fails():
    assert loop_measure.correction_sign_ok([100e-12, 90e-12, 95e-12], [1e-3]) == 0


def test_mean_power_of_constant_and_ramp():
    time = np.linspace(0, 10e-9, 101)
    volts = np.full_like(time, 0.7)
    assert loop_measure.mean_power(time, volts, np.full_like(time, 10e-3), 0, 10e-9) == pytest.approx(7e-3)
    ramp = time / 10e-9 * 20e-3
    assert loop_measure.mean_power(time, volts, ramp, 0, 10e-9) == pytest.approx(7e-3, rel=1e-4)
    assert loop_measure.mean_power(time, volts, ramp, 5e-9, 10e-9) == pytest.approx(10.5e-3, rel=1e-4)


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        loop_measure.lock_error_ps(edges(5), edges(5))
    with pytest.raises(MeasurementError):
        loop_measure.count_error(edges(5), edges(5))
    with pytest.raises(MeasurementError):
        loop_measure.phase_offsets([], edges(5))
    with pytest.raises(MeasurementError):
        loop_measure.correction_sign_ok([0.0, 1e-12, 0.0], [1e-3])
    with pytest.raises(MeasurementError):
        loop_measure.mean_power(np.linspace(0, 1e-9, 5), np.ones(5), np.ones(5), 0, 2e-9)


def test_release_lag_from_the_chosen_falling_edge():
    falls = edges(5, start=3e-9)
    lag = loop_measure.release_lag(falls, [7e-9 + 18e-12], 7e-9 + 0.3e-12, 17e-12, 19.5e-12)
    assert lag == pytest.approx(18e-12, abs=1e-16)


def test_release_one_edge_late_or_early_fails():
    falls = edges(5, start=3e-9)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(falls, [11e-9 + 18e-12], 7e-9, 17e-12, 19.5e-12)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(falls, [3e-9 + 18e-12], 7e-9, 17e-12, 19.5e-12)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(falls, [7e-9 + 25e-12], 7e-9, 17e-12, 19.5e-12)


def test_release_without_one_control_edge_fails():
    falls = edges(5, start=3e-9)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(falls, [], 7e-9, 17e-12, 19.5e-12)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(falls, [7.018e-9, 11.018e-9], 7e-9, 17e-12, 19.5e-12)


def test_release_without_the_chosen_ref_edge_fails():
    with pytest.raises(MeasurementError):
        loop_measure.release_lag(edges(5, start=3e-9), [9.018e-9], 9e-9, 17e-12, 19.5e-12)
    with pytest.raises(MeasurementError):
        loop_measure.release_lag([], [7.018e-9], 7e-9, 17e-12, 19.5e-12)


def test_chosen_edge_picks_the_nearest():
    assert loop_measure.chosen_edge([1e-9, 5.0004e-9, 9e-9], 5e-9) == pytest.approx(5.0004e-9)
    assert loop_measure.chosen_edge([5.0004e-9, 1e-9], 5e-9) == pytest.approx(5.0004e-9)


def test_phase_edges_fall_on_whole_cycles():
    t = np.linspace(0, 20e-9, 2001)
    edges = loop_measure.phase_edges(t, 250e6 * t + 0.25)
    assert edges.size == 5
    assert edges[0] == pytest.approx(3e-9)
    assert np.diff(edges) == pytest.approx(np.full(4, 4e-9))


def test_phase_edges_follow_a_phase_step():
    t = np.linspace(0, 20e-9, 20001)
    edges = loop_measure.phase_edges(t, 250e6 * t + np.where(t > 10e-9, 0.1, 0.0))
    assert edges[1] - edges[0] == pytest.approx(4e-9)
    assert edges[2] - edges[1] == pytest.approx(3.6e-9, rel=1e-3)


def test_phase_edges_reject_a_falling_or_garbled_phase():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasurementError):
        loop_measure.phase_edges(t, -250e6 * t)
    with pytest.raises(MeasurementError):
        loop_measure.phase_edges(t, np.where(t > 5e-9, np.nan, 250e6 * t))
    with pytest.raises(MeasurementError):
        loop_measure.phase_edges(t, 250e6 * t[:-1])

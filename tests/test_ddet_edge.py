import numpy as np
import pytest

from ddet_edge import (FIRST_FARADS, FIRST_OHMS, SECOND_FARADS, SECOND_OHMS, bracket, duty_and_mean, filter_start,
                       nearest_code, next_codes, schedule, wrong_decisions)
from waveform import MeasurementError

SUPPLY = 0.7
PERIOD = 500e-12


def clock(time, rise_at=100e-12, rise=10e-12, high=220e-12, tail=20e-12):
    """a linear rise, a flat top and an exponential fall of time constant tail"""
    phase = np.mod(time - rise_at, PERIOD)
    top = rise + high
    return SUPPLY * np.where(phase < rise, phase / rise,
                             np.where(phase < top, 1.0, np.exp(-(phase - top) / tail)))


# duty and mean
def test_duty_and_mean_of_a_clock_with_a_long_tail():
    time = np.arange(0.0, 1.2e-9, 0.1e-12)
    duty, mean = duty_and_mean(time, clock(time), SUPPLY)
    assert duty == pytest.approx(100 * (220e-12 + 5e-12 + 20e-12 * np.log(2)) / PERIOD, abs=1e-3)
    assert mean == pytest.approx(100 * (220e-12 + 5e-12 + 20e-12) / PERIOD, abs=1e-3)
    assert mean - duty == pytest.approx(100 * 20e-12 * (1 - np.log(2)) / PERIOD, abs=1e-3)


def test_duty_and_mean_refuse_a_wrong_period_or_too_few_edges():
    time = np.arange(0.0, 1.2e-9, 0.1e-12)
    with pytest.raises(MeasurementError, match="period"):
        duty_and_mean(time, clock(time), SUPPLY, period=2 * PERIOD)
    short = np.arange(0.0, 0.4e-9, 0.1e-12)
    with pytest.raises(MeasurementError, match="two are needed"):
        duty_and_mean(short, clock(short), SUPPLY)


# filter start
def filter_by_steps(time_step, periods, wave, rscale, cscale):
    """both filter nodes stepped by backward Euler from the mean"""
    r1, c1 = FIRST_OHMS * rscale, FIRST_FARADS * cscale
    r2, c2 = SECOND_OHMS * rscale, SECOND_FARADS * cscale
    first = second = 0.0
    steps = int(round(periods / time_step))
    matrix = np.array([[c1 / time_step + 1 / r1 + 1 / r2, -1 / r2], [-1 / r2, c2 / time_step + 1 / r2]])
    inverse = np.linalg.inv(matrix)
    for index in range(1, steps + 1):
        drive = wave(index * time_step)
        first, second = inverse @ np.array([c1 / time_step * first + drive / r1, c2 / time_step * second])
    return first, second


def test_filter_start_matches_a_stepped_filter_in_its_periodic_state():
    period = 40e-9
    amplitude = 0.35

    def wave(time):
        return amplitude * np.sign(np.sin(2 * np.pi * time / period))

    time = np.linspace(0.0, period, 20001)
    found = filter_start(time, wave(time), period, 0.3 * period, rscale=1.2, cscale=0.9)
    stepped = filter_by_steps(2e-12 * 10, 30 * period + 0.3 * period, wave, 1.2, 0.9)
    assert found[0] == pytest.approx(stepped[0], abs=2e-3 * amplitude)
    assert found[1] == pytest.approx(stepped[1], abs=2e-3 * amplitude)
    assert abs(found[0]) > 0.02 * amplitude


def test_filter_start_of_a_shifted_wave_is_the_start_at_the_shifted_time():
    period = 40e-9
    time = np.linspace(0.0, period, 8001)
    wave = np.sin(2 * np.pi * time / period)
    earlier = filter_start(time, wave, period, -0.25 * period)
    later = filter_start(time, wave, period, 0.75 * period)
    assert earlier == pytest.approx(later, abs=1e-9)
    assert filter_start(time, wave, period, 0.0)[0] != pytest.approx(earlier[0], abs=1e-3)


def test_filter_start_refuses_a_short_waveform():
    time = np.linspace(0.0, 0.5 * PERIOD, 100)
    with pytest.raises(MeasurementError, match="shorter"):
        filter_start(time, np.zeros_like(time), PERIOD, 0.0)


# code search
DUTIES = {0: 53.5, 21: 52.0, 41: 50.33, 42: 50.24, 47: 49.78, 48: 49.68, 63: 48.35}


def test_bracket_and_nearest_code_for_both_targets():
    assert bracket(DUTIES, 50.25) == (41, 42)
    assert nearest_code(DUTIES, 50.25) == 42
    assert nearest_code(DUTIES, 49.75) == 47
    assert nearest_code({41: 50.26, 42: 50.20}, 50.25) == 41
    with pytest.raises(MeasurementError, match="outside"):
        bracket(DUTIES, 54.0)
    with pytest.raises(MeasurementError, match="not adjacent"):
        nearest_code({21: 52.0, 42: 50.24}, 51.0)


def test_next_codes_close_in_on_the_target_and_stop_when_adjacent():
    first = {0: 53.5, 21: 52.0, 42: 50.24, 63: 48.35}
    assert next_codes(first, 50.25) == [41]
    assert next_codes(first, 49.75) == [47, 48]
    assert next_codes(DUTIES, 50.25) == []


# decisions
def test_wrong_decisions_counts_each_miss_and_refuses_missing_ones():
    assert wrong_decisions([1, 1, 0, 0], [1, 1, 0, 0]) == 0
    assert wrong_decisions([0, 0, 0, 0], [1, 1, 0, 0]) == 2
    assert wrong_decisions([1, 1, 1, 1], [1, 1, 0, 0]) == 2
    with pytest.raises(MeasurementError):
        wrong_decisions([1, 1, 0], [1, 1, 0, 0])
    with pytest.raises(MeasurementError):
        wrong_decisions([], [])


def test_schedule_decides_on_one_output_in_both_chop_states():
    assert [case for _, case in schedule("ckib")] == [("ckib", 0), ("ckib", 1)]
    edges = [edge for edge, _ in schedule("cki")]
    assert np.diff(edges) == pytest.approx([4e-9])

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from divn_measure import (average_current, cycles_per_period, frequency_limit,  # noqa: E402
                          judged_periods, ratio_error, stages)
from waveform import MeasurementError  # noqa: E402


def stepped_clock(plan, start=0.1e-9):
    """rising edges of a clock that runs (GHz, cycles) stages in turn"""
    edges = []
    time = start
    for ghz, cycles in plan:
        for _ in range(cycles):
            edges.append(time)
            time += 1e-9 / ghz
    return np.array(edges)


def divided(inputs, ratio, latency, first=3):
    return inputs[first::ratio] + latency


# periods in input cycles
def test_counts_seven_cycles_per_period():
    inputs = stepped_clock([(2.0, 60)])
    counts = cycles_per_period(inputs, divided(inputs, 7, 80e-12))
    assert counts.tolist() == [7] * 8


def test_counts_latency_longer_than_an_input_cycle():
    inputs = stepped_clock([(3.0, 60)])
    counts = cycles_per_period(inputs, divided(inputs, 6, 450e-12))
    assert counts.tolist() == [6] * 9


def test_extra_output_edge_splits_a_period():
    inputs = stepped_clock([(1.0, 40)])
    outputs = np.sort(np.append(divided(inputs, 8, 0.2e-9), inputs[14] + 0.2e-9))
    assert cycles_per_period(inputs, outputs).tolist() == [8, 3, 5, 8, 8]


def test_output_edges_out_of_order_fail():
    inputs = stepped_clock([(1.0, 40)])
    outputs = divided(inputs, 8, 0.2e-9)[::-1]
    with pytest.raises(MeasurementError, match="increasing"):
        cycles_per_period(inputs, outputs)


def test_missing_or_garbled_edges_fail():
    inputs = stepped_clock([(1.0, 40)])
    outputs = divided(inputs, 8, 0.2e-9)
    with pytest.raises(MeasurementError, match="no period"):
        cycles_per_period(inputs, outputs[:1])
    with pytest.raises(MeasurementError, match="cover"):
        cycles_per_period(np.array([]), outputs)
    with pytest.raises(MeasurementError, match="cover"):
        cycles_per_period(inputs[:20], outputs)
    garbled = inputs.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        cycles_per_period(garbled, outputs)


# ratio error over cases
def test_ratio_error_takes_the_worst_case_in_either_order():
    cases = [(7, [7, 7, 7]), (6, [6, 4, 6]), (8, [8, 9, 8])]
    assert ratio_error(cases) == 2
    assert ratio_error(cases[::-1]) == 2


def test_ratio_error_is_zero_when_right():
    assert ratio_error([(6, [6, 6, 6]), (8, [8, 8, 8])]) == 0


def test_ratio_error_catches_half_rate():
    assert ratio_error([(8, [4, 4, 4])]) == 4


def test_ratio_error_needs_periods():
    with pytest.raises(MeasurementError, match="no output period"):
        ratio_error([(7, [7, 7]), (8, [])])
    with pytest.raises(MeasurementError, match="no ratio case"):
        ratio_error([])


# sweeps
def test_judged_periods_skip_the_stage_change():
    inputs = stepped_clock([(1.0, 40), (2.0, 40)])
    outputs = divided(inputs, 7, 0.6e-9)
    assert 8 in cycles_per_period(inputs, outputs).tolist()
    counts, frequencies = judged_periods(inputs, outputs)
    assert counts.tolist() == [7] * 9
    assert np.count_nonzero(np.isclose(frequencies, 1e9, rtol=1e-3)) == 5
    assert np.count_nonzero(np.isclose(frequencies, 2e9, rtol=1e-3)) == 4


def test_judged_periods_keep_a_wrong_period():
    inputs = stepped_clock([(3.0, 60)])
    outputs = divided(inputs, 7, 0.1e-9)
    outputs = np.delete(outputs, 4)
    counts, _ = judged_periods(inputs, outputs)
    assert 14 in counts.tolist()


def test_limit_of_a_rising_sweep():
    plan = [(3.0, 30), (4.0, 15), (5.0, 15), (6.3, 15)]
    inputs = stepped_clock(plan)
    counts, frequencies = judged_periods(inputs, divided(inputs, 7, 0.1e-9))
    counts[np.isclose(frequencies, 5e9, rtol=1e-3)] = 6
    planned = [ghz * 1e9 for ghz, _ in plan]
    assert frequency_limit(frequencies, counts, 7, planned) == pytest.approx(4e9, rel=1e-3)


def test_limit_of_a_falling_sweep():
    plan = [(1.0, 30), (0.7, 15), (0.5, 15)]
    inputs = stepped_clock(plan)
    counts, frequencies = judged_periods(inputs, divided(inputs, 7, 0.1e-9))
    planned = [ghz * 1e9 for ghz, _ in plan]
    assert frequency_limit(frequencies, counts, 7, planned) == pytest.approx(0.5e9, rel=1e-3)
    counts[np.isclose(frequencies, 0.5e9, rtol=1e-3)] = 8
    assert frequency_limit(frequencies, counts, 7, planned) == pytest.approx(0.7e9, rel=1e-3)


def test_limit_stops_at_the_first_failing_stage():
    frequencies = np.array([3e9, 3e9, 4e9, 5e9, 6e9])
    counts = np.array([7, 7, 6, 7, 7])
    assert frequency_limit(frequencies, counts, 7, [3e9, 4e9, 5e9, 6e9]) == pytest.approx(3e9)


def test_limit_stops_at_a_stage_without_output():
    frequencies = np.array([3e9, 3e9, 4e9, 6e9])
    counts = np.array([7, 7, 7, 7])
    assert frequency_limit(frequencies, counts, 7, [3e9, 4e9, 5e9, 6e9]) == pytest.approx(4e9)


def test_limit_fails_when_the_first_stage_fails():
    with pytest.raises(MeasurementError, match="first stage"):
        frequency_limit(np.array([3e9, 4e9]), np.array([6, 7]), 7, [3e9, 4e9])
    with pytest.raises(MeasurementError, match="one frequency"):
        frequency_limit(np.array([3e9]), np.array([7, 7]), 7, [3e9])


def test_stages_group_equal_frequencies():
    runs = stages(np.array([1e9, 1e9, 0.7e9, 0.7e9, 0.5e9]))
    assert [(round(f / 1e6), a, b) for f, a, b in runs] == [(1000, 0, 2), (700, 2, 4), (500, 4, 5)]


# current
def test_average_current_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 101)
    current = time / 10e-9 * 20e-6
    assert average_current(time, current, 0.0, 10e-9) == pytest.approx(10e-6, rel=1e-6)
    assert average_current(time, current, 5e-9, 10e-9) == pytest.approx(15e-6, rel=1e-6)


def test_average_current_outside_the_waveform_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="outside"):
        average_current(time, np.ones(101), 2e-9, 12e-9)
    with pytest.raises(MeasurementError, match="equal arrays"):
        average_current(time, np.ones(50), 0.0, 5e-9)

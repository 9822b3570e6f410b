import numpy as np
import pytest

from divider_measure import (divides_by_two, full_swing_edges, phase_after, quadrature_error,
                             search_edge, skew_sigma_ps, worst)
from waveform import MeasurementError


def square(time, period, delay=0.0, low=0.0, high=0.55, edge=10e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


TIME = np.arange(0.0, 4e-9, 0.5e-12)


# edges
def test_full_swing_edges_finds_rises_at_half_level():
    value = square(TIME, 500e-12, delay=100e-12)
    edges = full_swing_edges(TIME, value, 0.275, 0.1)
    assert edges.size == 8
    assert edges[0] == pytest.approx(105e-12, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx(np.full(7, 500e-12), abs=0.5e-12)


def test_full_swing_edges_ignores_runt():
    value = square(TIME, 500e-12, delay=100e-12)
    runt = (TIME > 2.0e-9) & (TIME < 2.1e-9)
    value = np.where(runt, 0.32, value)
    value[(TIME >= 2.1e-9) & (TIME < 2.2e-9)] = 0.0
    edges = full_swing_edges(TIME, value, 0.275, 0.1)
    assert not np.any((edges > 1.9e-9) & (edges < 2.15e-9))
    assert edges.size == 8


def test_full_swing_edges_rejects_garbled_waveform():
    value = square(TIME, 500e-12)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        full_swing_edges(TIME, value, 0.275, 0.1)
    with pytest.raises(MeasurementError, match="equal arrays"):
        full_swing_edges(TIME[:-1], square(TIME, 500e-12), 0.275, 0.1)


# division
CLOCK = np.arange(0.0, 4e-9, 250e-12)


def test_divides_by_two_accepts_half_rate():
    output = np.arange(30e-12, 4e-9, 500e-12)
    assert divides_by_two(CLOCK, output, 0.5e-9, 3.9e-9)


def test_divides_by_two_refuses_other_ratios():
    assert not divides_by_two(CLOCK, CLOCK + 30e-12, 0.5e-9, 3.9e-9)
    assert not divides_by_two(CLOCK, np.arange(30e-12, 4e-9, 1000e-12), 0.5e-9, 3.9e-9)
    assert not divides_by_two(CLOCK, np.arange(30e-12, 4e-9, 750e-12), 0.5e-9, 3.9e-9)


def test_divides_by_two_refuses_a_missing_edge():
    output = np.arange(30e-12, 4e-9, 500e-12)
    assert not divides_by_two(CLOCK, np.delete(output, 4), 0.5e-9, 3.9e-9)


def test_divides_by_two_needs_clock_edges():
    with pytest.raises(MeasurementError, match="clock edges"):
        divides_by_two(CLOCK[:3], CLOCK[:2], 0.0, 1e-9)


# phase
def test_phase_after_quarter_period():
    early = np.arange(0.0, 4e-9, 500e-12)
    late = early + 125e-12
    assert phase_after(early, late, 500e-12) == pytest.approx(90.0, abs=1e-6)
    assert phase_after(late, early, 500e-12) == pytest.approx(270.0, abs=1e-6)


def test_phase_after_wraps_near_full_period():
    early = np.arange(0.0, 4e-9, 500e-12)
    late = early[1:] - 1e-12
    assert phase_after(early, late, 500e-12) == pytest.approx(359.28, abs=1e-6)


def test_phase_after_refuses_empty_list():
    with pytest.raises(MeasurementError, match="empty"):
        phase_after([], [1e-9], 500e-12)


def test_quadrature_error_both_sides():
    assert quadrature_error(92.5) == pytest.approx(2.5)
    assert quadrature_error(87.5) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        quadrature_error(float("nan"))


# worst and spread
def test_worst_in_both_orders():
    assert worst([1.0, 3.0, 2.0]) == (3.0, 1)
    assert worst([3.0, 1.0, 2.0]) == (3.0, 0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")])


def test_skew_sigma_at_two_gigahertz():
    # 0.72 degrees at 2 GHz is 1 ps
    assert skew_sigma_ps([90.72, 89.28], 2e9) == pytest.approx(np.sqrt(2.0), rel=1e-6)
    assert skew_sigma_ps([90.0, 90.0, 90.0], 2e9) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        skew_sigma_ps([90.0], 2e9)


# search
def test_search_edge_in_both_directions():
    assert search_edge(lambda f: f <= 5.37, 3.0, 16.0, 0.05) == pytest.approx(5.37, abs=0.05)
    assert search_edge(lambda f: f >= 1.62, 3.0, 0.5, 0.05) == pytest.approx(1.62, abs=0.05)

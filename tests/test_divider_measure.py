import numpy as np
import pytest

from divider_measure import (cycle_mean, divides_by_two, duty_cycle, edge_shape, falling_edges,
                             farthest_from, full_swing_edges, phase_after, phase_steps,
                             quadrature_error, range_edge, skew_sigma_ps, worst,
                             worst_quadrature_error)
from waveform import MeasurementError


def square(time, period, delay=0.0, low=0.0, high=0.55, edge=10e-12, duty=0.5):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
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


# four phases
PERIOD = 500e-12


def four_phases(skews=(0.0, 0.0, 0.0, 0.0), cycles=6):
    """rising edges of CKI, CKQ, CKIB and CKQB a quarter period apart, each moved by its skew"""
    start = np.arange(cycles) * PERIOD + 40e-12
    return [start + index * PERIOD / 4 + skew for index, skew in enumerate(skews)]


def test_phase_steps_ideal():
    assert phase_steps(four_phases(), PERIOD) == pytest.approx([90.0] * 4, abs=1e-9)
    cki, ckq, ckib, ckqb = four_phases()
    steps = phase_steps([cki[1:], ckq, ckib, ckqb[:-1]], PERIOD)
    assert steps == pytest.approx([90.0] * 4, abs=1e-9)


def test_skew_on_one_phase_is_its_error():
    # 5 ps at 2 GHz is 3.6 degrees, late on CKIB
    steps = phase_steps(four_phases((0.0, 0.0, 5e-12, 0.0)), PERIOD)
    assert steps == pytest.approx([90.0, 93.6, 86.4, 90.0], abs=1e-9)
    assert worst_quadrature_error(steps) == pytest.approx((3.6, 1))


def test_skew_on_cki_reaches_the_wrapping_step():
    steps = phase_steps(four_phases((-2.5e-12, 0.0, 0.0, 0.0)), PERIOD)
    assert steps == pytest.approx([91.8, 90.0, 90.0, 88.2], abs=1e-9)


def test_worst_step_in_both_orders():
    assert worst_quadrature_error([90.5, 92.0, 89.0, 88.5]) == pytest.approx((2.0, 1))
    assert worst_quadrature_error([88.5, 89.0, 92.0, 90.5]) == pytest.approx((2.0, 2))
    assert worst_quadrature_error([87.0, 91.0, 90.0, 92.0]) == pytest.approx((3.0, 0))
    assert worst_quadrature_error([92.0, 90.0, 91.0, 87.0]) == pytest.approx((3.0, 3))


def test_worst_step_from_two_skewed_phases():
    # 1 ps early on CKQ and 2 ps late on CKIB make the CKQ to CKIB step 3 ps long
    steps = phase_steps(four_phases((0.0, -1e-12, 2e-12, 0.0)), PERIOD)
    assert steps == pytest.approx([89.28, 92.16, 88.56, 90.0], abs=1e-9)
    assert worst_quadrature_error(steps) == pytest.approx((2.16, 1))
    steps = phase_steps(four_phases((0.0, 0.0, -2e-12, 1e-12)), PERIOD)
    assert steps == pytest.approx([90.0, 88.56, 92.16, 89.28], abs=1e-9)
    assert worst_quadrature_error(steps) == pytest.approx((2.16, 2))


def test_swapped_outputs_are_far_from_quadrature():
    cki, ckq, ckib, ckqb = four_phases()
    steps = phase_steps([cki, ckqb, ckib, ckq], PERIOD)
    assert worst_quadrature_error(steps)[0] == pytest.approx(180.0)


def test_phase_steps_refuses_garbled_edges():
    trains = four_phases()
    with pytest.raises(MeasurementError, match="rise strictly"):
        phase_steps(trains[:2] + [trains[2][::-1]] + trains[3:], PERIOD)
    with pytest.raises(MeasurementError, match="needs 2"):
        phase_steps(trains[:3] + [trains[3][:1]], PERIOD)
    with pytest.raises(MeasurementError, match="not finite"):
        phase_steps(trains[:1] + [np.append(trains[1][:-1], np.nan)] + trains[2:], PERIOD)
    with pytest.raises(MeasurementError, match="two edge lists"):
        phase_steps(trains[:1], PERIOD)


def test_phase_steps_refuses_missing_edge_and_wrong_period():
    trains = four_phases()
    with pytest.raises(MeasurementError, match="intervals"):
        phase_steps([np.delete(trains[0], 3)] + trains[1:], PERIOD)
    with pytest.raises(MeasurementError, match="intervals"):
        phase_steps(trains, PERIOD / 2)
    with pytest.raises(MeasurementError, match="positive"):
        phase_steps(trains, 0.0)


# duty cycle
def test_duty_cycle_from_edges():
    rises = np.arange(4) * PERIOD
    falls = rises + 0.4 * PERIOD
    assert duty_cycle(rises, falls) == pytest.approx(40.0)
    assert duty_cycle(falls, rises[1:]) == pytest.approx(60.0)


def test_duty_cycle_of_a_waveform():
    value = square(TIME, PERIOD, delay=100e-12, duty=0.45)
    rises = full_swing_edges(TIME, value, 0.275, 0.1)
    falls = falling_edges(TIME, value, 0.275, 0.1)
    assert falls - rises[:falls.size] == pytest.approx(np.full(falls.size, 225e-12), abs=0.5e-12)
    assert duty_cycle(rises, falls) == pytest.approx(45.0, abs=0.1)


def test_duty_cycle_refuses_missing_or_garbled_edges():
    rises = np.arange(4) * PERIOD
    falls = rises + 0.4 * PERIOD
    with pytest.raises(MeasurementError, match="needs 2"):
        duty_cycle(rises[:1], falls)
    with pytest.raises(MeasurementError, match="needs 1"):
        duty_cycle(rises, [])
    with pytest.raises(MeasurementError, match="0 falling edges"):
        duty_cycle(rises, np.delete(falls, 1))
    with pytest.raises(MeasurementError, match="2 falling edges"):
        duty_cycle(rises, np.sort(np.append(falls, 0.2 * PERIOD)))
    with pytest.raises(MeasurementError, match="rise strictly"):
        duty_cycle(rises[::-1], falls)


def test_farthest_from_in_both_orders():
    assert farthest_from([49.0, 52.5, 47.0], 50.0) == (47.0, 2)
    assert farthest_from([47.0, 52.5, 49.0], 50.0) == (47.0, 0)
    assert farthest_from([49.0, 53.5, 47.0], 50.0) == (53.5, 1)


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


# range search
class Divider:
    """a divider that divides from low to high GHz, counting the frequencies tried"""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.tried = []

    def __call__(self, ghz):
        self.tried.append(ghz)
        return self.low <= ghz <= self.high


def test_range_edge_finds_the_top():
    divider = Divider(0.137, 23.4)
    edge, bound = range_edge(divider, 4.0, 50.0, 0.02)
    assert not bound
    assert 23.4 / 1.02 <= edge <= 23.4
    assert 50.0 not in divider.tried


def test_range_edge_finds_the_bottom():
    divider = Divider(0.137, 23.4)
    edge, bound = range_edge(divider, 4.0, 0.05, 0.02)
    assert not bound
    assert 0.137 <= edge <= 0.137 * 1.02
    assert 0.05 not in divider.tried


def test_range_edge_reports_a_limit_that_passes_as_a_bound():
    divider = Divider(0.01, 23.4)
    assert range_edge(divider, 4.0, 0.05, 0.02) == (0.05, True)
    assert divider.tried[-1] == 0.05
    assert range_edge(Divider(0.137, 80.0), 4.0, 50.0, 0.02) == (50.0, True)


def test_range_edge_just_inside_the_limit_is_a_measurement():
    edge, bound = range_edge(Divider(0.052, 23.4), 4.0, 0.05, 0.02)
    assert not bound
    assert 0.052 <= edge <= 0.052 * 1.02


def test_range_edge_refuses_bad_searches():
    with pytest.raises(MeasurementError, match="which fails"):
        range_edge(Divider(5.0, 23.4), 4.0, 50.0, 0.02)
    with pytest.raises(MeasurementError, match="positive"):
        range_edge(Divider(0.1, 23.4), 4.0, 50.0, 0.0)
    with pytest.raises(MeasurementError, match="positive and finite"):
        range_edge(Divider(0.1, 23.4), 4.0, 0.0, 0.02)
    with pytest.raises(MeasurementError, match="positive and finite"):
        range_edge(Divider(0.1, 23.4), float("nan"), 50.0, 0.02)
    with pytest.raises(MeasurementError, match="within the resolution"):
        range_edge(Divider(0.1, 23.4), 4.0, 4.05, 0.02)


def test_range_edge_tries_the_limit_once_when_it_comes_near():
    divider = Divider(0.01, 23.4)
    assert range_edge(divider, 4.0, 0.05, 0.02) == (0.05, True)
    assert len(divider.tried) == 5
    divider = Divider(0.052, 23.4)
    range_edge(divider, 4.0, 0.05, 0.02)
    assert divider.tried.count(0.05) == 1
    with pytest.raises(MeasurementError, match="near"):
        range_edge(divider, 4.0, 0.05, 0.02, near=1.0)


# duty-cycle adjuster
from divider_measure import (adjuster_need, adjuster_range, code_sweep_figures,  # noqa: E402
                             excess_ps, falls_with_code, high_times, window_duty)


def test_high_times_of_a_known_pulse_train():
    value = square(TIME, 500e-12, delay=100e-12, high=0.7, duty=0.54)
    rises = full_swing_edges(TIME, value, 0.35, 0.1)
    falls = falling_edges(TIME, value, 0.35, 0.1)
    highs = high_times(rises, falls, 0.5e-9, 2.0e-9)
    assert highs.size == 3
    assert highs == pytest.approx(np.full(3, 270e-12), abs=0.5e-12)
    assert window_duty(rises, falls, 500e-12, 0.5e-9, 2.0e-9) == pytest.approx(54.0, abs=0.1)


def test_high_times_keep_only_whole_pulses():
    rises = np.array([100e-12, 600e-12, 1100e-12])
    falls = np.array([360e-12, 860e-12, 1360e-12])
    assert high_times(rises, falls, 0.0, 1.2e-9) == pytest.approx([260e-12, 260e-12])
    assert high_times(rises, falls, 500e-12, 1.4e-9) == pytest.approx([260e-12, 260e-12])


def test_high_times_refuse_an_empty_or_garbled_window():
    rises = np.array([100e-12, 600e-12])
    falls = np.array([360e-12, 860e-12])
    with pytest.raises(MeasurementError, match="no whole pulse"):
        high_times(rises, falls, 650e-12, 800e-12)
    with pytest.raises(MeasurementError, match="stop after start"):
        high_times(rises, falls, 1e-9, 1e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        high_times(np.array([np.nan]), falls, 0.0, 1e-9)
    with pytest.raises(MeasurementError, match="period"):
        window_duty(rises, falls, 0.0, 0.0, 1e-9)


def test_code_sweep_figures_of_a_linear_sweep():
    highs = 270.0 - 0.4 * np.arange(64)
    step, span, monotonic = code_sweep_figures(highs)
    assert step == pytest.approx(0.4)
    assert span == pytest.approx(25.2)
    assert monotonic == 1


def test_code_sweep_figures_catch_a_rise_and_a_large_step():
    highs = 270.0 - 0.4 * np.arange(64)
    highs[32] += 1.0
    step, span, monotonic = code_sweep_figures(highs)
    assert step == pytest.approx(1.4)
    assert monotonic == 0
    # a sweep that lengthens the high time has a negative range
    assert code_sweep_figures(highs[::-1])[1] == pytest.approx(-25.2)


def test_code_sweep_figures_refuse_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        code_sweep_figures([270.0])
    with pytest.raises(MeasurementError, match="not finite"):
        code_sweep_figures([270.0, np.nan, 260.0])


def test_falls_with_code_judges_every_row():
    assert falls_with_code([[54.0, 52.0, 49.0], [53.0, 51.5, 48.5]]) == 1
    assert falls_with_code([[54.0, 52.0, 49.0], [53.0, 53.5, 48.5]]) == 0
    with pytest.raises(MeasurementError):
        falls_with_code([54.0, 52.0])
    with pytest.raises(MeasurementError, match="not finite"):
        falls_with_code([[54.0, np.nan]])


def test_excess_is_the_high_time_beyond_half_the_period():
    assert excess_ps(54.0, 500e-12) == pytest.approx(20.0)
    assert excess_ps(49.0, 500e-12) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError):
        excess_ps(54.0, -500e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_need_is_the_worst_excess_plus_the_residual_in_either_order(order):
    duties = [53.0, 55.0, 54.0]
    periods = [500e-12, 500e-12, 500e-12]
    if order:
        duties.reverse()
    need, index = adjuster_need(duties, periods)
    assert need == pytest.approx(25.5)
    assert duties[index] == 55.0


@pytest.mark.parametrize("order", [0, 1])
def test_range_is_the_smallest_shift_in_either_order(order):
    first = [54.0, 55.0, 53.0]
    last = [48.0, 48.0, 49.5]
    periods = [500e-12] * 3
    if order:
        first, last = first[::-1], last[::-1]
    shift, index = adjuster_range(first, last, periods)
    assert shift == pytest.approx(17.5)
    assert first[index] == 53.0
    # a code that lengthens the high time gives a negative shift, not its size
    assert adjuster_range([50.0], [52.0], [500e-12])[0] == pytest.approx(-10.0)


def test_need_and_range_refuse_missing_entries():
    with pytest.raises(MeasurementError):
        adjuster_need([54.0, 53.0], [500e-12])
    with pytest.raises(MeasurementError):
        adjuster_need([], [])
    with pytest.raises(MeasurementError):
        adjuster_range([54.0], [48.0, 47.0], [500e-12])
    with pytest.raises(MeasurementError, match="not finite"):
        adjuster_range([np.nan], [48.0], [500e-12])


# filtered mean
def tailed(time, period, duty, tau, vdd=0.7):
    """a pulse train that rises at once to 80% of VDD and then settles exponentially, and falls at once"""
    phase = np.mod(time, period)
    high = phase < duty * period
    return np.where(high, vdd * (1 - 0.2 * np.exp(-phase / tau)), 0.0)


def edges(time, value, level=0.35, margin=0.1):
    return full_swing_edges(time, value, level, margin), falling_edges(time, value, level, margin)


def test_cycle_mean_of_straight_edges_is_the_duty():
    value = square(TIME, PERIOD, delay=100e-12, high=0.7, duty=0.45)
    rises, falls = edges(TIME, value)
    assert cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 0.3e-9, 3.7e-9) == pytest.approx(45.0, abs=0.01)
    assert cycle_mean(TIME, value, rises, falls, PERIOD, 0.35, 0.3e-9, 3.7e-9) == pytest.approx(90.0, abs=0.02)
    assert cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 1e-9, 2e-9) == pytest.approx(45.0, abs=0.01)


def test_cycle_mean_sees_a_slow_tail():
    # 0.2 VDD tau/period short of the duty cycle, with a tail much shorter than the pulse
    tau = 10e-12
    time = np.arange(0.0, 2e-9, 0.02e-12) + 0.01e-12
    value = tailed(time, PERIOD, 0.5, tau)
    rises, falls = edges(time, value)
    assert cycle_mean(time, value, rises, falls, PERIOD, 0.7, 0.3e-9, 1.7e-9) == pytest.approx(
        50.0 - 100 * 0.2 * tau / PERIOD, abs=0.01)


def test_cycle_mean_catches_a_period_off_by_a_factor_of_two():
    value = square(TIME, PERIOD, delay=100e-12, high=0.7, duty=0.3)
    rises, falls = edges(TIME, value)
    assert cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 0.5e-9, 1.2e-9) == pytest.approx(30.0, abs=0.01)
    assert cycle_mean(TIME, value, rises, falls, 2 * PERIOD, 0.7, 0.5e-9, 1.2e-9) == pytest.approx(30.0, abs=0.01)
    assert cycle_mean(TIME, value, rises, falls, PERIOD / 2, 0.7, 0.5e-9, 1.2e-9) == pytest.approx(60.0, abs=1.0)


def test_cycle_mean_takes_the_pulses_of_its_window_alone():
    # the high time steps from 0.5 to 0.4 periods after the second pulse, and the interval
    # between falls there is not a period
    rises = np.arange(5) * PERIOD + 200e-12
    highs = np.array([0.5, 0.5, 0.4, 0.4, 0.4]) * PERIOD
    time = np.arange(0.0, 2.6e-9, 0.1e-12)
    value = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        value[(time >= rise) & (time < rise + high)] = 0.7
    rises, falls = edges(time, value)
    assert cycle_mean(time, value, rises, falls, PERIOD, 0.7, 0.15e-9, 0.99e-9) == pytest.approx(50.0, abs=0.05)
    assert cycle_mean(time, value, rises, falls, PERIOD, 0.7, 1.15e-9, 1.99e-9) == pytest.approx(40.0, abs=0.05)
    assert cycle_mean(time, value, rises, falls, PERIOD, 0.7, 0.65e-9, 1.0e-9) == pytest.approx(50.0, abs=0.05)


def test_cycle_mean_refuses_missing_or_garbled_input():
    value = square(TIME, PERIOD, delay=100e-12, high=0.7)
    rises, falls = edges(TIME, value)
    with pytest.raises(MeasurementError, match="no whole pulse"):
        cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 0.2e-9, 0.3e-9)
    with pytest.raises(MeasurementError, match="no whole pulse"):
        cycle_mean(TIME, value, [], falls, PERIOD, 0.7, 0.2e-9, 2e-9)
    with pytest.raises(MeasurementError, match="runs past"):
        cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 0.05e-9, 0.5e-9)
    assert cycle_mean(TIME, value, rises, falls, PERIOD, 0.7, 0.05e-9, 0.9e-9) == pytest.approx(50.0, abs=0.01)
    with pytest.raises(MeasurementError, match="longer than the period"):
        cycle_mean(TIME, value, rises, falls, PERIOD / 4, 0.7, 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="VDD"):
        cycle_mean(TIME, value, rises, falls, PERIOD, 0.0, 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="period"):
        cycle_mean(TIME, value, rises, falls, -PERIOD, 0.7, 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        cycle_mean(TIME, np.where(TIME > 1e-9, np.nan, value), rises, falls, PERIOD, 0.7, 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        cycle_mean(TIME, value, np.append(rises, np.nan), falls, PERIOD, 0.7, 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="equal arrays"):
        cycle_mean(TIME, value[:-1], rises, falls, PERIOD, 0.7, 1e-9, 2e-9)


def test_edge_shape_is_the_worst_distance_in_either_order():
    means = np.array([[49.9, 50.3], [50.0, 49.7]])
    duties = np.array([[50.0, 50.0], [50.05, 49.9]])
    assert edge_shape(means, duties) == pytest.approx((0.3, 1))
    assert edge_shape(means[::-1], duties[::-1]) == pytest.approx((0.3, 3))
    assert edge_shape(duties, means) == pytest.approx((0.3, 1))


def test_edge_shape_catches_a_factor_of_two():
    means = np.array([50.2, 50.0])
    assert edge_shape(means, [50.0, 50.0])[0] == pytest.approx(0.2)
    assert edge_shape(2 * means / 2, [25.0, 25.0])[0] == pytest.approx(25.2)


def test_edge_shape_refuses_missing_or_garbled_input():
    with pytest.raises(MeasurementError, match="3 means for 4"):
        edge_shape([50.0, 50.1, 49.9], [50.0, 50.0, 50.0, 50.0])
    with pytest.raises(MeasurementError, match="no values"):
        edge_shape([], [])
    with pytest.raises(MeasurementError, match="not finite"):
        edge_shape([50.0, np.nan], [50.0, 50.0])

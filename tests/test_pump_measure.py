import numpy as np
import pytest

from pump_measure import (enable_step, first_correction, harmonic_amplitude, kvco, largest_gain, needed_bands, period_difference,
                          pulse_widths, ring_frequency, settling_time, spur_dbc, unit_spread_pct, window, worst_mismatch_pct,
                          worst_unit_spread)
from waveform import MeasurementError

F_REF = 250e6
PERIOD = 1 / F_REF
TIME = np.arange(0.0, 6 * PERIOD, 1e-12)


def decaying_ripple(time, step, tau):
    """a kick of step at each reference edge that relaxes with tau"""
    return step * np.exp(-np.mod(time - 0.25e-12, PERIOD) / tau)


# harmonic amplitude
def test_harmonic_amplitude_of_a_sine_with_drift_and_second_harmonic():
    value = (0.32 + 2e-3 * np.sin(2 * np.pi * F_REF * TIME + 0.4)
             + 1e-3 * np.cos(4 * np.pi * F_REF * TIME) + 5e3 * TIME)
    assert harmonic_amplitude(TIME, value, F_REF, PERIOD, 4) == pytest.approx(2e-3, rel=1e-3)
    assert harmonic_amplitude(TIME, value, F_REF, PERIOD, 4, harmonic=2) == pytest.approx(1e-3, rel=2e-2)


def test_harmonic_amplitude_of_a_decaying_kick_matches_its_fourier_series():
    step, tau = 3e-3, 1.5e-9
    omega = 2 * np.pi * F_REF
    expected = abs(2 * step / PERIOD * (1 - np.exp(-PERIOD / tau)) / (1 / tau + 1j * omega))
    value = decaying_ripple(TIME, step, tau)
    found = harmonic_amplitude(TIME, value, F_REF, 2 * PERIOD, 3, detrend=False)
    assert found == pytest.approx(expected, rel=1e-2)


def test_harmonic_amplitude_window_outside_the_run_fails():
    value = np.sin(2 * np.pi * F_REF * TIME)
    with pytest.raises(MeasurementError, match="outside the run"):
        harmonic_amplitude(TIME, value, F_REF, 4 * PERIOD, 3)


def test_harmonic_amplitude_rejects_garbled_waveforms():
    value = np.sin(2 * np.pi * F_REF * TIME)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        harmonic_amplitude(TIME, value, F_REF, PERIOD, 2)
    with pytest.raises(MeasurementError, match="equal"):
        harmonic_amplitude(TIME, value[:-1], F_REF, PERIOD, 2)
    with pytest.raises(MeasurementError, match="whole count"):
        window(TIME, np.zeros_like(TIME), 0.0, PERIOD, 1.5)


# periodicity
def test_period_difference_is_small_when_periodic_and_large_when_growing():
    value = decaying_ripple(TIME, 2e-3, 1e-9)
    assert period_difference(TIME, value, PERIOD, PERIOD, 4) < 0.03
    growing = value * (1 + TIME / PERIOD)
    assert period_difference(TIME, growing, PERIOD, PERIOD, 4) == pytest.approx(0.25, rel=0.1)


# spur
def test_spur_from_gain_and_amplitude():
    assert spur_dbc(2e9, 1e-3, F_REF) == pytest.approx(20 * np.log10(4e-3), abs=1e-6)
    assert spur_dbc(2e9, 1e-3, F_REF) == pytest.approx(-47.96, abs=0.01)
    assert spur_dbc(2e9, 2e-3, F_REF) - spur_dbc(2e9, 1e-3, F_REF) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_a_zero_amplitude():
    with pytest.raises(MeasurementError, match="positive"):
        spur_dbc(2e9, 0.0, F_REF)


# up and down mismatch
def test_worst_mismatch_in_both_orders_and_only_inside_the_range():
    vctrl = np.array([0.10, 0.15, 0.30, 0.50])
    up = np.array([150e-6, 100e-6, 100e-6, 100e-6])
    down = np.array([-100e-6, -95e-6, -100e-6, -103e-6])
    expected = 100 * 5 / 97.5
    assert worst_mismatch_pct(vctrl, up, down, 0.15, 0.50) == pytest.approx(expected, rel=1e-9)
    assert worst_mismatch_pct(vctrl[::-1], up[::-1], down[::-1], 0.15, 0.50) == pytest.approx(expected, rel=1e-9)
    swapped = np.array([-100e-6, -103e-6, -100e-6, -95e-6])
    assert worst_mismatch_pct(vctrl, up, swapped, 0.15, 0.50) == pytest.approx(expected, rel=1e-9)


def test_worst_mismatch_needs_both_ends_and_good_numbers():
    vctrl = np.array([0.20, 0.30, 0.40])
    current = np.full(3, 100e-6)
    with pytest.raises(MeasurementError, match="both ends"):
        worst_mismatch_pct(vctrl, current, current, 0.15, 0.50)
    with pytest.raises(MeasurementError, match="equal"):
        worst_mismatch_pct(vctrl, current[:2], current, 0.2, 0.4)
    broken = current.copy()
    broken[1] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        worst_mismatch_pct(vctrl, broken, current, 0.2, 0.4)


# pulse width
def test_pulse_widths_measure_the_high_pulse_not_the_gap():
    value = np.where(np.mod(TIME - 1e-9, PERIOD) < 40e-12, 0.7, 0.0)
    widths = pulse_widths(TIME, value, 0.35)
    assert widths.size == 6
    assert widths == pytest.approx(np.full(6, 40e-12), abs=1.5e-12)
    inverted = 0.7 - value
    assert np.all(pulse_widths(TIME, inverted, 0.35) > 3e-9)


def test_pulse_widths_inside_a_window():
    value = np.where(np.mod(TIME - 1e-9, PERIOD) < 40e-12, 0.7, 0.0)
    assert pulse_widths(TIME, value, 0.35, start=4e-9, stop=13.5e-9).size == 3


# ring gain and bands
def test_ring_frequency_from_both_differential_edges():
    time = np.arange(0.0, 2e-9, 0.5e-12)
    plus = 0.275 + 0.27 * np.sin(2 * np.pi * 3.5e9 * time)
    minus = 0.55 - plus
    assert ring_frequency(time, plus, minus, 0.3e-9) == pytest.approx(3.5e9, rel=1e-3)
    with pytest.raises(MeasurementError, match="did not run"):
        ring_frequency(time, np.full_like(time, 0.3), np.full_like(time, 0.25), 0.3e-9)


def test_kvco_sign_and_size():
    gains = kvco([3.0e9, 3.4e9], [3.1e9, 3.52e9], 0.30, 0.35)
    assert gains == pytest.approx([2.0e9, 2.4e9], rel=1e-9)
    with pytest.raises(MeasurementError, match="above"):
        kvco([3.0e9], [3.1e9], 0.35, 0.30)


def test_needed_bands_bracket_the_carriers_in_any_order():
    frequency = np.array([2.4e9, 2.8e9, 3.1e9, 3.5e9, 3.9e9, 4.3e9, 4.7e9])
    needed, bracketed = needed_bands(frequency, 3.0e9, 4.0e9)
    assert list(needed) == [1, 2, 3, 4, 5] and bracketed
    shuffled = frequency[[6, 0, 3, 1, 5, 2, 4]]
    needed, bracketed = needed_bands(shuffled, 3.0e9, 4.0e9)
    assert sorted(shuffled[needed]) == list(frequency[1:6]) and bracketed


def test_needed_bands_short_of_the_carriers_take_the_nearest():
    frequency = np.array([1.7e9, 2.2e9, 2.7e9, 3.2e9])
    needed, bracketed = needed_bands(frequency, 3.0e9, 4.0e9)
    assert list(needed) == [2, 3] and not bracketed
    needed, bracketed = needed_bands(frequency, 3.5e9, 4.0e9)
    assert list(needed) == [3] and not bracketed
    with pytest.raises(MeasurementError, match="not finite"):
        needed_bands(np.array([3.0e9, np.nan]), 3.0e9, 4.0e9)


def test_largest_gain_over_the_needed_bands_in_both_orders():
    frequency = np.array([2.0e9, 2.9e9, 3.4e9, 4.1e9, 4.9e9])
    gains = np.array([9.0e9, 1.5e9, 2.3e9, 2.1e9, 9.0e9])
    assert largest_gain(gains, frequency, 3.0e9, 4.0e9)[0] == pytest.approx(2.3e9)
    assert largest_gain(gains[::-1], frequency[::-1], 3.0e9, 4.0e9)[0] == pytest.approx(2.3e9)
    with pytest.raises(MeasurementError, match="one gain"):
        largest_gain(gains[:-1], frequency, 3.0e9, 4.0e9)


def test_largest_gain_interpolates_at_the_top_carrier_not_the_band_beyond():
    frequency = np.array([2.9e9, 3.5e9, 4.5e9])
    gains = np.array([1.5e9, 1.8e9, 2.8e9])
    gain, inside, bracketed = largest_gain(gains, frequency, 3.0e9, 4.0e9)
    assert gain == pytest.approx(2.3e9) and list(inside) == [1] and bracketed
    assert largest_gain(gains[::-1], frequency[::-1], 3.0e9, 4.0e9)[0] == pytest.approx(2.3e9)
    short = largest_gain(gains[:2], frequency[:2], 3.0e9, 4.0e9)
    assert short[0] == pytest.approx(1.8e9) and not short[2]


# settling
START_TIME = np.arange(0.0, 20e-9, 1e-12)


def test_settling_time_of_an_exponential_rise():
    value = 6e-6 * (1 - np.exp(-START_TIME / 2e-9))
    assert settling_time(START_TIME, value, 6e-6, 0.02, 0.0) == pytest.approx(2e-9 * np.log(50), rel=1e-3)
    assert settling_time(START_TIME, value, 6e-6, 0.02, 1e-9) == pytest.approx(2e-9 * np.log(50) - 1e-9, rel=1e-3)


def test_settling_time_counts_the_last_exit_of_an_overshoot():
    value = 6e-6 * (1 + np.exp(-START_TIME / 1e-9) * np.cos(2 * np.pi * START_TIME / 4e-9))
    bound = 0.02
    expected = max(t for t, v in zip(START_TIME, value) if abs(v / 6e-6 - 1) > bound)
    assert settling_time(START_TIME, value, 6e-6, bound, 0.0) == pytest.approx(expected, abs=2e-12)


def test_settling_time_of_a_falling_wave_and_of_one_already_settled():
    value = 0.3 + 0.4 * np.exp(-START_TIME / 1e-9)
    assert settling_time(START_TIME, value, 0.3, 0.02, 0.0) == pytest.approx(1e-9 * np.log(0.4 / 0.006), rel=1e-3)
    assert settling_time(START_TIME, np.full(START_TIME.size, 0.3), 0.3, 0.02, 0.0) == 0.0


def test_settling_time_fails_when_the_end_is_outside_the_band():
    value = 3e-6 * (1 - np.exp(-START_TIME / 2e-9))
    with pytest.raises(MeasurementError, match="outside 2% of"):
        settling_time(START_TIME, value, 6e-6, 0.02, 0.0)


def test_settling_time_rejects_garbled_input():
    value = 1 - np.exp(-START_TIME / 2e-9)
    with pytest.raises(MeasurementError, match="not zero"):
        settling_time(START_TIME, value, 0.0, 0.02, 0.0)
    with pytest.raises(MeasurementError, match="outside the run"):
        settling_time(START_TIME, value, 1.0, 0.02, 30e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        settling_time(START_TIME, np.where(START_TIME > 5e-9, np.nan, value), 1.0, 0.02, 0.0)


# enable step
def test_enable_step_of_a_downward_kick_on_a_drift():
    edge = 12e-9
    drift = 0.325 + 2e3 * START_TIME
    kick = np.where(START_TIME > edge, -3e-3 * np.exp(-(START_TIME - edge) / 0.5e-9), 0.0)
    found = enable_step(START_TIME, drift + kick, edge, 2e-9, 2.5e-9)
    assert found == pytest.approx(-3e-3, rel=1e-2)


def test_enable_step_keeps_the_sign_and_ignores_the_drift():
    edge = 12e-9
    drift = 0.4 - 5e3 * START_TIME
    kick = np.where(START_TIME > edge, 1.5e-3 * np.exp(-(START_TIME - edge) / 0.5e-9), 0.0)
    assert enable_step(START_TIME, drift + kick, edge, 2e-9, 2.5e-9) == pytest.approx(1.5e-3, rel=1e-2)
    assert abs(enable_step(START_TIME, drift, edge, 2e-9, 2.5e-9)) < 1e-9


def test_enable_step_windows_outside_the_run_fail():
    value = np.full(START_TIME.size, 0.3)
    with pytest.raises(MeasurementError, match="outside the run"):
        enable_step(START_TIME, value, 19e-9, 2e-9, 2.5e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        enable_step(START_TIME, value, 1e-9, 2e-9, 2.5e-9)
    with pytest.raises(MeasurementError, match="positive"):
        enable_step(START_TIME, value, 12e-9, 0.0, 2.5e-9)


def test_enable_step_picks_the_larger_departure_in_either_order():
    edge = 12e-9
    first = np.exp(-((START_TIME - edge - 0.5e-9) / 0.1e-9) ** 2)
    second = np.exp(-((START_TIME - edge - 1.5e-9) / 0.1e-9) ** 2)
    value = 0.3 - 2e-3 * first + 3e-3 * second
    assert enable_step(START_TIME, value, edge, 2e-9, 2.5e-9) == pytest.approx(3e-3, rel=1e-3)
    value = 0.3 + 2e-3 * first - 3e-3 * second
    assert enable_step(START_TIME, value, edge, 2e-9, 2.5e-9) == pytest.approx(-3e-3, rel=1e-3)


# first correction after the enable
def correction_wave(move):
    """flat C1 until 7 ns, then a step of move spread over the next 200 ps"""
    time = np.arange(0.0, 12e-9, 1e-12)
    return time, 0.325 + move * np.clip((time - 7e-9) / 200e-12, 0, 1)


def test_first_correction_up_is_right_when_up_is_expected():
    time, value = correction_wave(4.6e-3)
    ok, move = first_correction(time, value, 6.9e-9, 11e-9, +1, 0.05e-3)
    assert ok == 1
    assert move == pytest.approx(4.6e-3, rel=1e-6)


def test_first_correction_of_the_wrong_sign_fails_in_both_directions():
    time, value = correction_wave(-4.6e-3)
    assert first_correction(time, value, 6.9e-9, 11e-9, +1, 0.05e-3)[0] == 0
    time, value = correction_wave(4.6e-3)
    assert first_correction(time, value, 6.9e-9, 11e-9, -1, 0.05e-3)[0] == 0


def test_first_correction_below_the_floor_fails():
    time, value = correction_wave(0.04e-3)
    assert first_correction(time, value, 6.9e-9, 11e-9, +1, 0.05e-3)[0] == 0
    time, value = correction_wave(0.1e-3)
    assert first_correction(time, value, 6.9e-9, 11e-9, +1, 0.05e-3)[0] == 1


def test_first_correction_window_before_the_step_sees_nothing():
    time, value = correction_wave(4.6e-3)
    ok, move = first_correction(time, value, 1e-9, 6.5e-9, +1, 0.05e-3)
    assert (ok, move) == (0, 0.0)


def test_first_correction_rejects_bad_arguments_and_windows():
    time, value = correction_wave(4.6e-3)
    with pytest.raises(MeasurementError):
        first_correction(time, value, 6.9e-9, 13e-9, +1, 0.05e-3)
    with pytest.raises(MeasurementError):
        first_correction(time, value, 11e-9, 6.9e-9, +1, 0.05e-3)
    with pytest.raises(MeasurementError):
        first_correction(time, value, 6.9e-9, 11e-9, 0, 0.05e-3)
    with pytest.raises(MeasurementError):
        first_correction(time, value, 6.9e-9, 11e-9, +1, 0.0)
    garbled = value.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        first_correction(time, garbled, 6.9e-9, 11e-9, +1, 0.05e-3)


# current per unit of code
SPREAD_GRID = np.array([0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])


def test_unit_spread_known_answer_inside_the_range_only():
    unit = 5e-6
    low = 8 * unit * np.ones_like(SPREAD_GRID)
    high = 63 * unit * np.array([0.5, 1.0, 1.0, 0.98, 1.0, 1.0, 1.03, 0.5])
    assert unit_spread_pct(SPREAD_GRID, low, high, 8, 63, 0.20, 0.45) == pytest.approx(100 * 0.03 / 1.015, rel=1e-9)
    assert unit_spread_pct(SPREAD_GRID, -low, -high, 8, 63, 0.20, 0.45) == pytest.approx(100 * 0.03 / 1.015, rel=1e-9)


def test_unit_spread_catches_a_factor_of_two_and_a_swapped_code():
    low = 8 * 5e-6 * np.ones_like(SPREAD_GRID)
    high = 63 * 5e-6 * np.ones_like(SPREAD_GRID)
    assert unit_spread_pct(SPREAD_GRID, low, high, 8, 63, 0.20, 0.45) == pytest.approx(0.0, abs=1e-9)
    assert unit_spread_pct(SPREAD_GRID, low, high / 2, 8, 63, 0.20, 0.45) == pytest.approx(100 * 0.5 / 0.75, rel=1e-9)
    assert unit_spread_pct(SPREAD_GRID, high, low, 8, 63, 0.20, 0.45) > 100
    with pytest.raises(MeasurementError, match="rising"):
        unit_spread_pct(SPREAD_GRID, low, high, 63, 8, 0.20, 0.45)


def test_worst_unit_spread_picks_the_worse_side_in_both_orders():
    low = 8 * 5e-6 * np.ones_like(SPREAD_GRID)
    high = 63 * 5e-6 * np.ones_like(SPREAD_GRID)
    sides = {"UP": (low, high * 0.96), "DN": (low, high * 0.98)}
    name, spread = worst_unit_spread(SPREAD_GRID, sides, 8, 63, 0.20, 0.45)
    assert name == "UP" and spread == pytest.approx(100 * 0.04 / 0.98, rel=1e-9)
    sides = {"UP": (low, high * 0.98), "DN": (low, high * 0.96)}
    name, spread = worst_unit_spread(SPREAD_GRID, sides, 8, 63, 0.20, 0.45)
    assert name == "DN" and spread == pytest.approx(100 * 0.04 / 0.98, rel=1e-9)


def test_unit_spread_rejects_missing_and_garbled_input():
    low = 8 * 5e-6 * np.ones_like(SPREAD_GRID)
    high = 63 * 5e-6 * np.ones_like(SPREAD_GRID)
    with pytest.raises(MeasurementError, match="no pump side"):
        worst_unit_spread(SPREAD_GRID, {}, 8, 63, 0.20, 0.45)
    with pytest.raises(MeasurementError, match="equal"):
        unit_spread_pct(SPREAD_GRID, low[:-1], high, 8, 63, 0.20, 0.45)
    broken = high.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        unit_spread_pct(SPREAD_GRID, low, broken, 8, 63, 0.20, 0.45)
    with pytest.raises(MeasurementError, match="both ends"):
        unit_spread_pct(SPREAD_GRID[:5], low[:5], high[:5], 8, 63, 0.20, 0.45)
    with pytest.raises(MeasurementError, match="no point"):
        unit_spread_pct(SPREAD_GRID, low, high, 8, 63, 0.60, 0.70)
    broken = high.copy()
    broken[2] = 0.0
    with pytest.raises(MeasurementError, match="zero"):
        unit_spread_pct(SPREAD_GRID, low, broken, 8, 63, 0.20, 0.45)

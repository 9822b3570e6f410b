import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import regulator_measure as measure
from regulator_measure import MeasurementError


def uneven_time(stop, steps, seed=7):
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.3, 1.7, steps)
    time = np.concatenate(([0.0], np.cumsum(step) / np.sum(step) * stop))
    time[-1] = stop
    return time


def rail(time, ripple=5e-3, frequency=10e6, phase=0.0):
    # 0.55 V rail, a supply tone, and a larger ring ripple at 3.5 GHz
    return (0.55 + ripple * np.cos(2 * np.pi * frequency * time + phase)
            + 20e-3 * np.sin(2 * np.pi * 3.5e9 * time))


def test_amplitude_of_tone_beside_ring_ripple():
    time = uneven_time(300e-9, 200000)
    start, stop = measure.whole_periods(time, 10e6, 2)
    assert measure.amplitude(time, rail(time), 10e6, start, stop) == pytest.approx(5e-3, rel=5e-3)
    assert measure.amplitude(time, rail(time, 2.5e-3), 10e6, start, stop) == pytest.approx(2.5e-3, rel=5e-3)


def test_phase_of_component():
    time = uneven_time(100e-9, 20000)
    value = np.sin(2 * np.pi * 10e6 * time)
    component = measure.fourier_component(time, value, 10e6, 0.0, 100e-9)
    assert component.real == pytest.approx(0.0, abs=1e-4)
    assert component.imag == pytest.approx(-1.0, rel=1e-4)


def test_other_harmonic_is_rejected():
    time = uneven_time(1e-6, 50000)
    value = 3e-3 * np.cos(2 * np.pi * 30e6 * time)
    assert measure.amplitude(time, value, 1e6, 0.0, 1e-6) < 1e-6
    assert measure.amplitude(time, value, 30e6, 0.0, 1e-6) == pytest.approx(3e-3, rel=1e-3)


def test_window_must_hold_whole_periods():
    time = uneven_time(300e-9, 20000)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.fourier_component(time, rail(time), 10e6, 0.0, 250e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.fourier_component(time, rail(time), 10e6, 100e-9, 400e-9)


def test_whole_periods_ends_at_last_sample():
    time = uneven_time(1.5e-6, 1000)
    assert measure.whole_periods(time, 1e6, 1) == pytest.approx((0.5e-6, 1.5e-6))
    with pytest.raises(MeasurementError):
        measure.whole_periods(time, 1e6, 0)


def test_rejection_db_known_value_and_order():
    assert measure.rejection_db(5e-3, 0.25e-3) == pytest.approx(26.0206, abs=1e-3)
    assert measure.rejection_db(0.25e-3, 5e-3) == pytest.approx(-26.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.rejection_db(5e-3, 0.0)
    with pytest.raises(MeasurementError):
        measure.rejection_db(float("nan"), 1e-3)


def test_window_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    value = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    assert measure.window_mean(time, value, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.window_mean(time, value, 2.0, 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("low_at", [0.2, 0.8])
def test_window_min_in_either_order(low_at):
    time = np.linspace(0, 1, 1001)
    value = 0.55 - 0.03 * np.exp(-((time - low_at) / 0.02) ** 2)
    assert measure.window_min(time, value, 0.0, 1.0) == pytest.approx(0.52, abs=1e-6)
    other = (0.5, 1.0) if low_at < 0.5 else (0.0, 0.5)
    assert measure.window_min(time, value, *other) == pytest.approx(0.55, abs=1e-6)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError, match="equal"):
        measure.window_mean([0.0, 1.0, 2.0], [1.0, 2.0], 0.0, 1.0)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.window_min([0.0, 1.0, 2.0], [1.0, np.nan, 2.0], 0.0, 2.0)
    with pytest.raises(MeasurementError, match="rise"):
        measure.window_mean([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.amplitude([], [], 1e6, 0.0, 1e-6)


def test_log_interpolate_and_total_noise():
    frequency = np.logspace(5, 8, 31)
    density = 1e-8 * (1e6 / frequency) ** 0.5
    assert measure.log_interpolate(frequency, density, 1e6) == pytest.approx(1e-8, rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.log_interpolate(frequency, density, 1e9)
    assert measure.total_noise(30e-9, 0.4, 100e-9) == pytest.approx(50e-9)
    with pytest.raises(MeasurementError):
        measure.total_noise(-1e-9, 1.0, 100e-9)

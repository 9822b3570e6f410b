import numpy as np
import pytest

import waveform
from waveform import MeasurementError


def square(frequency, duration=20e-9, points=20001, delay=0.0):
    time = np.linspace(0, duration, points)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_frequency_known_answer():
    time, value = square(1e9)
    assert waveform.frequency(time, value, 0.0) == pytest.approx(1e9, rel=1e-4)
    time, value = square(2e9)
    assert waveform.frequency(time, value, 0.0) == pytest.approx(2e9, rel=1e-4)


def test_rise_and_fall_are_distinct():
    time, value = square(1e9)
    rise = waveform.crossings(time, value, 0.0, "rise")
    fall = waveform.crossings(time, value, 0.0, "fall")
    assert rise[1] == pytest.approx(1e-9, rel=1e-4)
    assert fall[0] == pytest.approx(0.5e-9, rel=1e-4)


def test_differential_sign():
    time, plus = square(1e9)
    rise = waveform.differential_crossings(time, plus, -plus, "rise")
    fall = waveform.differential_crossings(time, -plus, plus, "rise")
    assert rise[1] == pytest.approx(1e-9, rel=1e-4)
    assert fall[0] == pytest.approx(0.5e-9, rel=1e-4)


def test_pair_offsets_order():
    early = np.array([1.0, 2.0, 3.0])
    late = early + 0.25
    assert np.allclose(waveform.pair_offsets(early, late), 0.25)
    assert np.allclose(waveform.pair_offsets(late, early)[0], 0.75)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasurementError):
        waveform.frequency(*square(1e9, duration=2e-9), 0.0)

import numpy as np
import pytest

import ring_measure as measure
from waveform import MeasurementError


def stepped_sine(frequencies, dwell, points_per_ns=2000):
    """differential sine whose frequency steps every dwell seconds, phase continuous"""
    duration = dwell * len(frequencies)
    time = np.linspace(0, duration, int(duration * 1e9 * points_per_ns) + 1)
    index = np.minimum((time // dwell).astype(int), len(frequencies) - 1)
    rate = np.asarray(frequencies)[index]
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    plus = 0.275 + 0.25 * np.sin(phase + 0.3)
    minus = 0.275 - 0.25 * np.sin(phase + 0.3)
    return time, plus, minus


def test_window_frequencies_known_answer():
    dwell = 1e-9
    time, plus, minus = stepped_sine([2.5e9, 4.0e9], dwell)
    starts = np.array([0.1e-9, 1.1e-9])
    stops = starts + 0.85e-9
    result = measure.window_frequencies(time, plus, minus, starts, stops)
    assert result == pytest.approx([2.5e9, 4.0e9], rel=1e-3)


def test_window_frequencies_short_window_and_swapped_pair():
    time, plus, minus = stepped_sine([3.0e9], 2e-9)
    # a window just over one period still gives the frequency, not half or twice it
    result = measure.window_frequencies(time, plus, minus, [0.5e-9], [0.5e-9 + 0.36e-9])
    assert result[0] == pytest.approx(3.0e9, rel=2e-3)
    swapped = measure.window_frequencies(time, minus, plus, [0.5e-9], [0.5e-9 + 0.36e-9])
    assert swapped[0] == pytest.approx(3.0e9, rel=2e-3)


def test_window_frequencies_needs_crossings():
    time, plus, minus = stepped_sine([1.0e9], 2e-9)
    with pytest.raises(MeasurementError, match="fewer than two crossings"):
        measure.window_frequencies(time, plus, minus, [0.1e-9], [0.3e-9])
    plus[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.window_frequencies(time, plus, minus, [0.1e-9], [1.9e-9])


def test_window_means():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time / 1e-9
    result = measure.window_means(time, ramp, [0.0, 0.5e-9], [0.5e-9, 1e-9])
    assert result == pytest.approx([0.25, 0.75], rel=1e-4)
    with pytest.raises(MeasurementError, match="outside the run"):
        measure.window_means(time, ramp, [0.5e-9], [1.5e-9])
    with pytest.raises(MeasurementError):
        measure.window_means(time[:-1], ramp, [0.0], [0.5e-9])


def test_chord_ratios_quadratic():
    levels = np.round(np.arange(0.15, 0.5001, 0.025), 3)
    values = 2.0e9 + 4.0e9 * levels ** 2
    points = (0.175, 0.325, 0.475)
    ratios = measure.chord_ratios(levels, values, points, 0.2, 0.45, 0.025)
    assert ratios == pytest.approx([0.35 / 0.65, 0.65 / 0.65, 0.95 / 0.65], rel=1e-9)
    assert measure.chord(levels, values, 0.2, 0.45) == pytest.approx(4.0e9 * 0.65, rel=1e-9)


def test_chord_ratios_reject_bad_input():
    levels = [0.15, 0.2, 0.45, 0.5]
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.chord_ratios(levels, [4.0, 3.0, 2.0, 1.0], [0.175], 0.2, 0.45, 0.025)
    with pytest.raises(MeasurementError, match="no point at 0.3"):
        measure.chord_ratios(levels, [1.0, 2.0, 3.0, 4.0], [0.325], 0.2, 0.45, 0.025)
    with pytest.raises(MeasurementError, match="high above low"):
        measure.chord(levels, [1.0, 2.0, 3.0, 4.0], 0.45, 0.2)


def test_overlaps_known_answer_in_both_orders():
    mid = np.array([3.0, 3.1, 3.3])
    low = mid - np.array([0.1, 0.1, 0.1])
    high = mid + np.array([0.1, 0.05, 0.1])
    # pair 0-1: 3.1 - 3.0 = 0.1 over a step of 0.1; pair 1-2: 3.15 - 3.2 = -0.05 over 0.2
    expected = [100.0, -25.0]
    assert measure.overlaps(low, high, mid) == pytest.approx(expected)
    assert measure.overlaps(low[::-1], high[::-1], mid[::-1]) == pytest.approx(expected)
    assert measure.overlaps(low, high, mid).min() == pytest.approx(-25.0)


def test_span_steps_known_answer_in_both_orders():
    mid = np.array([1.0, 1.1, 1.3])
    low = mid - 0.15
    high = mid + 0.15
    assert measure.span_steps(low, high, mid) == pytest.approx([3.0, 1.5, 1.5])
    assert measure.span_steps(low[::-1], high[::-1], mid[::-1]) == pytest.approx([1.5, 1.5, 3.0])


def test_band_order_rejects_ties_and_gaps():
    with pytest.raises(MeasurementError, match="share one frequency"):
        measure.band_order([3.0, 3.0, 3.2])
    with pytest.raises(MeasurementError):
        measure.band_order([3.0, np.nan])
    with pytest.raises(MeasurementError):
        measure.overlaps([1.0, 2.0], [1.5, 2.5], [1.2, 2.2, 3.0])


def test_rail_sensitivity_sign_and_size():
    rail = 0.55
    up, down = rail * 1.01, rail * 0.99
    frequency = lambda supply: 3e9 * (supply / rail) ** 0.5
    result = measure.rail_sensitivity(frequency(rail), frequency(up), frequency(down), rail, up, down)
    assert result == pytest.approx(0.5, rel=1e-3)
    swapped = measure.rail_sensitivity(frequency(rail), frequency(down), frequency(up), rail, up, down)
    assert swapped == pytest.approx(-0.5, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.rail_sensitivity(3e9, 3e9, 3e9, rail, down, up)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.3, -0.7, 0.5]) == -0.7
    assert measure.worst_magnitude([0.5, -0.7, 0.3]) == -0.7
    assert measure.worst_magnitude([-0.2, 0.6]) == 0.6
    assert measure.worst_magnitude([0.6, -0.2]) == 0.6
    with pytest.raises(MeasurementError):
        measure.worst_magnitude([])


def test_settings_for():
    levels = [0.15, 0.325, 0.5]
    table = [[2.8, 3.0, 3.2], [3.1, 3.3, 3.5], [3.4, 3.6, 3.8]]
    band, level = measure.settings_for(3.3, levels, table)
    assert band == 1
    assert level == pytest.approx(0.325)
    band, level = measure.settings_for(3.2, levels, table)
    assert band == 1
    assert level == pytest.approx(0.15 + 0.5 * 0.175)
    assert measure.settings_for(4.5, levels, table) is None


def test_bench_circuit_next_stage(monkeypatch):
    import ring

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    bands = {bit: "0" for bit in range(5)}
    loaded = ring.bench_circuit(bands, "0.15", "0.55", 0.665).splitlines()
    assert "VD VDD 0 0.665" in loaded
    assert "XO VRD VDD 0 I IB Q QB 0 VRD CKI CKIB CKQ CKQB CNT DIV " + " ".join(["0"] * 24) + " outputs" in loaded
    assert "XCKLOADI VRD 0 I ckload" in loaded
    assert any(line.endswith("outputs.spice") for line in loaded)
    assert not any(line.startswith("CLI ") for line in loaded)

    bare = ring.bench_circuit(bands, "0.15", "0.55").splitlines()
    assert "CLI I 0 {2f*cscale}" in bare
    assert not any(line.endswith(("outputs", "outputs.spice")) or line.startswith("VD ") for line in bare)

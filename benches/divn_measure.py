import numpy as np

from waveform import MeasurementError


def edge_list(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} edges must be a flat list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges hold values that are not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges are not in increasing order")
    return edges


def cycles_per_period(input_edges, output_edges):
    """input rising edges in each output period, counted over (start, end]"""
    inputs = edge_list(input_edges, "input")
    outputs = edge_list(output_edges, "output")
    if outputs.size < 2:
        raise MeasurementError(f"{outputs.size} output edges make no period")
    if inputs.size < 2 or inputs[0] > outputs[0] or \
            inputs[-1] + np.max(np.diff(inputs)) < outputs[-1]:
        raise MeasurementError("input edges do not cover the output periods")
    after = np.searchsorted(inputs, outputs, side="right")
    return np.diff(after)


def ratio_error(cases):
    """largest absolute difference of counted and intended ratio over (intended, counts) cases"""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no ratio case to judge")
    worst = 0
    for intended, counts in cases:
        counts = np.asarray(counts)
        if counts.size == 0:
            raise MeasurementError(f"ratio {intended} has no output period")
        worst = max(worst, int(np.max(np.abs(counts - intended))))
    return worst


def judged_periods(input_edges, output_edges, settle=2, tolerance=0.01):
    """counts and input frequency of the output periods that lie inside one stage of a stepped clock

    A period is judged when every input cycle from settle cycles before its start to its end has the
    same length, so the divider's latency in input cycles is the same at both of its edges.
    """
    if settle < 1:
        raise MeasurementError("settle must be one input cycle or more")
    inputs = edge_list(input_edges, "input")
    counts = cycles_per_period(inputs, output_edges)
    outputs = edge_list(output_edges, "output")
    after = np.searchsorted(inputs, outputs, side="right")
    spans = np.diff(inputs)
    kept_counts, kept_frequencies = [], []
    for first, last, count in zip(after[:-1], after[1:], counts):
        inside = spans[max(first - 1 - settle, 0):last - 1]
        if inside.max() - inside.min() > tolerance * inside.min():
            continue
        kept_counts.append(int(count))
        kept_frequencies.append(1.0 / inside.mean())
    return np.array(kept_counts, dtype=int), np.array(kept_frequencies)


def stages(frequencies, tolerance=0.01):
    """(frequency, first, stop) of each run of equal frequencies, in order"""
    frequencies = np.asarray(frequencies, dtype=float)
    runs = []
    first = 0
    for index in range(1, frequencies.size + 1):
        if index == frequencies.size or \
                abs(frequencies[index] - frequencies[first]) > tolerance * frequencies[first]:
            runs.append((float(np.mean(frequencies[first:index])), first, index))
            first = index
    return runs


def frequency_limit(frequencies, counts, ratio, planned, tolerance=0.01):
    """frequency of the last planned stage of a sweep before the first stage that has a wrong
    period or no judged period at all"""
    frequencies = np.asarray(frequencies, dtype=float)
    counts = np.asarray(counts)
    if counts.size != frequencies.size:
        raise MeasurementError("a sweep needs one frequency for each judged period")
    reached = None
    for frequency in planned:
        inside = np.abs(frequencies - frequency) <= tolerance * frequency
        if not np.any(inside) or np.any(counts[inside] != ratio):
            break
        reached = frequency
    if reached is None:
        raise MeasurementError(f"the first stage of the sweep already misses ratio {ratio}")
    return reached


def average_current(time, current, start, stop):
    """mean of a current over [start, stop]"""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal arrays of two points or more")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("current holds values that are not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))

import numpy as np

from waveform import MeasurementError, crossings


def window_frequencies(time, plus, minus, starts, stops):
    """frequency in each window from the differential zero crossings inside it

    Rising and falling crossings both count, each as half a period, so a window
    needs to hold only one period of the ring. The two halves of a
    pseudo-differential ring are the same circuit, so its half periods are equal.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    edges = np.sort(np.concatenate([crossings(time, difference, 0.0, "rise"),
                                    crossings(time, difference, 0.0, "fall")]))
    result = []
    for start, stop in zip(starts, stops):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two crossings from {start:.4g} s to {stop:.4g} s")
        result.append((inside.size - 1) / (2.0 * (inside[-1] - inside[0])))
    return np.array(result)


def window_means(time, value, starts, stops):
    """time average of value over each window"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    result = []
    for start, stop in zip(starts, stops):
        if not start < stop or start < time[0] or stop > time[-1]:
            raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
        grid = np.linspace(start, stop, 401)
        result.append(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
    return np.array(result)


def level_value(levels, values, level):
    """value at an exact control level"""
    levels = np.asarray(levels, dtype=float)
    index = np.nonzero(np.isclose(levels, level, rtol=0, atol=1e-6))[0]
    if index.size == 0:
        raise MeasurementError(f"no point at {level:g} V")
    return np.asarray(values, dtype=float)[index[0]]


def chord(levels, values, low, high):
    """slope between two control levels"""
    if not high > low:
        raise MeasurementError("the chord needs high above low")
    return (level_value(levels, values, high) - level_value(levels, values, low)) / (high - low)


def chord_ratios(levels, values, points, low, high, half):
    """local slope at each point (central difference over plus and minus half) over the chord"""
    slope = chord(levels, values, low, high)
    if slope <= 0:
        raise MeasurementError("frequency does not rise with the control voltage")
    return np.array([chord(levels, values, point - half, point + half) / slope for point in points])


def band_order(mid):
    """band indices sorted by frequency at the middle of the control range, with the steps between them"""
    mid = np.asarray(mid, dtype=float)
    if mid.size < 2 or not np.all(np.isfinite(mid)):
        raise MeasurementError("need finite frequencies for two bands or more")
    order = np.argsort(mid, kind="stable")
    steps = np.diff(mid[order])
    if np.any(steps <= 0):
        raise MeasurementError("two bands share one frequency")
    return order, steps


def overlaps(low, high, mid):
    """overlap of each pair of bands adjacent in frequency, as a share of their step (percent)

    low and high are each band's frequency at the ends of the control range, mid its
    frequency at the middle; the step is the difference of the mid frequencies.
    """
    low, high, mid = (np.asarray(x, dtype=float) for x in (low, high, mid))
    if not low.shape == high.shape == mid.shape:
        raise MeasurementError("low, high and mid must hold one value per band")
    order, steps = band_order(mid)
    shared = high[order[:-1]] - low[order[1:]]
    return 100.0 * shared / steps


def span_steps(low, high, mid):
    """span of each band over the larger step to its neighbours in frequency, in band order"""
    low, high, mid = (np.asarray(x, dtype=float) for x in (low, high, mid))
    if not low.shape == high.shape == mid.shape:
        raise MeasurementError("low, high and mid must hold one value per band")
    order, steps = band_order(mid)
    widest = np.maximum(np.concatenate([[0.0], steps]), np.concatenate([steps, [0.0]]))
    result = np.empty(mid.size)
    result[order] = (high[order] - low[order]) / widest
    return result


def rail_sensitivity(nominal, up, down, rail, rail_up, rail_down):
    """relative frequency change over relative rail change (percent per percent)"""
    if not rail_up > rail_down or nominal <= 0 or rail <= 0:
        raise MeasurementError("rail points must be ordered and the frequency positive")
    return ((up - down) / nominal) / ((rail_up - rail_down) / rail)


def worst_magnitude(values):
    """the value farthest from zero, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return values[np.argmax(np.abs(values))]


def settings_for(target, levels, table):
    """band and control voltage that give target, from the band whose middle lies nearest

    table holds one row per band and one column per level, frequencies rising along a row.
    Returns None when no band reaches target.
    """
    table = np.asarray(table, dtype=float)
    levels = np.asarray(levels, dtype=float)
    middle = table[:, table.shape[1] // 2]
    best = None
    for band in np.argsort(np.abs(middle - target), kind="stable"):
        row = table[band]
        if row[0] <= target <= row[-1]:
            best = (int(band), float(np.interp(target, row, levels)))
            break
    return best

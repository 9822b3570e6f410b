import numpy as np

from waveform import MeasurementError, crossings, differential_crossings, series


def window(time, value, start, period, count):
    """samples of value from start over count whole periods, on a uniform grid"""
    time, value = series(time, value)
    if not period > 0 or count < 1 or int(count) != count:
        raise MeasurementError("the window needs a positive period and a whole count of periods")
    stop = start + count * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the run "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    grid = np.linspace(start, stop, 2048 * int(count) + 1)
    return grid, np.interp(grid, time, value)


def _detrend(grid, sample, count):
    """remove the drift between the first and last period means, which leaves a periodic signal whole"""
    if count < 2:
        return sample - np.mean(sample)
    per = (sample.size - 1) // int(count)
    first = np.mean(sample[:per])
    last = np.mean(sample[-per - 1:-1])
    slope = (last - first) / (grid[-per - 1] - grid[0])
    return sample - first - slope * (grid - grid[0] - (grid[per] - grid[0]) / 2)


def harmonic_amplitude(time, value, frequency, start, count, harmonic=1, detrend=True):
    """peak amplitude of one harmonic of frequency over count whole periods from start

    A straight line through the window is removed first, so the slow drift of an
    open-loop filter does not leak into the harmonic.
    """
    period = 1.0 / frequency
    grid, sample = window(time, value, start, period, count)
    if detrend:
        sample = _detrend(grid, sample, count)
    phasor = np.exp(-2j * np.pi * harmonic * frequency * (grid - start))
    span = grid[-1] - grid[0]
    return float(abs(2.0 * np.trapezoid(sample * phasor, grid) / span))


def period_difference(time, value, period, start, count):
    """rms difference between the last period and the one before, over the rms ripple of the one before"""
    if count < 2:
        raise MeasurementError("periodicity needs two periods or more")
    grid, sample = window(time, value, start, period, count)
    sample = _detrend(grid, sample, count)
    per = (sample.size - 1) // int(count)
    last = sample[-per - 1:]
    before = sample[-2 * per - 1:-per]
    spread = np.sqrt(np.mean((before - np.mean(before)) ** 2))
    if spread <= 0:
        raise MeasurementError("the waveform is flat over the window")
    return float(np.sqrt(np.mean((last - before) ** 2)) / spread)


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref):
    """reference spur at the carrier from the control ripple at f_ref (narrowband FM)"""
    if not (kvco_hz_per_v > 0 and amplitude_v > 0 and f_ref > 0):
        raise MeasurementError("gain, amplitude and reference frequency must be positive")
    return float(20.0 * np.log10(kvco_hz_per_v * amplitude_v / (2.0 * f_ref)))


def worst_mismatch_pct(vctrl, up, down, low, high):
    """largest |up - down| over their mean, in percent, for control levels from low to high"""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if not (vctrl.shape == up.shape == down.shape) or vctrl.ndim != 1:
        raise MeasurementError("control, up and down must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down)) and np.all(np.isfinite(vctrl))):
        raise MeasurementError("currents hold values that are not finite")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not np.any(inside):
        raise MeasurementError(f"no point from {low:g} to {high:g} V")
    if vctrl[inside].min() > low + 1e-6 or vctrl[inside].max() < high - 1e-6:
        raise MeasurementError(f"the sweep does not reach both ends of {low:g} to {high:g} V")
    mean = 0.5 * (up[inside] + down[inside])
    if np.any(mean <= 0):
        raise MeasurementError("a pump current is zero")
    return float(np.max(100.0 * np.abs(up[inside] - down[inside]) / mean))


def unit_spread_pct(vctrl, low_current, high_current, low_code, high_code, low, high):
    """largest difference of the current per unit of code at two codes, over their mean, in percent,
    for control levels from low to high"""
    vctrl = np.asarray(vctrl, dtype=float)
    low_current = np.abs(np.asarray(low_current, dtype=float))
    high_current = np.abs(np.asarray(high_current, dtype=float))
    if not (vctrl.shape == low_current.shape == high_current.shape) or vctrl.ndim != 1:
        raise MeasurementError("control and both currents must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(low_current)) and np.all(np.isfinite(high_current))):
        raise MeasurementError("currents hold values that are not finite")
    if not 0 < low_code < high_code:
        raise MeasurementError(f"codes {low_code} and {high_code} must be positive and rising")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not np.any(inside):
        raise MeasurementError(f"no point from {low:g} to {high:g} V")
    if vctrl[inside].min() > low + 1e-6 or vctrl[inside].max() < high - 1e-6:
        raise MeasurementError(f"the sweep does not reach both ends of {low:g} to {high:g} V")
    first = low_current[inside] / low_code
    second = high_current[inside] / high_code
    mean = 0.5 * (first + second)
    if np.any(first <= 0) or np.any(second <= 0):
        raise MeasurementError("a pump current is zero")
    return float(np.max(100.0 * np.abs(first - second) / mean))


def worst_unit_spread(vctrl, sides, low_code, high_code, low, high):
    """(name, percent) of the side with the largest per-unit spread; sides maps a name to its
    currents at the low and the high code"""
    if not sides:
        raise MeasurementError("no pump side to measure")
    spreads = {name: unit_spread_pct(vctrl, first, second, low_code, high_code, low, high)
               for name, (first, second) in sides.items()}
    name = max(spreads, key=spreads.get)
    return name, spreads[name]


def pulse_widths(time, value, level, start=None, stop=None):
    """width of each high pulse (rising to the next falling crossing) that starts inside the window"""
    time, value = series(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rises = rises[(rises >= start) & (rises <= stop)]
    widths = []
    for moment in rises:
        after = falls[falls > moment]
        if after.size:
            widths.append(after[0] - moment)
    return np.array(widths)


def kvco(f_minus, f_plus, v_minus, v_plus):
    """slope of frequency over control voltage for each band (arrays in, array out)"""
    f_minus = np.asarray(f_minus, dtype=float)
    f_plus = np.asarray(f_plus, dtype=float)
    if f_minus.shape != f_plus.shape or f_minus.size == 0:
        raise MeasurementError("need one frequency at each control level for every band")
    if not v_plus > v_minus:
        raise MeasurementError("the upper control level must lie above the lower")
    return (f_plus - f_minus) / (v_plus - v_minus)


def needed_bands(frequency, low, high):
    """indices of the bands that reach low to high with the nearest band beyond each end, and
    whether the bands bracket the whole range (when they do not, the nearest band stands in)"""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("band frequencies missing or not finite")
    if not high >= low:
        raise MeasurementError("the target range is reversed")
    order = np.argsort(frequency)
    ranked = frequency[order]
    first = np.searchsorted(ranked, low, side="right") - 1
    last = np.searchsorted(ranked, high, side="left")
    bracketed = first >= 0 and last < ranked.size
    first = min(max(first, 0), ranked.size - 1)
    last = max(min(last, ranked.size - 1), first)
    return np.sort(order[first:last + 1]), bracketed


def ring_frequency(time, plus, minus, start, least=4):
    """oscillation frequency from the differential crossings after start, both edges counted"""
    time, plus = series(time, plus)
    minus = np.asarray(minus, dtype=float)
    edges = np.sort(np.concatenate([differential_crossings(time, plus, minus, "rise"),
                                    differential_crossings(time, plus, minus, "fall")]))
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasurementError(f"only {edges.size} crossings after {start:.4g} s: the ring did not run")
    return float((edges.size - 1) / (2.0 * (edges[-1] - edges[0])))


def largest_gain(gains, frequency, low, high):
    """largest gain that the carriers from low to high meet: the bands inside the range, and the
    gain interpolated in frequency at both ends (the nearest band where the bands fall short)"""
    gains = np.asarray(gains, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if gains.shape != frequency.shape:
        raise MeasurementError("need one gain for every band frequency")
    needed, bracketed = needed_bands(frequency, low, high)
    if np.any(gains[needed] <= 0):
        raise MeasurementError("a needed band's frequency does not rise with the control voltage")
    order = np.argsort(frequency)
    ends = np.interp([low, high], frequency[order], gains[order])
    inside = needed[(frequency[needed] >= low) & (frequency[needed] <= high)]
    return float(max(np.max(ends), np.max(gains[inside], initial=0.0))), inside, bracketed


def settling_time(time, value, final, tolerance, start):
    """time from start until value last leaves the band of final ± tolerance·|final|"""
    time, value = series(time, value)
    if not (np.isfinite(final) and final != 0):
        raise MeasurementError("the final value must be finite and not zero")
    if not 0 < tolerance < 1:
        raise MeasurementError("the tolerance is a fraction between 0 and 1")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    after = time >= start
    outside = np.abs(value[after] - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasurementError(f"the waveform ends {value[-1]:.4g}, outside {100 * tolerance:g}% of {final:.4g}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    moments, levels = time[after], value[after]

    # exit between the last sample outside and the first inside
    bound = final + np.sign(levels[last] - final) * tolerance * abs(final)
    share = (bound - levels[last]) / (levels[last + 1] - levels[last])
    exit = moments[last] + share * (moments[last + 1] - moments[last])
    return float(exit - start)


def enable_step(time, value, edge, before, after):
    """largest departure of value from its drift line within after the edge, signed

    The drift line is a straight fit over before the edge, so a slow leak of the
    held filter is not counted as a step.
    """
    time, value = series(time, value)
    if not (before > 0 and after > 0):
        raise MeasurementError("the windows before and after the edge must be positive")
    if edge - before < time[0] or edge + after > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the windows around the edge at {edge:.4g} s lie outside the run")
    fit = (time >= edge - before) & (time <= edge)
    watch = (time > edge) & (time <= edge + after)
    if fit.sum() < 3 or watch.sum() < 3:
        raise MeasurementError("too few samples around the edge")
    slope, offset = np.polyfit(time[fit] - edge, value[fit], 1)
    departure = value[watch] - (offset + slope * (time[watch] - edge))
    return float(departure[np.argmax(np.abs(departure))])


def first_correction(time, value, start, stop, expected, floor):
    """(1 or 0, move) for the move of value from start to stop against the expected sign

    The move must have the expected sign and exceed floor, so that a leak or the
    enable's own step is not taken for a correction.
    """
    time, value = series(time, value)
    if expected not in (-1, 1):
        raise MeasurementError(f"expected sign must be +1 or -1, not {expected!r}")
    if not (floor > 0 and stop > start):
        raise MeasurementError("the floor must be positive and the window must not be empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    move = float(np.interp(stop, time, value) - np.interp(start, time, value))
    return int(np.sign(move) == expected and abs(move) > floor), move

import numpy as np

from waveform import MeasurementError, series


def _clip(time, value, start, stop):
    """samples inside [start, stop], with both ends interpolated onto the window edges"""
    if not stop > start:
        raise MeasurementError(f"window [{start:g}, {stop:g}] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window [{start:g}, {stop:g}] s lies outside the waveform "
                               f"[{time[0]:g}, {time[-1]:g}] s")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_value = np.interp(clipped_time, time, value)
    return clipped_time, clipped_value


def whole_periods(time, frequency, periods):
    """window of a whole number of periods ending at the last sample"""
    time = np.asarray(time, dtype=float)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("frequency must be positive and periods a whole number of one or more")
    stop = float(time[-1])
    return stop - periods / frequency, stop


def fourier_component(time, value, frequency, start, stop):
    """complex peak amplitude of value at frequency over [start, stop], which must hold whole periods

    The integral is taken piecewise linear between samples, so unequal
    simulator steps need no resampling.
    """
    time, value = series(time, value)
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    cycles = (stop - start) * frequency
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"window holds {cycles:.4f} periods, not a whole number")
    t, v = _clip(time, value, start, stop)
    omega = 2 * np.pi * frequency

    # exact integral of a linear segment times exp(-j omega t)
    t0, t1 = t[:-1], t[1:]
    v0, v1 = v[:-1], v[1:]
    step = t1 - t0
    slope = (v1 - v0) / step
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * t1)
    j_omega = 1j * omega
    segment = (v0 * e0 - v1 * e1) / j_omega + slope * (e0 - e1) / j_omega ** 2
    return 2 * np.sum(segment) / (stop - start)


def amplitude(time, value, frequency, start, stop):
    """peak amplitude of the component at frequency"""
    return float(abs(fourier_component(time, value, frequency, start, stop)))


def rejection_db(supply_amplitude, rail_amplitude):
    """supply rejection in dB: ripple on the supply over ripple on the rail"""
    if not (np.isfinite(supply_amplitude) and np.isfinite(rail_amplitude)):
        raise MeasurementError("amplitudes must be finite")
    if supply_amplitude <= 0 or rail_amplitude <= 0:
        raise MeasurementError(f"amplitudes must be positive, not {supply_amplitude:g} "
                               f"and {rail_amplitude:g}")
    return float(20 * np.log10(supply_amplitude / rail_amplitude))


def window_mean(time, value, start, stop):
    """time-weighted mean over [start, stop]"""
    time, value = series(time, value)
    t, v = _clip(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def window_min(time, value, start, stop):
    """lowest value over [start, stop]"""
    time, value = series(time, value)
    t, v = _clip(time, value, start, stop)
    return float(np.min(v))


def log_interpolate(frequency, value, at):
    """value at a frequency, interpolated on a logarithmic frequency axis"""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if frequency.ndim != 1 or frequency.shape != value.shape or frequency.size < 2:
        raise MeasurementError("frequency and value must be equal arrays of two points or more")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), value))


def total_noise(own, gain, source_density):
    """output density from the circuit's own noise and a source density through its gain"""
    own = np.asarray(own, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if np.any(own < 0) or np.any(gain < 0) or source_density < 0:
        raise MeasurementError("noise densities and gains must not be negative")
    return np.sqrt(own ** 2 + (gain * source_density) ** 2)

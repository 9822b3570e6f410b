import numpy as np


class MeasurementError(ValueError):
    pass


def series(time, value):
    """time and value as float arrays, checked to be equal, finite and rising in time"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more, in one dimension")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """times where value crosses level, linearly interpolated"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds values that are not finite")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, least=3):
    """mean frequency from rising crossings after start"""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_crossings(time, plus, minus, edge="rise"):
    """times where plus - minus crosses zero"""
    return crossings(time, np.asarray(plus) - np.asarray(minus), 0.0, edge)


def pair_offsets(early, late):
    """for each edge of late, its time after the latest edge of early at or before it"""
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.size == 0 or late.size == 0:
        raise MeasurementError("an edge list is empty")
    index = np.searchsorted(early, late, side="right") - 1
    keep = index >= 0
    return late[keep] - early[index[keep]]

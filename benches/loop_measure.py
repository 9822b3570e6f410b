import numpy as np

from waveform import MeasurementError


def phase_offsets(ref_edges, div_edges):
    """DIV edge minus the nearest REF edge, for each REF edge that has a DIV edge within half a period"""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasurementError("too few REF or DIV edges to pair")
    period = np.median(np.diff(ref_edges))
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before = div_edges[index - 1]
    after = div_edges[np.minimum(index, div_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    offset = nearest - ref_edges
    keep = np.abs(offset) < period / 2
    return ref_edges[keep], offset[keep]


def lock_error_ps(ref_edges, div_edges, cycles=20):
    """spread (max - min) of the DIV-to-REF offset over the last cycles REF edges, in ps"""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasurementError(f"{ref_edges.size} REF edges, {cycles} needed")
    last = ref_edges[-cycles:]
    times, offset = phase_offsets(last, div_edges)
    if times.size < cycles:
        return float("inf")
    return float((offset.max() - offset.min()) * 1e12)


def count_error(ref_edges, div_edges, cycles=10):
    """|DIV edges - REF edges| in a window of cycles REF periods ending half a period after the last REF edge"""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasurementError(f"{ref_edges.size} REF edges, {cycles + 1} needed")
    period = np.median(np.diff(ref_edges))
    start = ref_edges[-cycles - 1] + period / 2
    stop = ref_edges[-1] + period / 2
    count_ref = np.count_nonzero((ref_edges > start) & (ref_edges <= stop))
    count_div = np.count_nonzero((div_edges > start) & (div_edges <= stop))
    return abs(int(count_div) - int(count_ref))


def correction_sign_ok(offsets, vctrl_steps, settle_fraction=0.5):
    """1 when VCTRL first moves to cancel the initial offset and the offset then shrinks

    offsets: DIV minus REF per cycle (positive: DIV late, the ring must speed up);
    vctrl_steps: VCTRL change over each of the first cycles after the pump is enabled
    """
    offsets = np.asarray(offsets, dtype=float)
    vctrl_steps = np.asarray(vctrl_steps, dtype=float)
    if offsets.size < 3 or vctrl_steps.size < 1:
        raise MeasurementError("too few cycles to judge the correction")
    initial = offsets[0]
    if initial == 0:
        raise MeasurementError("no initial offset to correct")
    moved = np.sum(vctrl_steps)
    right_way = np.sign(moved) == np.sign(initial) and moved != 0
    shrank = abs(offsets[-1]) < settle_fraction * abs(initial)
    return int(bool(right_way and shrank))


def mean_power(time, voltage, current, start, stop):
    """average of voltage x current over [start, stop], current flowing out of the supply"""
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise MeasurementError("empty power window")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("power window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, np.asarray(voltage) * np.asarray(current))
    return float(np.trapezoid(power, grid) / (stop - start))

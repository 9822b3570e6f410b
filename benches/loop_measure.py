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


def phase_edges(time, cycles):
    """times at which a rising phase, in cycles, passes each whole cycle, linearly interpolated"""
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.shape != cycles.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("time and phase must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(cycles)) or np.any(np.diff(cycles) < 0):
        raise MeasurementError("the phase must be finite and never fall")
    whole = np.arange(np.floor(cycles[0]) + 1, np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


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


def chosen_edge(edges, chosen, tolerance=10e-12):
    """the edge of a run nearest a time the bench chose, which must lie within tolerance of it"""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges to match the chosen time")
    nearest = float(edges[np.argmin(np.abs(edges - chosen))])
    if abs(nearest - chosen) > tolerance:
        raise MeasurementError(f"no edge within {tolerance * 1e12:g} ps of the chosen {chosen * 1e9:.4f} ns")
    return nearest


def release_lag(ref_falls, control_edges, chosen, low, high):
    """delay from the falling REF edge at the chosen time to the one edge of a control line, in [low, high]

    ref_falls: falling REF crossings of the run; control_edges: the crossings of CP_EN rising or
    PRE_EN falling, exactly one of them expected
    """
    control_edges = np.asarray(control_edges, dtype=float)
    if control_edges.size != 1:
        raise MeasurementError(f"{control_edges.size} control edges, exactly one expected")
    lag = float(control_edges[0] - chosen_edge(ref_falls, chosen))
    if not low <= lag <= high:
        raise MeasurementError(f"the control edge came {lag * 1e12:.2f} ps after the chosen REF edge, "
                               f"outside {low * 1e12:.2f} to {high * 1e12:.2f} ps")
    return lag

import re

import numpy as np

from waveform import MeasurementError, crossings, series


def full_swing_edges(time, value, level, margin):
    """rising crossings of level by a signal that swings past level +- margin on both sides

    A crossing counts only when the signal was below level - margin before it and reaches
    level + margin before it next falls through level, so a runt or a ripple near the level
    gives no edge.
    """
    time, value = series(time, value)
    if margin <= 0:
        raise MeasurementError("margin must be positive")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    low = value < level - margin
    high = value > level + margin
    edges = []
    for rise in rises:
        before = falls[falls < rise]
        start = before[-1] if before.size else time[0]
        after = falls[falls > rise]
        stop = after[0] if after.size else time[-1]
        dipped = np.any(low & (time >= start) & (time <= rise))
        reached = np.any(high & (time >= rise) & (time <= stop))
        if dipped and reached:
            edges.append(rise)
    return np.array(edges)


def divides_by_two(clock_edges, output_edges, start, stop, tolerance=0.25):
    """True when the output has one rising edge for every two clock edges in [start, stop]

    Every output interval in the window must lie within 2 +- tolerance clock periods, and the
    window must hold at least three output edges.
    """
    clock = np.asarray(clock_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    if not stop > start:
        raise MeasurementError("the window must have stop after start")
    clock = clock[(clock >= start) & (clock <= stop)]
    if clock.size < 7:
        raise MeasurementError(f"only {clock.size} clock edges in the window, 7 or more are needed")
    period = np.mean(np.diff(clock))
    output = output[(output >= start) & (output <= stop)]
    if output.size < 3:
        return False
    intervals = np.diff(output) / period
    if np.any(np.abs(intervals - 2.0) > tolerance):
        return False
    expected = (stop - start) / (2.0 * period)
    return abs(output.size - expected) <= 1.0


def phase_after(early_edges, late_edges, period):
    """mean phase in degrees, 0 to 360, of each late edge after the nearest early edge before it"""
    if not period > 0:
        raise MeasurementError("period must be positive")
    early = np.asarray(early_edges, dtype=float)
    late = np.asarray(late_edges, dtype=float)
    if early.size == 0 or late.size == 0:
        raise MeasurementError("an edge list is empty")
    index = np.searchsorted(early, late, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasurementError("no late edge follows an early edge")
    offsets = late[keep] - early[index[keep]]
    angles = 2.0 * np.pi * offsets / period

    # circular mean, so phases near 0 and 360 do not average to 180
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.degrees(mean) % 360.0)


def quadrature_error(phase_deg):
    """distance in degrees of a phase from 90"""
    phase = float(phase_deg)
    if not np.isfinite(phase):
        raise MeasurementError("phase is not finite")
    return abs(phase - 90.0)


def falling_edges(time, value, level, margin):
    """falling crossings of level by a full-swing signal, found as the rises of its negative"""
    return full_swing_edges(time, -np.asarray(value, dtype=float), -level, margin)


def edge_train(edges, least=2):
    """edge times as a float array, refusing too few, non-finite or out-of-order times"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("an edge list must have one dimension")
    if edges.size < least:
        raise MeasurementError(f"{edges.size} edges in a list that needs {least} or more")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must rise strictly")
    return edges


def phase_steps(trains, period, tolerance=0.25):
    """phase in degrees from each train to the next, the last one wrapping round to the first

    For the outputs in the order CKI, CKQ, CKIB, CKQB each step is ideally 90 degrees. Every
    interval within a train must lie within 1 +- tolerance periods, so that a missing edge or a
    period off by a factor of 2 fails rather than wrapping into a plausible phase.
    """
    if not period > 0:
        raise MeasurementError("period must be positive")
    if len(trains) < 2:
        raise MeasurementError("two edge lists or more are needed")
    trains = [edge_train(train) for train in trains]
    for index, train in enumerate(trains):
        intervals = np.diff(train) / period
        if np.any(np.abs(intervals - 1.0) > tolerance):
            raise MeasurementError(f"edge list {index} has intervals of {intervals.min():.2f} to "
                                   f"{intervals.max():.2f} periods")
    following = trains[1:] + trains[:1]
    return np.array([phase_after(early, late, period) for early, late in zip(trains, following)])


def worst_quadrature_error(steps):
    """largest departure from 90 degrees among the phase steps, and the index of its step"""
    return worst([quadrature_error(step) for step in steps])


def duty_cycle(rises, falls):
    """mean share in percent of each cycle, from one rising edge to the next, spent high"""
    rises = edge_train(rises, least=2)
    falls = edge_train(falls, least=1)
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges between the rising edges at "
                                   f"{start:.4e} and {stop:.4e} s")
        shares.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(shares))


def farthest_from(values, centre):
    """the value farthest from centre and its index"""
    values = np.asarray(values, dtype=float)
    _, index = worst(np.abs(values - centre))
    return float(values[index]), index


def worst(values):
    """largest value and its index, refusing an empty or non-finite list"""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    index = int(np.argmax(values))
    return float(values[index]), index


def skew_sigma_ps(phases_deg, output_hz):
    """sample standard deviation in ps of the departure of each phase from 90 degrees"""
    phases = np.asarray(phases_deg, dtype=float)
    if phases.size < 2:
        raise MeasurementError("two phases or more are needed for a spread")
    if not np.all(np.isfinite(phases)):
        raise MeasurementError("a phase is not finite")
    if not output_hz > 0:
        raise MeasurementError("output frequency must be positive")
    skew = (phases - 90.0) / 360.0 / output_hz
    return float(np.std(skew, ddof=1) * 1e12)


def range_edge(passes, good, limit, resolution, near=2.0):
    """edge of the passing range from good towards limit, and whether it is only a bound

    The edge is bisected in log frequency until the last passing frequency and the first failing
    one differ by at most a ratio of 1 + resolution. The limit itself is simulated once the
    passing frequency comes within a ratio of near of it with no failure found on the way. If
    the limit passes, the range reaches at least that far, and the limit is returned with the
    flag set. limit may lie on either side of good, and good must pass.
    """
    if not resolution > 0 or not near > 1:
        raise MeasurementError("resolution must be positive and near above 1")
    if not (good > 0 and limit > 0) or not (np.isfinite(good) and np.isfinite(limit)):
        raise MeasurementError("search frequencies must be positive and finite")

    def ratio(first, second):
        return max(first, second) / min(first, second)

    if ratio(good, limit) <= 1 + resolution:
        raise MeasurementError("the search limit lies within the resolution of its start")
    if not passes(good):
        raise MeasurementError(f"the search starts at {good:g}, which fails")
    bad = limit
    limit_tried = False
    while ratio(good, bad) > 1 + resolution:
        if bad == limit and not limit_tried and ratio(good, limit) <= near:
            limit_tried = True
            if passes(limit):
                return float(limit), True
            continue
        middle = float(np.sqrt(good * bad))
        if passes(middle):
            good = middle
        else:
            bad = middle
    if bad == limit and not limit_tried and passes(limit):
        return float(limit), True
    return float(good), False


# duty-cycle adjuster
def high_times(rises, falls, start, stop):
    """time from each rising edge to the next falling edge, for pulses wholly inside [start, stop]"""
    if not stop > start:
        raise MeasurementError("the window must have stop after start")
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasurementError("an edge time is not finite")
    highs = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if after.size and after[0] <= stop:
            highs.append(after[0] - rise)
    if not highs:
        raise MeasurementError(f"no whole pulse between {start:.4e} and {stop:.4e} s")
    return np.array(highs)


def window_duty(rises, falls, period, start, stop):
    """mean high time of the pulses inside [start, stop] in percent of period"""
    if not period > 0:
        raise MeasurementError("period must be positive")
    return 100.0 * float(np.mean(high_times(rises, falls, start, stop))) / period


def code_sweep_figures(highs):
    """largest step between adjacent codes, range from the first code to the last, and 1 when
    the high time never grows with the code, from high times in code order"""
    highs = np.asarray(highs, dtype=float)
    if highs.ndim != 1 or highs.size < 2:
        raise MeasurementError("a code sweep needs two codes or more")
    if not np.all(np.isfinite(highs)):
        raise MeasurementError("a high time is not finite")
    steps = highs[:-1] - highs[1:]
    return float(np.max(np.abs(steps))), float(highs[0] - highs[-1]), int(np.all(steps >= 0))


def falls_with_code(duties):
    """1 when every row of duties, in rising code order, never grows from one code to the next"""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 2 or duties.shape[1] < 2 or duties.shape[0] == 0:
        raise MeasurementError("duties need one row per output and two codes or more")
    if not np.all(np.isfinite(duties)):
        raise MeasurementError("a duty cycle is not finite")
    return int(np.all(np.diff(duties, axis=1) <= 0))


def excess_ps(duty, period):
    """high time beyond half the period, in ps, from a duty cycle in percent and a period in s"""
    if not period > 0:
        raise MeasurementError("period must be positive")
    if not np.isfinite(duty):
        raise MeasurementError("a duty cycle is not finite")
    return (float(duty) - 50.0) / 100.0 * period * 1e12


def adjuster_need(first_duties, periods, residual_ps=0.5):
    """largest high-time excess at the first code over every entry, plus the detector's residual,
    and the index of that entry"""
    if len(first_duties) != len(periods):
        raise MeasurementError(f"{len(first_duties)} duty cycles for {len(periods)} periods")
    excess = [excess_ps(duty, period) for duty, period in zip(first_duties, periods)]
    value, index = worst(excess)
    return value + residual_ps, index


def adjuster_range(first_duties, last_duties, periods):
    """smallest high-time shift in ps from the first code to the last over every entry, and its
    index"""
    if not len(first_duties) == len(last_duties) == len(periods):
        raise MeasurementError("the first and last codes need one duty cycle and period each")
    shifts = [excess_ps(first, period) - excess_ps(last, period)
              for first, last, period in zip(first_duties, last_duties, periods)]
    value, index = worst([-shift for shift in shifts])
    return -value, index


# calibration at the picked codes
def end_steps_ps(duties, codes, period, count=64):
    """steps in ps at the two ends of a code range whose step grows linearly with the code, from
    duty cycles in percent at three codes, the first of them 0

    The step from code k to k + 1 is taken as first + (last - first) k / (count - 2), as the
    detector model of the logic bench takes it, so the two steps fit the three duties exactly.
    """
    duties = np.asarray(duties, dtype=float)
    codes = [int(code) for code in codes]
    if duties.shape != (3,) or len(codes) != 3:
        raise MeasurementError("the steps need a duty cycle at each of three codes")
    if not np.all(np.isfinite(duties)):
        raise MeasurementError("a duty cycle is not finite")
    if not period > 0:
        raise MeasurementError("period must be positive")
    if not 0 == codes[0] < codes[1] < codes[2] < count:
        raise MeasurementError(f"codes {codes} are not 0 and two rising codes below {count}")
    span = count - 2
    rows = []
    for low, high in zip(codes[:-1], codes[1:]):
        steps = np.arange(low, high) / span
        rows.append([np.sum(1 - steps), np.sum(steps)])
    drops = -np.diff(duties) / 100.0 * period * 1e12
    first, last = np.linalg.solve(np.array(rows), drops)
    if not (first > 0 and last > 0):
        raise MeasurementError(f"the duty cycle does not fall at every code (end steps {first:.3f} "
                               f"and {last:.3f} ps)")
    return float(first), float(last)


def detector_figures(duties, codes, period, detector, comparator):
    """figures of the logic bench's detector model for one seed

    duties holds each output's filtered mean over VDD in percent at codes, which the model takes
    as its duty cycle, detector each output's sig minus refs at 50% in signal_uv, noise_mv, and
    vdd_v, tau_s, ref_tau_s and ref_period_s, and comparator the seed's own thresholds of sig minus
    refs at trim code 64 with CHOP low and high (offset_mv, offset_chop_mv) and its trim step.
    """
    try:
        signal = {name: float(detector["signal_uv"][name]) for name in duties}
        constants = {name: float(detector[name]) for name in ("vdd_v", "tau_s", "ref_tau_s", "ref_period_s")}
        noise = float(detector["noise_mv"])
        seed = {name: float(comparator[name]) for name in ("offset_mv", "offset_chop_mv", "trim_step_mv")}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"detector figure missing or garbled: {error}") from None
    if not all(np.isfinite(value) for value in seed.values()):
        raise MeasurementError("a comparator figure is not finite")
    if not seed["trim_step_mv"] > 0:
        raise MeasurementError("the trim step must be positive")
    if not period > 0:
        raise MeasurementError("period must be positive")
    outputs = {}
    for name, values in duties.items():
        first, last = end_steps_ps(values, codes, period)
        outputs[name] = {"duty0_pct": float(values[0]), "step_first_ps": first, "step_last_ps": last,
                         "offset_uv": signal[name]}
    return {**constants, "f_out_hz": 1.0 / period, "outputs": outputs,
            "comparator": {**seed, "noise_mv": noise}}


def calibrated_codes(result, outputs, bits=6, trim_bits=7):
    """codes of outputs and the trim from the result of the logic's calibration, refusing a run
    that failed, a failed check or a code out of range"""
    if not isinstance(result, dict):
        raise MeasurementError("the calibration wrote no result")
    if result.get("error"):
        raise MeasurementError(f"the calibration stopped: {result['error']}")
    checks = result.get("checks")
    if not checks:
        raise MeasurementError("the calibration recorded no checks")
    failed = [f"{check.get('name')} ({check.get('detail')})" for check in checks if not check.get("ok")]
    if failed:
        raise MeasurementError("the calibration failed " + "; ".join(failed))
    info = result.get("info") or {}
    found = info.get("codes")
    if not isinstance(found, dict):
        raise MeasurementError("the calibration recorded no codes")
    codes = {}
    for name in outputs:
        code = found.get(name)
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 1 << bits:
            raise MeasurementError(f"the code of {name} is {code!r}, not one of 0 to {(1 << bits) - 1}")
        codes[name] = code
    trim = info.get("trim")
    if not isinstance(trim, int) or isinstance(trim, bool) or not 0 <= trim < 1 << trim_bits:
        raise MeasurementError(f"the trim is {trim!r}, not one of 0 to {(1 << trim_bits) - 1}")
    return codes, trim


LOGGED_PREFIX = "dcc calibrated at "
LOGGED_LINE = re.compile(
    r"dcc calibrated at (?P<corner>\w+), seed (?P<seed>\d+): offset [-+]\d+\.\d+ mV, trim \d+, "
    r"codes (?P<codes>\d+ \d+ \d+ \d+), duty % at code 0(?: \d+\.\d+){4}, at the codes(?: \d+\.\d+){4}, "
    r"quadrature error \d+\.\d+ deg")


def logged_codes(text, seeds, bits=6):
    """corner and codes of each seed, in the order CKI, CKIB, CKQ, CKQB, from the calibration lines
    of a divider run's log, refusing a missing, repeated or garbled seed line, a code out of range
    or lines of more than one corner"""
    corners = set()
    codes = {}
    for line in text.splitlines():
        if not line.startswith(LOGGED_PREFIX):
            continue
        match = LOGGED_LINE.fullmatch(line.rstrip())
        if not match:
            raise MeasurementError(f"garbled calibration line: {line!r}")
        seed = int(match.group("seed"))
        if seed not in seeds:
            raise MeasurementError(f"calibration line of seed {seed}, which is not one of the run's seeds")
        if seed in codes:
            raise MeasurementError(f"two calibration lines of seed {seed}")
        found = tuple(int(code) for code in match.group("codes").split())
        if any(code >= 1 << bits for code in found):
            raise MeasurementError(f"seed {seed}: codes {found}, not all of 0 to {(1 << bits) - 1}")
        codes[seed] = found
        corners.add(match.group("corner"))
    missing = [seed for seed in seeds if seed not in codes]
    if missing:
        raise MeasurementError("no calibration line of seed " + ", ".join(str(seed) for seed in missing))
    if len(corners) != 1:
        raise MeasurementError("calibration lines of corners " + ", ".join(sorted(corners)))
    return corners.pop(), codes


def calibrated_runs(result, seeds, outputs, bits=6, trim_bits=7):
    """codes and trim of each seed from one simulation of the logic over several seeds, in the
    order of seeds, refusing a failed run, a missing, extra or reordered seed and a bad code"""
    if not isinstance(result, dict):
        raise MeasurementError("the calibration wrote no result")
    if result.get("error"):
        raise MeasurementError(f"the calibration stopped: {result['error']}")
    runs = (result.get("info") or {}).get("runs")
    if not isinstance(runs, list):
        raise MeasurementError("the calibration recorded no seed runs")
    found = [run.get("seed") if isinstance(run, dict) else None for run in runs]
    if found != list(seeds):
        raise MeasurementError(f"the calibration ran seeds {found}, not {list(seeds)}")
    picked = []
    for seed, run in zip(seeds, runs):
        try:
            picked.append(calibrated_codes(run, outputs, bits, trim_bits))
        except MeasurementError as error:
            raise MeasurementError(f"seed {seed}: {error}") from error
    return picked


def duty_error(duties):
    """largest distance in percent of any duty cycle from 50%, and its index in the flattened array"""
    duties = np.asarray(duties, dtype=float)
    return worst(np.abs(duties.ravel() - 50.0))


# filtered mean
def cycle_mean(time, value, rises, falls, period, vdd, start=None, stop=None):
    """mean of value over VDD in percent, over one period about each pulse wholly inside
    [start, stop]

    Each span holds its pulse and half the low time on either side, so it holds exactly one cycle
    and, in steady state, its mean is what an RC filter settles to. A pulse whose span runs past
    the waveform is left out. It takes the same pulses as
    window_duty, so a code change before or after the window does not reach it. The period is
    the run's output period, not the interval to the next edge, which moves while a code change
    settles.
    """
    time, value = series(time, value)
    if not vdd > 0:
        raise MeasurementError("VDD must be positive")
    if not period > 0:
        raise MeasurementError("period must be positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    high_times(rises, falls, start, stop)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    means = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if not after.size or after[0] > stop:
            continue
        high = after[0] - rise
        if high >= period:
            raise MeasurementError(f"a pulse of {high:.4e} s is longer than the period")
        first = rise - (period - high) / 2
        if first < time[0] or first + period > time[-1]:
            continue
        keep = (time > first) & (time < first + period)
        moments = np.concatenate([[first], time[keep], [first + period]])
        levels = np.interp(moments, time, value)
        means.append(np.sum((levels[1:] + levels[:-1]) * np.diff(moments)) / 2 / period)
    if not means:
        raise MeasurementError(f"every cycle about a pulse between {start:.4e} and {stop:.4e} s runs past the waveform")
    return 100.0 * float(np.mean(means)) / vdd


def edge_shape(means, duties):
    """largest distance in percent between each mean over VDD and the duty cycle at mid-rail of
    the same waveform, and its index in the flattened arrays"""
    means = np.asarray(means, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if means.shape != duties.shape:
        raise MeasurementError(f"{means.size} means for {duties.size} duty cycles")
    return worst(np.abs(means - duties).ravel())

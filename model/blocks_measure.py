import ast
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from waveform import MeasurementError, crossings, series  # noqa: E402

BANDS = 32


# band search and dense bands
def search_band(mid, target, bands=BANDS):
    """band that a binary search over BAND picks for target, the nearer of the two it ends between

    mid maps each band code to its frequency at the search's control level.
    """
    low, high = 0, bands - 1

    def frequency(band):
        if band not in mid or mid[band] is None or not np.isfinite(mid[band]):
            raise MeasurementError(f"band {band} has no frequency at the search level")
        return mid[band]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - target))


def with_neighbours(chosen, bands=BANDS):
    """the chosen bands and the codes on both sides of each, sorted"""
    result = set()
    for band in chosen:
        if not 0 <= band < bands:
            raise MeasurementError(f"band {band} lies outside 0 to {bands - 1}")
        result.update(code for code in (band - 1, band, band + 1) if 0 <= code < bands)
    return sorted(result)


def curves(points, frequency, grid, bands=BANDS):
    """frequency table {band: [Hz or None on grid]} from measured (band, vctrl) points"""
    grid = [round(level, 4) for level in grid]
    if len(points) != len(frequency):
        raise MeasurementError(f"{len(points)} points for {len(frequency)} frequencies")
    table = {band: [None] * len(grid) for band in range(bands)}
    for (band, level), value in zip(points, frequency):
        key = round(level, 4)
        if key not in grid:
            raise MeasurementError(f"control level {level:g} V is not on the grid")
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"band {band} at {level:g} V has no valid frequency")
        table[band][grid.index(key)] = float(value)
    for band, row in table.items():
        known = [value for value in row if value is not None]
        if len(known) < 2:
            raise MeasurementError(f"band {band} has {len(known)} measured points, two or more needed")
        if np.any(np.diff(known) <= 0):
            raise MeasurementError(f"band {band}: frequency does not rise with VCTRL")
    return table


# edges and delays
def edge_delays(trigger, output, least=1):
    """delay of each output edge after the latest trigger edge at or before it"""
    trigger = np.asarray(trigger, dtype=float)
    output = np.asarray(output, dtype=float)
    if trigger.size == 0 or output.size == 0:
        raise MeasurementError("an edge list is empty")
    index = np.searchsorted(trigger, output, side="right") - 1
    keep = index >= 0
    delays = output[keep] - trigger[index[keep]]
    if delays.size < least:
        raise MeasurementError(f"{delays.size} output edges follow a trigger edge, {least} needed")
    return delays


def trigger_delays(rises, falls, output):
    """sense and delays of the input edges that each output edge follows, the latest of either sense

    Every output edge must follow an edge of the same sense.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    output = np.asarray(output, dtype=float)
    if output.size == 0:
        raise MeasurementError("no output edges")
    after_rise = np.full(output.size, np.inf)
    after_fall = np.full(output.size, np.inf)
    for edges, delays in ((rises, after_rise), (falls, after_fall)):
        index = np.searchsorted(edges, output, side="right") - 1
        keep = index >= 0
        delays[keep] = output[keep] - edges[index[keep]]
    from_rise = after_rise < after_fall
    if np.all(from_rise):
        return "rise", after_rise
    if not np.any(from_rise) and np.all(np.isfinite(after_fall)):
        return "fall", after_fall
    raise MeasurementError("output edges follow input edges of both senses, or none")


def steady_mean(values, spread):
    """mean of repeated measurements that must agree within spread (same unit)"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to average")
    if values.max() - values.min() > spread:
        raise MeasurementError(f"repeated values spread over {values.max() - values.min():.4g}, "
                               f"more than {spread:.4g}")
    return float(values.mean())


def pulse_widths(time, value, level, start=None, stop=None):
    """width of each high pulse that rises inside the window and falls before the run ends"""
    time, value = series(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    widths = []
    for moment in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > moment]
        if after.size == 0:
            raise MeasurementError(f"the pulse rising at {moment:.4g} s does not fall within the run")
        widths.append(after[0] - moment)
    return np.array(widths)


def overlap_widths(time, first, second, level, start=None, stop=None):
    """width of each interval in which both signals stay above level"""
    time, first = series(time, first)
    _, second = series(time, second)
    return pulse_widths(time, np.minimum(first, second), level, start, stop)


def transition_time(time, value, low, high, start, stop, edge="rise"):
    """mean time from low to high (rise) or high to low (fall) of the full edges inside the window"""
    if not high > low:
        raise MeasurementError("the upper level must lie above the lower")
    first, last = (low, high) if edge == "rise" else (high, low)
    begins = crossings(time, value, first, edge)
    ends = crossings(time, value, last, edge)
    durations = []
    for moment in begins[(begins >= start) & (begins <= stop)]:
        after = ends[ends > moment]
        if after.size and after[0] <= stop:
            durations.append(after[0] - moment)
    if not durations:
        raise MeasurementError(f"no whole {edge} edge from {start:.4g} s to {stop:.4g} s")
    return float(np.mean(durations))


# settling
def settled_value(time, value, start, stop, tolerance):
    """mean over a window that must hold still within tolerance (volts)"""
    time, value = series(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples from {start:.4g} s to {stop:.4g} s")
    part = value[inside]
    if part.max() - part.min() > tolerance:
        raise MeasurementError(f"not settled from {start:.4g} s to {stop:.4g} s: moves by "
                               f"{part.max() - part.min():.4g} V")
    return float(part.mean())


def settling_time(time, value, start, final, band):
    """time after start from which value stays within band of final for the rest of the run"""
    time, value = series(time, value)
    if not band > 0:
        raise MeasurementError("the settling band must be positive")
    after = time >= start
    if not np.any(after):
        raise MeasurementError(f"the run ends before {start:.4g} s")
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("the waveform is still outside its band at the end of the run")
    # interpolate the exit from the band between the last sample outside and the next
    edge = final + band * np.sign(value[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def first_order_tau(time_coarse, time_fine, fraction_coarse, fraction_fine):
    """time constant of a first-order settling from the times to reach two fractions of the step"""
    if not 0 < fraction_fine < fraction_coarse < 1:
        raise MeasurementError("the fractions must satisfy 0 < fine < coarse < 1")
    if not time_fine > time_coarse:
        raise MeasurementError("the finer band must be reached later")
    return (time_fine - time_coarse) / math.log(fraction_coarse / fraction_fine)


def time_constant(time, value, start, initial, final):
    """time after start at which value first comes within 1/e of the step from initial to final"""
    time, value = series(time, value)
    step = final - initial
    if step == 0:
        raise MeasurementError("initial and final values are equal")
    remaining = (final - value) / step
    after = np.nonzero((time >= start) & (remaining <= math.exp(-1)))[0]
    if after.size == 0:
        raise MeasurementError("the waveform never covers 63% of its step")
    index = after[0]
    if index == 0 or time[index - 1] < start:
        raise MeasurementError("the waveform is already past 63% of its step at the start")
    t0, t1, r0, r1 = time[index - 1], time[index], remaining[index - 1], remaining[index]
    return float(t0 + (math.exp(-1) - r0) * (t1 - t0) / (r1 - r0) - start)


def slowest(values):
    """largest of several positive values, such as time constants"""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("need positive finite values")
    return float(values.max())


# pump
def unit_currents(sweep, current, code, span=None):
    """current per unit of code, checked to flow the expected way at every point of span

    Outside span (VCTRL at a rail) the source or sink runs out of headroom, and the junction
    leakage that flows the other way there (0.5% of the full current at 125 C) is taken as zero.
    """
    sweep, current = series(sweep, current)
    if code <= 0:
        raise MeasurementError("the code must be positive")
    inside = np.ones(sweep.shape, dtype=bool) if span is None else (sweep >= span[0]) & (sweep <= span[1])
    if not np.any(inside):
        raise MeasurementError("no sweep point lies inside the span")
    if np.any(current[inside] <= 0):
        raise MeasurementError(f"at code {code} the current changes sign: check the steering")
    if np.any(current < -0.02 * current[inside].max()):
        raise MeasurementError(f"at code {code} the current reverses near a rail: check the steering")
    return np.clip(current, 0.0, None) / code


def spread_pct(first, second):
    """largest difference of two curves over their mean, in percent"""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError("the curves must be equal and not empty")
    mean = 0.5 * (first + second)
    if np.any(mean <= 0):
        raise MeasurementError("the curves must be positive")
    return float(np.max(np.abs(first - second) / mean) * 100.0)


# netlist values
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)


def spice_value(text, params):
    """value of a SPICE number or brace expression, with names taken from params"""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    elif expression.startswith("'") and expression.endswith("'"):
        expression = expression[1:-1]

    def number(match):
        scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
        return repr(float(match.group(1)) * scale)

    python = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise MeasurementError(f"cannot read the value {text!r}") from error
    return _evaluate(tree.body, {name.lower(): value for name, value in params.items()}, text)


def _evaluate(node, params, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in params:
            raise MeasurementError(f"{node.id} in {text!r} is not a known parameter")
        return float(params[node.id.lower()])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _evaluate(node.operand, params, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        left = _evaluate(node.left, params, text)
        right = _evaluate(node.right, params, text)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                      ast.Mult: lambda: left * right, ast.Div: lambda: left / right}
        for kind, operation in operations.items():
            if isinstance(node.op, kind):
                return operation()
    raise MeasurementError(f"cannot evaluate {text!r}")


def parameters(text, known=None):
    """names and values of the .param lines in a SPICE text, on top of known"""
    result = dict(known or {})
    for line in text.splitlines():
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", fields[1]):
                result[name.lower()] = spice_value(value, result)
    return result


def subcircuit(text, name):
    """element lines of one subcircuit, continuation lines joined"""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name.lower()
            if inside:
                lines.append(line)
            continue
        if fields[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside and not line.startswith("*"):
            lines.append(line)
    raise MeasurementError(f"subcircuit {name} is not in the netlist")


def ports(text, name):
    """port names of a subcircuit, in order"""
    return subcircuit(text, name)[0].split()[2:]


def passive_value(fields, params):
    """value of an R or C line times its m factor"""
    value = spice_value(fields[3], params)
    multiplier = 1.0
    for field in fields[4:]:
        if field.lower().startswith("m="):
            multiplier = spice_value(field[2:], params)
    return value * multiplier


def filter_values(text, params, cell="lpf"):
    """series R, C1 and C2 of the loop filter, found by where they connect

    The filter's ports are VSS VCTRL first. R runs from VCTRL to an inner node, every capacitor
    from that node to VSS adds to C1, and every capacitor from VCTRL to VSS adds to C2.
    """
    lines = subcircuit(text, cell)
    names = [port.lower() for port in lines[0].split()[2:]]
    if names[:2] != ["vss", "vctrl"]:
        raise MeasurementError(f"{cell} ports start with {names[:2]}, not VSS VCTRL")
    ground, control = "vss", "vctrl"
    resistors = [line.split() for line in lines[1:] if line[0].lower() == "r"]
    capacitors = [line.split() for line in lines[1:] if line[0].lower() == "c"]
    series_r = [fields for fields in resistors if control in (fields[1].lower(), fields[2].lower())]
    if len(series_r) != 1 or len(resistors) != 1:
        raise MeasurementError(f"{cell} must hold exactly one resistor, from VCTRL to the C1 node")
    fields = series_r[0]
    inner = fields[2].lower() if fields[1].lower() == control else fields[1].lower()
    if inner == ground:
        raise MeasurementError(f"the resistor of {cell} runs to VSS")
    resistance = passive_value(fields, params)

    def shunt(node):
        total = 0.0
        for item in capacitors:
            pins = {item[1].lower(), item[2].lower()}
            if pins == {node, ground}:
                total += passive_value(item, params)
            elif node in pins:
                raise MeasurementError(f"capacitor {item[0]} of {cell} does not run to VSS")
        return total

    c1, c2 = shunt(inner), shunt(control)
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise MeasurementError(f"{cell}: R, C1 and C2 must all be positive")
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2}

import bisect
import copy
import heapq
import json
import math

import numpy as np


class PlantError(ValueError):
    pass


# pchip fits by their points, which a cold start passes in its config because loading scipy in the
# logic simulator's own Python takes about 4 s of CPU a run
FITS = {}


REQUIRED = {
    "f_ref_hz": None,
    "ring": ("vctrl_v", "bands"),
    "pump": ("vctrl_v", "up_unit_a", "dn_unit_a"),
    "pfd": ("reset_s", "ref_delay_s", "div_delay_s"),
    "presets": ("lo_v", "mid_v", "hi_v", "tau_s"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "dividers": ("cnt_delay_s", "div_delay_s"),
    "ldo": ("start_s", "tau_s"),
}

CONTROL_RANGE = {"ldo_en": 1, "band": 31, "icp": 63, "nsel": 3, "pre_en": 1, "pre_sel": 3, "cp_en": 1}

GAUSS_NODES = (0.0694318442029737, 0.3300094782075719, 0.6699905217924281, 0.9305681557970263)
GAUSS_WEIGHTS = (0.1739274225687269, 0.3260725774312731, 0.3260725774312731, 0.1739274225687269)

PUMP_STEP_S = 50e-12
QUIET_STEP_S = 1e-9


def _number(value, name, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise PlantError(f"{name} is not finite: {value!r}")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise PlantError(f"{name} must be positive: {value!r}")
    return value


def _grid(values, name):
    if not isinstance(values, (list, tuple)) or len(values) < 2:
        raise PlantError(f"{name} needs at least two points")
    grid = [_number(v, f"{name}[{i}]") for i, v in enumerate(values)]
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise PlantError(f"{name} is not rising")
    return grid


def check_params(params):
    if not isinstance(params, dict):
        raise PlantError("parameters must be a dict")
    for section, keys in REQUIRED.items():
        if section not in params:
            raise PlantError(f"missing key {section}")
        if keys is None:
            continue
        if not isinstance(params[section], dict):
            raise PlantError(f"{section} must be a table")
        for key in keys:
            if key not in params[section]:
                raise PlantError(f"missing key {section}.{key}")
    checked = copy.deepcopy(params)

    checked["f_ref_hz"] = _number(params["f_ref_hz"], "f_ref_hz", positive=True, allow_zero=False)
    for section in ("pfd", "presets", "filter", "dividers", "ldo"):
        for key in REQUIRED[section]:
            strict = section == "filter" or key in ("tau_s", "reset_s")
            checked[section][key] = _number(params[section][key], f"{section}.{key}", positive=True,
                                            allow_zero=not strict)

    ring = params["ring"]
    grid = _grid(ring["vctrl_v"], "ring.vctrl_v")
    if not isinstance(ring["bands"], dict) or not ring["bands"]:
        raise PlantError("ring.bands is empty")
    bands = {}
    for key, values in ring["bands"].items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            raise PlantError(f"ring.bands key {key!r} is not a band code") from None
        if str(code) != str(key).strip() or not 0 <= code <= 31:
            raise PlantError(f"ring.bands key {key!r} is not a band code")
        if not isinstance(values, (list, tuple)) or len(values) != len(grid):
            raise PlantError(f"ring.bands[{key}] does not match ring.vctrl_v")
        bands[str(code)] = [None if v is None else _number(v, f"ring.bands[{key}]", positive=True,
                                                                 allow_zero=False) for v in values]
    checked["ring"]["vctrl_v"] = grid
    checked["ring"]["bands"] = bands

    pump = params["pump"]
    grid = _grid(pump["vctrl_v"], "pump.vctrl_v")
    for key in ("up_unit_a", "dn_unit_a"):
        values = pump[key]
        if not isinstance(values, (list, tuple)) or len(values) != len(grid):
            raise PlantError(f"pump.{key} does not match pump.vctrl_v")
        checked["pump"][key] = [_number(v, f"pump.{key}[{i}]", positive=True) for i, v in enumerate(values)]
    checked["pump"]["vctrl_v"] = grid
    return checked


def load_params(path):
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from None
    return check_params(params)


def fit(xs, ys):
    """pchip coefficients of each interval, highest power first, and the slopes at both ends"""
    key = (tuple(xs), tuple(ys))
    if key not in FITS:
        from scipy.interpolate import PchipInterpolator

        spline = PchipInterpolator(np.array(xs), np.array(ys))
        derivative = spline.derivative()
        FITS[key] = {"coefficients": [[float(c) for c in spline.c[:, i]] for i in range(len(xs) - 1)],
                     "slopes": [float(derivative(xs[0])), float(derivative(xs[-1]))]}
    return FITS[key]


class Curve:
    def __init__(self, x, y, name):
        points = [(float(a), float(b)) for a, b in zip(x, y) if b is not None]
        if len(points) < 2:
            raise PlantError(f"{name} has fewer than two measured points")
        self.name = name
        self.x = [a for a, _ in points]
        self.y = [b for _, b in points]
        table = fit(self.x, self.y)
        self.coefficients = [tuple(row) for row in table["coefficients"]]
        self.low = self.x[0] - (self.x[1] - self.x[0])
        self.high = self.x[-1] + (self.x[-1] - self.x[-2])
        self.y_first, self.y_last = self.y[0], self.y[-1]
        self.slope_first, self.slope_last = table["slopes"]

    def _check(self, v):
        if not self.low <= v <= self.high:
            raise PlantError(f"{self.name} is not known at {v:.4f} V "
                             f"(measured {self.x[0]:.4f} to {self.x[-1]:.4f} V)")

    def __call__(self, v):
        x = self.x
        if v < x[0]:
            self._check(v)
            return self.y_first + self.slope_first * (v - x[0])
        if v > x[-1]:
            self._check(v)
            return self.y_last + self.slope_last * (v - x[-1])
        i = min(bisect.bisect_right(x, v) - 1, len(x) - 2)
        c3, c2, c1, c0 = self.coefficients[i]
        dv = v - x[i]
        return ((c3 * dv + c2) * dv + c1) * dv + c0

    def slope(self, v):
        x = self.x
        self._check(v)
        if v < x[0]:
            return self.slope_first
        if v > x[-1]:
            return self.slope_last
        i = min(bisect.bisect_right(x, v) - 1, len(x) - 2)
        c3, c2, c1, _ = self.coefficients[i]
        dv = v - x[i]
        return (3 * c3 * dv + 2 * c2) * dv + c1


def ratio_of(nsel):
    return 6 + min(int(nsel), 2)


def ring_curve(params, band):
    values = params["ring"]["bands"].get(str(int(band)))
    if values is None:
        raise PlantError(f"band {band} was not measured")
    return Curve(params["ring"]["vctrl_v"], values, f"band {band}")


def unit_currents(pump, code):
    """per-unit pump currents at a code, linear in the code between the codes measured"""
    by_code = pump.get("by_code")
    if not by_code or code is None:
        return pump["up_unit_a"], pump["dn_unit_a"]
    try:
        codes = sorted(int(key) for key in by_code)
    except ValueError:
        raise PlantError("pump.by_code keys must be codes") from None
    code = min(max(int(code), codes[0]), codes[-1])
    upper = next(index for index, measured in enumerate(codes) if measured >= code)
    lower = max(upper - 1, 0)
    if codes[upper] == code or lower == upper:
        weight = 1.0
        lower = upper
    else:
        weight = (code - codes[lower]) / (codes[upper] - codes[lower])
    result = []
    for side in ("up_unit_a", "dn_unit_a"):
        first = np.asarray(by_code[str(codes[lower])][side], dtype=float)
        second = np.asarray(by_code[str(codes[upper])][side], dtype=float)
        if first.shape != (len(pump["vctrl_v"]),) or second.shape != first.shape:
            raise PlantError(f"pump.by_code {side} does not match the pump grid")
        result.append(list((1 - weight) * first + weight * second))
    return tuple(result)


def pump_curves(params, code=None):
    pump = params["pump"]
    up, dn = unit_currents(pump, code)
    return (Curve(pump["vctrl_v"], up, "pump up current"),
            Curve(pump["vctrl_v"], dn, "pump down current"))


def curve_fits(params):
    """[x, y, fit] of every ring band and pump code that a Plant of params can use"""
    checked = check_params(params)
    curves = [ring_curve(checked, band) for band in checked["ring"]["bands"]]
    for code in (None,) + tuple(range(CONTROL_RANGE["icp"] + 1)):
        curves += pump_curves(checked, code)
    unique = {(tuple(curve.x), tuple(curve.y)): curve for curve in curves}
    return [[list(x), list(y), fit(list(x), list(y))] for x, y in unique]


def add_fits(entries):
    for entry in entries:
        try:
            x, y, table = entry
            key = (tuple(float(a) for a in x), tuple(float(b) for b in y))
            rows = [[float(c) for c in row] for row in table["coefficients"]]
            slopes = [float(value) for value in table["slopes"]]
        except (KeyError, TypeError, ValueError):
            raise PlantError(f"garbled curve fit {entry!r:.80}") from None
        if len(key[0]) != len(key[1]) or len(rows) != len(key[0]) - 1 or any(len(row) != 4 for row in rows) \
                or len(slopes) != 2:
            raise PlantError(f"curve fit of {len(key[0])} points does not match its table")
        FITS[key] = {"coefficients": rows, "slopes": slopes}


class Plant:

    def __init__(self, params, nsel=1, seed=1, jitter_rms_s=0.0, start=None):
        self.params = check_params(params)
        p = self.params
        self.ref_period = 1.0 / p["f_ref_hz"]
        self.jitter_rms_s = _number(jitter_rms_s, "jitter_rms_s", positive=True)
        self.rng = np.random.default_rng(seed)

        # filter constants
        self.r = p["filter"]["r_ohm"]
        self.c1_f = p["filter"]["c1_f"]
        self.c2_f = p["filter"]["c2_f"]
        self.c_total = self.c1_f + self.c2_f
        self.rate_rc = self.c_total / (self.r * self.c1_f * self.c2_f)
        self.share = self.c1_f / self.c_total
        self.tau_pre = p["presets"]["tau_s"]
        self.preset_levels = (p["presets"]["lo_v"], p["presets"]["mid_v"],
                              p["presets"]["hi_v"], p["presets"]["hi_v"])

        self._pump_by_code = {}
        self.up_curve, self.dn_curve = self._pump_for(None)
        self._curves = {}

        # state
        self.t = 0.0
        self.history = []
        self.controls = dict(ldo_en=0, band=0, icp=0, nsel=0, pre_en=0, pre_sel=1, cp_en=0)
        self.ring_on = False
        self.phase = 0.0
        self.hold_hz = None
        self.up = False
        self.dn = False
        self._reset_at = None
        self._queue = []
        self._outputs = []
        self._sequence = 0
        self._tokens = {"reset": 0, "ring": 0}
        self._charge = 0.0
        self._pending_error = {}
        self._slips = []
        self._periods = []
        self._div_falls = []
        self.cnt_level = 0

        start = dict(start) if start else None
        if start is None:
            self.v2 = self.v1 = p["presets"]["mid_v"]
            self.set_controls(nsel=nsel)
            self.div_next = 2 * int(self.rng.integers(1, ratio_of(nsel) + 1))
        else:
            self._apply_start(start, nsel)
        self._push(self.ref_period, "ref", 1)

    def _apply_start(self, start, nsel):
        known = {"vctrl", "c1", "band", "icp", "nsel", "phase_s", "ldo_on", "cp_en", "pre_en", "pre_sel"}
        unknown = set(start) - known
        if unknown:
            raise PlantError(f"unknown start keys {sorted(unknown)}")
        for key in ("vctrl", "band", "icp"):
            if key not in start:
                raise PlantError(f"start needs {key}")
        self.v2 = _number(start["vctrl"], "start.vctrl")
        self.v1 = _number(start.get("c1", start["vctrl"]), "start.c1")
        ldo_on = bool(start.get("ldo_on", True))
        self.set_controls(band=start["band"], icp=start["icp"], nsel=start.get("nsel", nsel),
                          pre_en=start.get("pre_en", 0), pre_sel=start.get("pre_sel", 1))
        self.controls["ldo_en"] = int(ldo_on)
        self.controls["cp_en"] = int(start.get("cp_en", 1 if ldo_on else 0))
        self.ring_on = ldo_on
        phase_s = _number(start.get("phase_s", 0.0), "start.phase_s")
        if abs(phase_s) >= self.ref_period / 2:
            raise PlantError("start.phase_s must lie within half a reference period")

        # ring phase so that the first DIV edge lands at T + phase_s at the starting frequency
        frequency = self._curve(self.controls["band"])(self.v2)
        ring_edge = self.ref_period + phase_s - self.params["dividers"]["div_delay_s"]
        cycles = frequency * ring_edge
        self.div_next = 2 * math.ceil(cycles / 2)
        self.phase = self.div_next - cycles

    # controls

    def set_controls(self, **controls):
        for name, value in controls.items():
            if name not in CONTROL_RANGE:
                raise ValueError(f"unknown control {name}")
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= CONTROL_RANGE[name]:
                raise ValueError(f"{name} = {value!r} is out of range")
            value = int(value)
            old = self.controls[name]
            self.controls[name] = value
            if name == "ldo_en" and value != old:
                self._tokens["ring"] += 1
                self.ring_on = False
                if value:
                    self._push(self.t + self.params["ldo"]["start_s"], "ring", self._tokens["ring"])
            if name == "cp_en" and not value:
                self._clear_detector()

    def slip(self, direction):
        if direction not in (1, -1):
            raise ValueError("slip takes +1 or -1")
        self._slips.append(direction)

    def hold(self, freq_hz):
        if freq_hz is None:
            self.hold_hz = None
            return
        self.hold_hz = _number(freq_hz, "hold frequency", positive=True, allow_zero=False)

    @property
    def vctrl(self):
        return self.v2

    @property
    def c1(self):
        return self.v1

    @property
    def ratio(self):
        return ratio_of(self.controls["nsel"])

    @property
    def frequency_hz(self):
        if not self.ring_on:
            return 0.0
        return self._frequency_function()(self.v2)

    # internals

    def _push(self, time, kind, data=None):
        self._sequence += 1
        heapq.heappush(self._queue, (time, self._sequence, kind, data))

    def _emit(self, time, name, level):
        self._sequence += 1
        heapq.heappush(self._outputs, (time, self._sequence, name, level))

    def _curve(self, band):
        if band not in self._curves:
            self._curves[band] = ring_curve(self.params, band)
        return self._curves[band]

    def _frequency_function(self):
        if self.hold_hz is not None:
            hold = self.hold_hz
            return lambda v: hold
        return self._curve(self.controls["band"])

    def _clear_detector(self):
        self.up = self.dn = False
        self._reset_at = None
        self._tokens["reset"] += 1

    def _pump_for(self, code):
        if code not in self._pump_by_code:
            self._pump_by_code[code] = pump_curves(self.params, code)
        return self._pump_by_code[code]

    def _pump_current(self):
        c = self.controls
        if not (c["cp_en"] and c["ldo_en"]) or not (self.up or self.dn) or c["icp"] == 0:
            return 0.0
        self.up_curve, self.dn_curve = self._pump_for(c["icp"])
        v = self.v2
        if self.hold_hz is not None and not self.up_curve.low <= v <= self.up_curve.high:
            # the loop is open in hold, so VCTRL is let rest at a rail rather than stop the run
            return 0.0
        current = 0.0
        if self.up:
            current += self.up_curve(v)
        if self.dn:
            current -= self.dn_curve(v)
        return c["icp"] * current

    def _filter_terms(self, current):
        c = self.controls
        preset = bool(c["pre_en"] and c["ldo_en"])
        mean = (self.c1_f * self.v1 + self.c2_f * self.v2) / self.c_total
        diff = self.v2 - self.v1
        if preset:
            level = self.preset_levels[c["pre_sel"]]
            rate_mean = 1.0 / self.tau_pre
            rate_diff = self.rate_rc + rate_mean
            source_mean = current / self.c_total + level * rate_mean
        else:
            rate_mean = 0.0
            rate_diff = self.rate_rc
            source_mean = current / self.c_total
        source_diff = current / self.c2_f
        return (mean, rate_mean, source_mean, diff, rate_diff, source_diff)

    def _nodes_at(self, terms, tau):
        mean, rate_mean, source_mean, diff, rate_diff, source_diff = terms
        if rate_mean == 0.0:
            m = mean + source_mean * tau
        else:
            final = source_mean / rate_mean
            m = final + (mean - final) * math.exp(-rate_mean * tau)
        final = source_diff / rate_diff
        d = final + (diff - final) * math.exp(-rate_diff * tau)
        return m, d

    def _vctrl_at(self, terms, tau):
        m, d = self._nodes_at(terms, tau)
        return m + self.share * d

    def _phase_gain(self, terms, frequency, tau):
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            total += weight * frequency(self._vctrl_at(terms, node * tau))
        return total * tau

    def _run_interval(self, t_end):
        t0 = self.t
        h = t_end - t0
        current = self._pump_current()
        terms = self._filter_terms(current)
        crossing = None

        if self.ring_on:
            frequency = self._frequency_function()
            phi0 = self.phase
            f0 = frequency(self.v2)
            if f0 <= 0:
                raise PlantError(f"ring frequency {f0} Hz at VCTRL {self.v2:.4f} V")
            phi1 = phi0 + self._phase_gain(terms, frequency, h)
            f1 = frequency(self._vctrl_at(terms, h))

            if phi1 >= self.div_next:
                tau = self._solve_crossing(terms, frequency, phi0, f0, phi1, f1, h, self.div_next)
                crossing = t0 + tau
                h = tau
                t_end = crossing
                phi1 = float(self.div_next)
                f1 = frequency(self._vctrl_at(terms, h))

            self._ring_edges(t0, h, phi0, phi1, f0, f1, crossing)
            self.phase = phi1

        m, d = self._nodes_at(terms, h)
        self.v2 = m + self.share * d
        self.v1 = m - (1.0 - self.share) * d
        self._charge += current * h
        self.t = t_end
        if crossing is not None:
            self._div_edge(crossing)

    def _solve_crossing(self, terms, frequency, phi0, f0, phi1, f1, h, target):
        tau = self._hermite_root(phi0, phi1, f0, f1, h, target)
        for _ in range(30):
            error = phi0 + self._phase_gain(terms, frequency, tau) - target
            step = error / frequency(self._vctrl_at(terms, tau))
            tau = min(max(tau - step, 0.0), h)
            if abs(step) < 1e-17:
                break
        else:
            raise PlantError("DIV edge search did not converge")
        return tau

    @staticmethod
    def _hermite_root(phi0, phi1, f0, f1, h, target):
        span = phi1 - phi0
        s = min(max((target - phi0) / span, 0.0), 1.0) if span > 0 else 0.0
        d0, d1 = f0 * h, f1 * h
        for _ in range(8):
            s2, s3 = s * s, s * s * s
            value = (phi0 * (2 * s3 - 3 * s2 + 1) + d0 * (s3 - 2 * s2 + s)
                     + phi1 * (-2 * s3 + 3 * s2) + d1 * (s3 - s2))
            slope = (phi0 * (6 * s2 - 6 * s) + d0 * (3 * s2 - 4 * s + 1)
                     + phi1 * (-6 * s2 + 6 * s) + d1 * (3 * s2 - 2 * s))
            if slope <= 0:
                break
            step = (value - target) / slope
            s = min(max(s - step, 0.0), 1.0)
            if abs(step) < 1e-12:
                break
        return s * h

    def _ring_edges(self, t0, h, phi0, phi1, f0, f1, crossing):
        first = math.floor(phi0) + 1
        last = math.floor(phi1)
        if last < first:
            return
        cnt_delay = self.params["dividers"]["cnt_delay_s"]
        div_delay = self.params["dividers"]["div_delay_s"]
        parity = self.div_next % 2
        for k in range(first, last + 1):
            if crossing is not None and k == self.div_next:
                time = crossing
            else:
                time = t0 + self._hermite_root(phi0, phi1, f0, f1, h, k)
            level = 1 if (k - parity) % 2 == 0 else 0
            if level != self.cnt_level:
                self.cnt_level = level
                self._emit(time + cnt_delay, "cnt", level)
            if self._div_falls and self._div_falls[0] == k:
                self._div_falls.pop(0)
                self._emit(time + div_delay, "div", 0)

    def _div_edge(self, ring_time):
        n = self.ratio
        k = self.div_next
        if not self._periods and self._slips:
            if self._slips.pop(0) > 0:
                self._periods = [n // 2, n - n // 2]
            else:
                self._periods = [2 * n]
        period = self._periods.pop(0) if self._periods else n
        high = max(1, min(n, period) // 2)
        self._div_falls.append(k + 2 * high)
        self.div_next = k + 2 * period

        time = ring_time + self.params["dividers"]["div_delay_s"]
        if self.jitter_rms_s > 0:
            time = max(time + self.jitter_rms_s * self.rng.standard_normal(), ring_time)
        self._emit(time, "div", 1)
        self._push(time, "div", None)

    def _record_error(self, div_time):
        index = round(div_time / self.ref_period)
        error = div_time - index * self.ref_period
        if index < 1:
            return
        if index <= len(self.history):
            record = self.history[index - 1]
            if record["phase_error_s"] is None or abs(error) < abs(record["phase_error_s"]):
                record["phase_error_s"] = error
        else:
            known = self._pending_error.get(index)
            if known is None or abs(error) < abs(known):
                self._pending_error[index] = error

    def _detector_set(self, side):
        if not self.controls["cp_en"] or self._reset_at is not None:
            return
        if side == "up":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self._reset_at = self.t + self.params["pfd"]["reset_s"]
            self._push(self._reset_at, "reset", self._tokens["reset"])

    def _handle(self, kind, data):
        pfd = self.params["pfd"]
        if kind == "ref":
            index = data
            self.history.append(dict(
                t=self.t, vctrl=self.v2, c1=self.v1,
                phase_error_s=self._pending_error.pop(index, None),
                charge_c=self._charge, band=self.controls["band"], freq_hz=self.frequency_hz))
            self._charge = 0.0
            self._push(self.t + pfd["ref_delay_s"], "up", None)
            self._push((index + 1) * self.ref_period, "ref", index + 1)
        elif kind == "div":
            self._record_error(self.t)
            self._push(self.t + pfd["div_delay_s"], "dn", None)
        elif kind == "up" or kind == "dn":
            self._detector_set(kind)
        elif kind == "reset":
            if data == self._tokens["reset"]:
                self.up = self.dn = False
                self._reset_at = None
        elif kind == "ring":
            if data == self._tokens["ring"]:
                self.ring_on = True

    # stepping

    def advance(self, t_stop):
        t_stop = float(t_stop)
        if not math.isfinite(t_stop) or t_stop < self.t:
            raise ValueError(f"advance to {t_stop} from {self.t}")
        while True:
            step = PUMP_STEP_S if (self.up or self.dn) else QUIET_STEP_S
            t_next = min(t_stop, self.t + step)
            if self._queue and self._queue[0][0] < t_next:
                t_next = self._queue[0][0]
            if t_next > self.t:
                self._run_interval(t_next)
            while self._queue and self._queue[0][0] <= self.t:
                _, _, kind, data = heapq.heappop(self._queue)
                self._handle(kind, data)
            if self.t >= t_stop:
                break

        events = []
        while self._outputs and self._outputs[0][0] <= t_stop:
            time, _, name, level = heapq.heappop(self._outputs)
            events.append((time, name, level))
        return events

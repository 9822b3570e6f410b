import math

import numpy as np
from scipy.optimize import brentq

from model.plant import PlantError, check_params, pump_curves, ratio_of, ring_curve


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive: {value!r}")
    return value


def _loop_terms(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, ratio):
    gain = icp_a * kvco_hz_per_v / (ratio * (c1_f + c2_f))
    tau_zero = r_ohm * c1_f
    tau_pole = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    return gain, tau_zero, tau_pole


def continuous_gain(s, gain, tau_zero, tau_pole):
    return gain * (1 + s * tau_zero) / (s * s * (1 + s * tau_pole))


def sampled_gain(z, gain, tau_zero, tau_pole, period):
    # impulse-invariant transform, since the pump's charge in each cycle acts as an impulse
    decay = math.exp(-period / tau_pole)
    return gain * period * (period * z / (z - 1) ** 2
                            + (tau_zero - tau_pole) * z / (z - 1)
                            + (tau_pole - tau_zero) * z / (z - decay))


def _crossover(magnitude, f_low, f_high):
    def excess(log_f):
        return math.log(magnitude(math.exp(log_f)))

    if excess(math.log(f_low)) < 0 or excess(math.log(f_high)) > 0:
        raise ValueError("open-loop gain does not cross unity in the searched range")
    return math.exp(brentq(excess, math.log(f_low), math.log(f_high), xtol=1e-12))


def sampled_loop(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, ratio, f_ref_hz):
    kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
    icp = _positive("icp_a", icp_a)
    r = _positive("r_ohm", r_ohm)
    c1 = _positive("c1_f", c1_f)
    c2 = _positive("c2_f", c2_f)
    ratio = _positive("ratio", ratio)
    f_ref = _positive("f_ref_hz", f_ref_hz)
    gain, tau_zero, tau_pole = _loop_terms(kvco, icp, r, c1, c2, ratio)
    period = 1.0 / f_ref

    def continuous(f):
        return continuous_gain(2j * math.pi * f, gain, tau_zero, tau_pole)

    def sampled(f):
        return sampled_gain(np.exp(2j * math.pi * f * period), gain, tau_zero, tau_pole, period)

    f_low = 1e-6 * f_ref
    f_ct = _crossover(lambda f: abs(continuous(f)), f_low, 1e3 * f_ref)
    pm_ct = 180.0 + math.degrees(np.angle(continuous(f_ct)))

    nyquist = 0.5 * f_ref * (1 - 1e-9)
    if abs(sampled(nyquist)) >= 1:
        bw, pm = float("nan"), float("nan")
    else:
        bw = _crossover(lambda f: abs(sampled(f)), f_low, nyquist)
        pm = 180.0 + math.degrees(np.angle(sampled(bw)))
    return dict(bw_hz=bw, pm_deg=pm, bw_ct_hz=f_ct, pm_ct_deg=pm_ct)


def lock_point_figures(params, band, vctrl, icp, nsel):
    params = check_params(params)
    curve = ring_curve(params, band)
    up, dn = pump_curves(params, icp)
    vctrl = float(vctrl)
    if not curve.x[0] <= vctrl <= curve.x[-1]:
        raise PlantError(f"lock point {vctrl:.4f} V is outside the measured span of band {band}")
    kvco = curve.slope(vctrl)
    icp_a = int(icp) * 0.5 * (up(vctrl) + dn(vctrl))
    filt = params["filter"]
    figures = sampled_loop(kvco, icp_a, filt["r_ohm"], filt["c1_f"], filt["c2_f"],
                           2 * ratio_of(nsel), params["f_ref_hz"])
    figures.update(kvco_hz_per_v=kvco, icp_a=icp_a)
    return figures


def lock_vctrl(params, band, nsel):
    params = check_params(params)
    curve = ring_curve(params, band)
    target = 2 * ratio_of(nsel) * params["f_ref_hz"]
    low, high = curve.x[0], curve.x[-1]
    if not curve(low) <= target <= curve(high):
        raise PlantError(f"band {band} does not reach {target / 1e9:.4f} GHz in its measured span")
    return brentq(lambda v: curve(v) - target, low, high, xtol=1e-12)


def step_error_pct(model_offsets_s, transistor_offsets_s):
    model = np.asarray(model_offsets_s, dtype=float)
    reference = np.asarray(transistor_offsets_s, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape:
        raise ValueError("the two responses must be 1-D and of equal length")
    if model.size < 2:
        raise ValueError("at least two cycles are needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ValueError("a response holds NaN or infinity")
    scale = np.sum(np.abs(reference))
    if scale == 0:
        raise ValueError("the reference response is zero")
    return float(100.0 * np.sum(np.abs(model - reference)) / scale)


def sampled_step(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, ratio, f_ref_hz, step_s, cycles):
    gain, tau_zero, tau_pole = _loop_terms(_positive("kvco_hz_per_v", kvco_hz_per_v), _positive("icp_a", icp_a),
                                           _positive("r_ohm", r_ohm), _positive("c1_f", c1_f),
                                           _positive("c2_f", c2_f), _positive("ratio", ratio))
    period = 1.0 / _positive("f_ref_hz", f_ref_hz)
    lags = period * np.arange(int(cycles))
    response = period * gain * (lags + (tau_zero - tau_pole) * (1 - np.exp(-lags / tau_pole)))

    # error at each REF edge, with the charge of every earlier edge acting as an impulse
    error = np.zeros(int(cycles))
    for n in range(int(cycles)):
        error[n] = step_s - np.dot(response[n:0:-1], error[:n])
    return error


def closed_loop(kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, ratio, f_ref_hz):
    """closed-loop timing transfer H(f) from the detector's input to the output, and the open-loop gain G(f)

    The sampled open-loop gain is read at z = exp(j 2 pi f / f_ref), so noise near f_ref/2 and its aliases
    are only as good as that approximation.
    """
    gain, tau_zero, tau_pole = _loop_terms(_positive("kvco_hz_per_v", kvco_hz_per_v), _positive("icp_a", icp_a),
                                           _positive("r_ohm", r_ohm), _positive("c1_f", c1_f),
                                           _positive("c2_f", c2_f), _positive("ratio", ratio))
    period = 1.0 / _positive("f_ref_hz", f_ref_hz)

    def open_loop(f):
        f = np.asarray(f, dtype=float)
        if np.any(f <= 0) or np.any(f >= 0.5 / period):
            raise ValueError("the loop's transfer is read between 0 and f_ref/2 only")
        return sampled_gain(np.exp(2j * math.pi * f * period), gain, tau_zero, tau_pole, period)

    def transfer(f):
        g = open_loop(f)
        return g / (1 + g)

    return transfer, open_loop


def lock_point_loop(params, band, vctrl, icp, nsel):
    """closed_loop at a lock point, with the local Kvco and the pump current at the trimmed code"""
    figures = lock_point_figures(params, band, vctrl, icp, nsel)
    filt = params["filter"]
    transfer, open_loop = closed_loop(figures["kvco_hz_per_v"], figures["icp_a"], filt["r_ohm"], filt["c1_f"],
                                      filt["c2_f"], 2 * ratio_of(nsel), params["f_ref_hz"])
    return transfer, figures

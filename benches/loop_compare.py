import json

import numpy as np

import loop
import ngspice
from model import analysis
from model.plant import Plant, ring_curve
from scipy.optimize import brentq

RATIO = 7
LEVEL_CYCLES = 3


def step_response(offsets, level_cycles=LEVEL_CYCLES):
    """DIV-to-REF offset per REF cycle less its level, the mean of its last level_cycles cycles"""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 * level_cycles:
        raise ValueError(f"{offsets.size} cycles, {2 * level_cycles} or more needed for a step response")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("a response holds NaN or infinity")
    return offsets - np.mean(offsets[-level_cycles:])


def vctrl_for(params, band, frequency):
    """VCTRL at which the model's band runs at frequency"""
    curve = ring_curve(params, band)
    low, high = curve.x[0], curve.x[-1]
    if not curve(low) <= frequency <= curve(high):
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.5f} GHz in its measured span")
    return brentq(lambda v: curve(v) - frequency, low, high, xtol=1e-12)


def model_offsets(params, band, icp, phase_s, cycles, frequency):
    """the plant from the transistor loop's start: the same ring frequency and first offset

    The model's curve and the transistor ring differ by about 0.03% at one VCTRL, and 1 MHz off the
    target moves DIV by 1.1 ps a cycle, so the start is matched in frequency and not in volts.
    """
    vctrl = vctrl_for(params, band, frequency)
    plant = Plant(params, nsel=RATIO - 6,
                  start=dict(vctrl=vctrl, c1=vctrl, band=band, icp=icp, nsel=RATIO - 6, phase_s=phase_s))
    plant.advance((cycles + 1.5) * plant.ref_period)
    errors = [record["phase_error_s"] for record in plant.history[:cycles]]
    if len(errors) < cycles or any(error is None for error in errors):
        raise ValueError("the plant left a REF cycle without a DIV edge")
    return np.array(errors, dtype=float)


def start_point(entry):
    """band and pump code of the transistor loop, from the model's cold start"""
    if not entry.get("lock") or "band" not in entry or "icp" not in entry:
        raise ValueError(f"the model's cold start at N = {RATIO} did not lock, so the loop has no codes")
    return entry["band"], entry["icp"]


def ring_table(params, band, step=None):
    """the model's curve of a band on a fine VCTRL grid over its measured span, with its rail sensitivity"""
    curve = ring_curve(params, band)
    step = step or loop.CURVE_STEP
    vctrl = np.arange(curve.x[0], curve.x[-1] + step / 2, step)
    return (vctrl, np.array([curve(v) for v in vctrl])), float(params["ring"]["rail_sensitivity"])


def run(settings, params, entry):
    began = ngspice.cpu_seconds()
    band, icp = start_point(entry)
    print(f"closed loop at N = {RATIO}: band {band}, code {icp}, from the preset")

    settle = loop.settling_run(settings, band, icp, RATIO, loop.PHASE_STEP, ring_table(params, band))
    print("settling run, behavioural ring and dividers from the model's curve at this corner:")
    for name, value in settle["figures"].items():
        print(f"{name} = {value:.6g}")
    settled_cpu = ngspice.cpu_seconds() - began

    vlock = settle["c1_lock_v"]
    lock = loop.lock_run(settings, band, icp, RATIO, loop.PHASE_STEP, vlock)
    print(f"lock run, transistors, from VCTRL {vlock:.4f} V, ring at {lock['ring_closed_start_hz'] / 1e9:.5f} GHz "
          f"for {2 * RATIO * loop.F_REF / 1e9:.5f} GHz:")
    for name, value in lock["figures"].items():
        print(f"{name} = {value:.6g}")

    # the detector's static offset differs between the runs and the model, so each response is taken
    # from its own level over the last cycles, and the model is given the lock run's step from there
    transistor = lock["cycles"]["offsets_s"]
    transistor_step = step_response(transistor)
    frequency = lock["ring_closed_start_hz"]
    level = np.mean(model_offsets(params, band, icp, transistor[0], transistor.size, frequency)[-LEVEL_CYCLES:])
    model = model_offsets(params, band, icp, level + transistor_step[0], transistor.size, frequency)
    model_step = step_response(model)
    error = analysis.step_error_pct(model_step, transistor_step)
    print("cycle, DIV minus REF in ps (transistors, model):")
    for index, (measured, predicted) in enumerate(zip(transistor, model)):
        print(f"  {index:2d} {measured * 1e12:8.2f} {predicted * 1e12:8.2f}")
    print(f"level over the last {LEVEL_CYCLES} cycles: transistors {np.mean(transistor[-LEVEL_CYCLES:]) * 1e12:.3f} ps, "
          f"model {np.mean(model[-LEVEL_CYCLES:]) * 1e12:.3f} ps; settling run in lock {settle['offset_s'] * 1e12:.3f} ps")
    print(f"step_err_pct = {error:.4g}")
    print(f"settle_cpu_s = {settled_cpu:.0f}")
    print(f"loop_cpu_s = {ngspice.cpu_seconds() - began:.0f}")
    record = dict(settle["figures"], **lock["figures"], band=band, icp=icp, vlock_v=vlock, step_err_pct=error,
                  enable_s=settle["enable_s"], lock_enable_s=lock["enable_s"], settled_offset_s=settle["offset_s"],
                  model_offsets_s=list(map(float, model)),
                  cycles={name: list(map(float, values)) for name, values in settle["cycles"].items()},
                  lock_cycles={name: list(map(float, values)) for name, values in lock["cycles"].items()})
    (ngspice.workdir() / "loop_figures.json").write_text(json.dumps(record, indent=1))

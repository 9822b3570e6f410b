import json

import numpy as np

import loop
import ngspice
from model import analysis
from model.plant import Plant, ring_curve
from scipy.optimize import brentq

RATIO = 7
FINAL_CYCLES = 10


def step_response(offsets):
    """DIV-to-REF offset per REF cycle less its own final value, the mean of the last cycles"""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 * FINAL_CYCLES:
        raise ValueError(f"{offsets.size} cycles, {2 * FINAL_CYCLES} or more needed for a step response")
    return offsets - np.mean(offsets[-FINAL_CYCLES:])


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


def run(settings, params, entry):
    began = ngspice.cpu_seconds()
    band, icp = start_point(entry)
    print(f"transistor loop at N = {RATIO}: band {band}, code {icp}, from the preset")
    result = loop.transistor_loop(settings, band, icp, RATIO, loop.PHASE_STEP)
    print(f"VCTRL from {result['vctrl_start_v']:.4f} V, ring at {result['ring_closed_start_hz'] / 1e9:.5f} GHz "
          f"for {2 * RATIO * loop.F_REF / 1e9:.5f} GHz")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")

    transistor = result["cycles"]["offsets_s"]
    model = model_offsets(params, band, icp, transistor[0], transistor.size, result["ring_closed_start_hz"])
    print(f"ring before the enable {result['ring_closed_start_hz'] / 1e9:.5f} GHz, model started there")
    error = analysis.step_error_pct(step_response(model), step_response(transistor))
    print("cycle, DIV minus REF in ps (transistors, model):")
    for index, (measured, predicted) in enumerate(zip(transistor, model)):
        print(f"  {index:2d} {measured * 1e12:8.2f} {predicted * 1e12:8.2f}")
    print(f"step_err_pct = {error:.4g}")
    print(f"loop_cpu_s = {ngspice.cpu_seconds() - began:.0f}")
    record = dict(result["figures"], band=band, icp=icp, vctrl_start_v=result["vctrl_start_v"], step_err_pct=error,
                  enable_s=result["enable_s"], model_offsets_s=list(map(float, model)),
                  cycles={name: list(map(float, values)) for name, values in result["cycles"].items()})
    (ngspice.workdir() / "loop_figures.json").write_text(json.dumps(record, indent=1))

#!/usr/bin/env python3
import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
F_REF = 250e6

# ring
T_FASTEST = 200e-12
T_BAND_STEP = 6.67e-12
SLOPE_PER_V = 0.43
CURVATURE_PER_V2 = -0.25
CUBIC_PER_V3 = -0.4
V_MID = 0.325
RING_GRID = [round(0.025 * k, 3) for k in range(29)]

# pump
UNIT_A = 6.0e-6
PUMP_GRID = [round(0.025 * k, 3) for k in range(29)]
HEADROOM_V = 0.04


def ring_hz(band, vctrl, scale=1.0):
    f_mid = 1.0 / (T_FASTEST + (31 - band) * T_BAND_STEP)
    dv = vctrl - V_MID
    return scale * f_mid * (1.0 + SLOPE_PER_V * dv + CURVATURE_PER_V2 * dv**2 + CUBIC_PER_V3 * dv**3)


def parameters(name, scale, note):
    bands = {str(band): [round(ring_hz(band, v, scale), -4) for v in RING_GRID] for band in range(32)}
    up = [UNIT_A * 1.01 * (1.0 - math.exp(-(0.7 - v) / HEADROOM_V)) for v in PUMP_GRID]
    dn = [UNIT_A * 0.99 * (1.0 - math.exp(-v / HEADROOM_V)) for v in PUMP_GRID]
    return {
        "generated_by": "tests/cases/logic/generate.py (do not edit, rerun it)",
        "note": note,
        "corner": name,
        "f_ref_hz": F_REF,
        "ring": {"vctrl_v": RING_GRID, "bands": bands, "rail_sensitivity": 0.35},
        "pump": {
            "vctrl_v": PUMP_GRID,
            "up_unit_a": [float(f"{value:.5g}") for value in up],
            "dn_unit_a": [float(f"{value:.5g}") for value in dn],
        },
        "pfd": {"reset_s": 4.0e-11, "ref_delay_s": 2.0e-11, "div_delay_s": 2.0e-11},
        "presets": {"lo_v": 0.20, "mid_v": 0.325, "hi_v": 0.45, "tau_s": 5.0e-9},
        "filter": {"r_ohm": 5900.0, "c1_f": 7.6e-12, "c2_f": 3.8e-13},
        "dividers": {"cnt_delay_s": 3.0e-11, "div_delay_s": 6.0e-11},
        "ldo": {"start_s": 1.0e-7, "tau_s": 2.5e-8},
    }


def main():
    sets = {
        "nominal": parameters(
            "nominal", 1.0,
            "typed-in stand-in values shaped like tt, not measured",
        ),
    }

    # top band at its highest VCTRL 1.25% below 2 N f_ref at N = 8
    target = 2 * 8 * F_REF
    scale = target * (1.0 - 0.0125) / ring_hz(31, RING_GRID[-1])
    sets["short"] = parameters(
        "short", scale,
        "nominal stand-in with every band scaled so that band 31 at 0.70 V is 1.25% below 4.0 GHz",
    )

    for name, values in sets.items():
        path = HERE / f"{name}.json"
        path.write_text(json.dumps(values, indent=1) + "\n")
        print(f"wrote {path.relative_to(HERE.parents[2])}")


if __name__ == "__main__":
    main()

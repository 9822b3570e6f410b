#!/usr/bin/env python3
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUTS = ("cki", "ckib", "ckq", "ckqb")

# code-0 duty (%), steps at the ends of the code range (ps) and signal offset (uV) of each output
TYPICAL = {
    "cki": (53.553, 0.313, 0.485, 59),
    "ckib": (53.17, 0.305, 0.470, 14),
    "ckq": (53.886, 0.320, 0.490, 14),
    "ckqb": (53.28, 0.318, 0.480, 9),
}
SLOW = {
    "cki": (52.71, 0.322, 0.545, 91),
    "ckib": (53.42, 0.330, 0.540, 37),
    "ckq": (53.05, 0.325, 0.535, 37),
    "ckqb": (53.80, 0.335, 0.545, 32),
}

# ckqb still above 50% at code 63
BEYOND_RANGE = dict(TYPICAL, ckqb=(58.40, 0.313, 0.485, 9))


def figures(outputs, offset_mv, trim_step_mv, note):
    return {
        "generated_by": "tests/cases/logic/generate_dcc.py (do not edit, rerun it)",
        "note": note,
        "vdd_v": 0.7,
        "f_out_hz": 2.0e9,
        "tau_s": 91e-9,
        "ref_tau_s": 260e-9,
        "ref_period_s": 4e-9,
        "outputs": {
            name: {"duty0_pct": duty, "step_first_ps": first, "step_last_ps": last, "offset_uv": offset}
            for name, (duty, first, last, offset) in outputs.items()
        },
        "comparator": {"offset_mv": offset_mv, "trim_step_mv": trim_step_mv, "noise_mv": 0.2},
    }


def main():
    sets = {
        "dcc_typical": figures(TYPICAL, -4.38, 0.41, "typed-in stand-in values shaped like tt, not measured"),
        "dcc_slow": figures(SLOW, 11.80, 0.38, "typed-in stand-in values shaped like ss_hot with a large offset, not measured"),
        "dcc_beyond": figures(BEYOND_RANGE, -4.30, 0.41, "typed-in values with CKQB beyond the adjuster's range"),
    }
    for name, data in sets.items():
        (HERE / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()

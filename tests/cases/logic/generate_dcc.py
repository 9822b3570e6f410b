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

# whole code below each idle crossing
IDLE_CODES = {"cki": 47, "ckib": 43, "ckq": 50, "ckqb": 44}
VDD = 0.7
F_OUT = 2.0e9


def duty_at_crossing(code, fraction, first, last, offset_uv):
    """code-0 duty (%) that puts the model's crossing at code + fraction"""
    steps = [(first + (last - first) * k / 62) * 1e-12 for k in range(code + 1)]
    drop = F_OUT * (sum(steps[:code]) + fraction * steps[code])
    return round(100 * (0.5 - offset_uv * 1e-6 / VDD + drop), 6)


def idle(fraction):
    return {name: (duty_at_crossing(IDLE_CODES[name], fraction, first, last, offset), first, last, offset)
            for name, (_, first, last, offset) in TYPICAL.items()}


def figures(outputs, offset_mv, trim_step_mv, note):
    return {
        "generated_by": "tests/cases/logic/generate_dcc.py (do not edit, rerun it)",
        "note": note,
        "vdd_v": VDD,
        "f_out_hz": F_OUT,
        "tau_s": 91e-9,
        "ref_tau_s": 260e-9,
        "ref_period_s": 4e-9,
        "outputs": {
            name: {"duty0_pct": duty, "step_first_ps": first, "step_last_ps": last, "offset_uv": offset}
            for name, (duty, first, last, offset) in outputs.items()
        },
        "comparator": {"offset_mv": offset_mv, "offset_chop_mv": -offset_mv, "trim_step_mv": trim_step_mv,
                       "noise_mv": 0.2},
    }


def main(folder=HERE):
    sets = {
        "dcc_typical": figures(TYPICAL, -4.38, 0.41, "typed-in stand-in values shaped like tt, not measured"),
        "dcc_slow": figures(SLOW, 11.80, 0.38, "typed-in stand-in values shaped like ss_hot with a large offset, not measured"),
        "dcc_beyond": figures(BEYOND_RANGE, -4.30, 0.41, "typed-in values with CKQB beyond the adjuster's range"),
        "dcc_coarse": figures(TYPICAL, -4.45, 1.0, "dcc_typical with a 1.0 mV trim step, the offset 0.45 step "
                              "from the trim grid"),
    }
    for fraction in (0.2, 0.5, 0.8):
        sets[f"dcc_idle_{round(fraction * 10)}"] = figures(
            idle(fraction), -4.38, 0.41, f"dcc_typical's steps with every crossing {fraction} of a step above a code")
    for name, data in sets.items():
        (Path(folder) / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()

import json
import re
from pathlib import Path

GRID = [round(0.15 + 0.025 * i, 3) for i in range(15)]


def ring_frequency(band, vctrl):
    offset = vctrl - 0.325
    return (1.85e9 + band * 0.11e9) * (1 + 0.45 * offset + 0.15 * offset**2)


def pump_unit(vctrl, droop):
    return 6.0e-6 * (1 - droop * ((vctrl - 0.325) / 0.175) ** 2)


params = {
    "corner": "tt",
    "source": "typed-in stand-in values, not measured; written by tests/cases/model/generate.py",
    "f_ref_hz": 250e6,
    "ring": {
        "vctrl_v": GRID,
        "bands": {str(band): [round(ring_frequency(band, v), 0) for v in GRID] for band in range(32)},
        "rail_sensitivity": 0.35,
    },
    "pump": {
        "vctrl_v": GRID,
        "up_unit_a": [round(pump_unit(v, 0.08), 12) for v in GRID],
        "dn_unit_a": [round(pump_unit(v, 0.06), 12) for v in GRID],
    },
    "pfd": {"reset_s": 4.0e-11, "ref_delay_s": 2.0e-11, "div_delay_s": 2.0e-11},
    "presets": {"lo_v": 0.20, "mid_v": 0.325, "hi_v": 0.45, "tau_s": 5e-9},
    "filter": {"r_ohm": 5900, "c1_f": 7.6e-12, "c2_f": 3.8e-13},
    "dividers": {"cnt_delay_s": 3e-11, "div_delay_s": 6e-11},
    "ldo": {"start_s": 1.0e-7, "tau_s": 2.5e-8},
}

path = Path(__file__).with_name("tt.json")
text = json.dumps(params, indent=1)
text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
path.write_text(text + "\n")

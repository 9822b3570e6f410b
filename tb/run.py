#!/usr/bin/env python3
import os
import resource
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from model.cosim import CosimError, build, simulate  # noqa: E402

CASES_DIR = REPO / "tests" / "cases" / "logic"
MAX_CYCLES = 2000
REF_LOSS = {"stop_s": 1e-6, "fall_limit_s": 100e-9, "relock_s": 5e-6}

CASES = [
    ("cold_n6", "cold_start", {"params": "nominal", "nsel": 0}),
    ("cold_n7", "cold_start", {"params": "nominal", "nsel": 1}),
    ("cold_n8", "cold_start", {"params": "nominal", "nsel": 2}),
    ("short_ring", "short_ring", {"params": "short", "nsel": 2, "after_cycles": 300}),
    ("off_plus_0p3", "off_frequency", {"params": "nominal", "nsel": 0, "offset": 0.003, "hold_cycles": 1100}),
    ("off_minus_0p3", "off_frequency", {"params": "nominal", "nsel": 0, "offset": -0.003, "hold_cycles": 1100}),
    ("off_plus_3", "off_frequency", {"params": "nominal", "nsel": 2, "offset": 0.03, "hold_cycles": 1100}),
    ("slip_plus", "slip", {"params": "nominal", "nsel": 1, "direction": 1}),
    ("slip_minus", "slip", {"params": "nominal", "nsel": 1, "direction": -1}),
    ("jitter", "jitter_hold", {"params": "nominal", "nsel": 2, "jitter_rms_s": 1.5e-12, "hold_cycles": 2000}),
    ("ratio_change", "ratio_change", {"params": "nominal", "nsel": 0, "new_nsel": 2}),
    ("ref_loss_low", "ref_loss", {"params": "nominal", "nsel": 1, "stop_level": 0, **REF_LOSS}),
    ("ref_loss_high", "ref_loss", {"params": "nominal", "nsel": 0, "stop_level": 1, **REF_LOSS}),
    ("ref_plus_200ppm", "ref_offset", {"params": "nominal", "nsel": 2, "ref_ppm": 200, "hold_cycles": 2000}),
    ("ref_minus_200ppm", "ref_offset", {"params": "nominal", "nsel": 0, "ref_ppm": -200, "hold_cycles": 2000}),
    ("registers", "registers", {"params": "nominal", "nsel": 1}),
    ("reset_in_search", "reset_in_search", {"params": "nominal", "nsel": 1, "search_cycles": 45, "reset_cycles": 2}),
    ("reset_x", "reset_x", {"params": "nominal", "nsel": 1, "reset_cycles": 4, "after_cycles": 50}),
    ("dcc_through_ctrl", "dcc_through_ctrl", {"params": "nominal", "nsel": 1, "new_nsel": 2,
                                               "figures": "dcc_typical", "dcc_cycles": 16000}),
]

# the duty-cycle calibration on its own module, the loop being no part of it
DRIFT = {"drift_cycles": 6000, "cycles_per_step": 1000, "lag_cycles": 1000, "lag_steps": 2}
ACCURACY = {"mean_steps": 0.15, "worst_steps": 0.6, "crossings": [4.0, 59.0]}
IDLE = {"visits": 40, "round_cycles": 320, "max_moves": 2}
DCC_CASES = [
    ("dcc_typical", "dcc_calibrate", {"figures": "dcc_typical", "restart_cycles": 300, "after_cycles": 600}),
    ("dcc_slow_drift", "dcc_calibrate", {"figures": "dcc_slow", "duty_drift_pct": 0.1, "offset_drift_mv": 0.6,
                                         **DRIFT}),
    ("dcc_beyond_range", "dcc_full_scale", {"figures": "dcc_beyond"}),
    ("dcc_offset_sweep", "dcc_offset_sweep", {"figures": "dcc_typical", "offsets": 24, "offset_span_mv": 15.0,
                                              "offset_seed": 11, **ACCURACY}),
    ("dcc_coarse_trim", "dcc_offset_sweep", {"figures": "dcc_coarse", "offsets_mv": [-4.45, 2.6, 9.55], **ACCURACY}),
    ("dcc_idle_2", "dcc_idle", {"figures": "dcc_idle_2", **IDLE}),
    ("dcc_idle_5", "dcc_idle", {"figures": "dcc_idle_5", **IDLE}),
    ("dcc_idle_8", "dcc_idle", {"figures": "dcc_idle_8", **IDLE}),
    ("dcc_recalibrate", "dcc_recalibrate", {"figures": "dcc_typical", "tracking_cycles": 1000}),
    ("dcc_reset", "dcc_reset", {"figures": "dcc_typical", "search_cycles": 500, "reset_cycles": 2,
                                "after_cycles": 20}),
    ("dcc_ref_lost", "dcc_ref_lost", {"figures": "dcc_typical", "clear_ps": 40000,
                                      "phases_ps": [-2000, -300, 0, 300, 2000, 960000], "relock_cycles": 20,
                                      "after_cycles": 20}),
]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fail(message):
    print(f"logic bench cannot run: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog or vvp is not on PATH")
    workdir = Path(os.environ.get("SIGNOFF_DIR", REPO / "build" / "logic")).resolve() / "cosim"

    chosen = sys.argv[1:]
    unknown = set(chosen) - {name for name, _, _ in CASES + DCC_CASES}
    if unknown:
        fail(f"unknown case {', '.join(sorted(unknown))}")

    configs = []
    for top, module, cases in (("ctrl", "tb.test_logic", CASES), ("dcc", "tb.test_dcc", DCC_CASES)):
        for name, test, settings in cases:
            if chosen and name not in chosen:
                continue
            config = {key: value for key, value in settings.items() if key not in ("params", "figures")}
            for key, entry in (("params", "params_file"), ("figures", "figures_file")):
                if key in settings:
                    path = CASES_DIR / f"{settings[key]}.json"
                    if not path.is_file():
                        fail(f"missing parameter file {path}")
                    config[entry] = str(path)
            config.update(seed=1, max_cycles=MAX_CYCLES)
            configs.append((top, module, name, test, config))

    runners = {}
    for top in sorted({top for top, *_ in configs}):
        try:
            runners[top] = build(workdir / top, toplevel=top)
        except CosimError as error:
            fail(str(error))

    failures = 0
    lines = []
    cal_fail_flagged = None
    reset_x = None
    for top, module, name, test, config in configs:
        try:
            result = simulate(runners[top], workdir / top, module, test, config, seed=config["seed"], name=name,
                              toplevel=top)
        except CosimError as error:
            fail(f"case {name}: {error}")

        checks = result.get("checks")
        if result.get("error") or not checks:
            failures += 1
            reason = str(result.get("error") or "no checks recorded").replace(" = ", " is ").replace("=", " ")
            lines.append(f"case {name}: FAIL {reason}")
        else:
            failed = [check for check in checks if not check["ok"]]
            failures += len(failed)
            text = result.get("info", {}).get("text", "")
            if failed:
                reasons = "; ".join(f"{check['name']} ({check['detail']})" for check in failed)
                lines.append(f"case {name}: FAIL {reasons}" + (f" [{text}]" if text else ""))
            else:
                lines.append(f"case {name}: pass" + (f" ({text})" if text else ""))

        info = result.get("info", {})
        if test == "short_ring" and "cal_fail_flagged" in info:
            cal_fail_flagged = int(info["cal_fail_flagged"])
        if test == "reset_x" and "reset_x" in info:
            reset_x = int(info["reset_x"])

    for line in lines:
        print(line)
    print(f"failures = {failures}")
    if cal_fail_flagged is not None:
        print(f"cal_fail_flagged = {cal_fail_flagged}")
    if reset_x is not None:
        print(f"reset_x = {reset_x}")
    print(f"cpu time: {cpu_seconds():.0f} s")


if __name__ == "__main__":
    main()

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from model import cosim  # noqa: E402

PHASES = {
    0: "POWER", 1: "POWER",
    2: "SEARCH", 3: "SEARCH", 4: "SEARCH",
    5: "TRIM", 6: "TRIM", 7: "TRIM", 8: "TRIM", 9: "TRIM",
    10: "RELEASE", 11: "LOOP", 12: "FAIL", 13: "TRIM", 14: "TRIM",
}
KEYS = ("t", "rst_n", "state", "ldo_en", "band", "icp", "pre_en", "cp_en", "lock", "vctrl", "freq_hz")
FLAGS = ("ldo_en", "pre_en", "cp_en", "lock")


def check_trace(trace):
    if not isinstance(trace, list) or not trace:
        raise ValueError("trace holds no rows")
    for index, row in enumerate(trace):
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise ValueError(f"trace row {index} lacks {', '.join(missing)}")
    times = [row["t"] for row in trace]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("trace times do not rise")


def release_time(trace):
    check_trace(trace)
    for row in trace:
        if row["rst_n"]:
            return row["t"]
    raise ValueError("rst_n is never released in the trace")


def spans(trace):
    """(phase, start, end) in seconds from the release of rst_n, from the STATUS state of each row"""
    release = release_time(trace)
    result = []
    for row in trace:
        if not row["rst_n"] or row["state"] is None:
            continue
        if row["state"] not in PHASES:
            raise ValueError(f"unknown sequencer state {row['state']!r} at {row['t']:.4g} s")
        phase = PHASES[row["state"]]
        start = row["t"] - release
        if result and result[-1][0] == phase:
            continue
        if result:
            result[-1][2] = start
        result.append([phase, start, None])
    if not result:
        raise ValueError("no sequencer state after the release of rst_n")
    result[-1][2] = trace[-1]["t"] - release
    return [tuple(span) for span in result]


def run(params, nsel, work):
    work = Path(work)
    trace_path = work / "trace.json"
    result = cosim.cold_start(params, nsel, work, trace=trace_path)
    return result, json.loads(trace_path.read_text())


def draw(trace, result, params, title, output):
    release = release_time(trace)
    rows = [row for row in trace if row["t"] >= release]
    microseconds = [(row["t"] - release) * 1e6 for row in rows]
    ratio = 6 + result["nsel"]
    target_ghz = 2 * ratio * params["f_ref_hz"] / 1e9

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.2, 6.8), dpi=80,
                                gridspec_kw={"height_ratios": [3, 3, 2, 2]})
    vctrl, frequency, codes, flags = axes

    vctrl.plot(microseconds, [row["vctrl"] for row in rows], lw=0.8)
    vctrl.set_ylabel("VCTRL (V)")

    # the ring stands still until the regulator is up
    ghz = [row["freq_hz"] / 1e9 if row["freq_hz"] else float("nan") for row in rows]
    frequency.plot(microseconds, ghz, lw=0.8)
    frequency.axhline(target_ghz, color="grey", ls="--", lw=0.7)
    frequency.text(0.01, target_ghz, f"target {target_ghz:.2f} GHz", va="bottom", fontsize=7, color="grey",
                   transform=frequency.get_yaxis_transform())
    frequency.set_ylabel("ring (GHz)")

    codes.step(microseconds, [row["band"] for row in rows], where="post", lw=0.8, label="band")
    codes.step(microseconds, [row["icp"] for row in rows], where="post", lw=0.8, label="ICP")
    codes.set_ylabel("code")
    codes.legend(loc="upper right", fontsize=7, frameon=False)

    for level, name in enumerate(FLAGS):
        flags.step(microseconds, [1.5 * level + 0.9 * row[name] for row in rows], where="post", lw=0.8, color="k")
    flags.set_yticks([1.5 * level + 0.45 for level in range(len(FLAGS))])
    flags.set_yticklabels([name.upper() for name in FLAGS], fontsize=7)
    flags.set_ylim(-0.3, 1.5 * len(FLAGS))
    flags.set_xlabel("time after reset release (µs)")

    for index, (phase, start, end) in enumerate(spans(trace)):
        for axis in axes:
            axis.axvspan(start * 1e6, end * 1e6, color="C0" if index % 2 else "C1", alpha=0.08, lw=0)
        vctrl.text((start + end) / 2 * 1e6, 1.01 + 0.09 * (index % 2), phase, ha="center", va="bottom",
                   fontsize=7, transform=vctrl.get_xaxis_transform())

    vctrl.set_xlim(microseconds[0], microseconds[-1])
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="cold start of the model with the logic")
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="the model bench run that wrote params, for the title")
    parser.add_argument("--nsel", type=int, default=1, help="ratio N = 6 + nsel")
    parser.add_argument("--work", default="build/coldstart", help="folder for the cosimulation")
    args = parser.parse_args()

    params = json.loads(Path(args.params).read_text())
    result, trace = run(args.params, args.nsel, args.work)
    if not result["lock"] or result["lock_time_s"] is None:
        raise SystemExit(f"the cold start did not lock and settle (cal_fail {result['cal_fail']})")
    check_trace(trace)

    lock_us = result["lock_time_s"] * 1e6
    title = (f"cold start at N = {6 + args.nsel}, model with rtl/ctrl.sv\nparameters from {args.run}\n"
             f"band {result['band']}, ICP {result['icp']}, lock {lock_us:.2f} µs after release")
    draw(trace, result, params, title, args.output)
    print(f"band {result['band']} icp {result['icp']} lock_us {lock_us:.3f}"
          f" lock_rise_us {result['lock_rise_s'] * 1e6:.3f} vctrl_end_v {trace[-1]['vctrl']:.4f}")


if __name__ == "__main__":
    main()

import json
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import analysis, blocks, cosim  # noqa: E402
from model import blocks_measure  # noqa: E402
from model.plant import PlantError  # noqa: E402
import model_jitter  # noqa: E402
from model.divider_range import divider_range  # noqa: E402
import ngspice  # noqa: E402
from ngspice import SimulationError, corner, workdir  # noqa: E402

RATIOS = (6, 7, 8)
VCTRL_WINDOW = (0.20, 0.45)
CODE_WINDOW = (10, 50)
BANDWIDTH_MHZ = (12.0, 25.0)
MARGIN_DEG = 45.0
TRIM_WINDOW_MHZ = (13.0, 20.0)
MAX_CYCLES = 2000
LOCK_TAIL = 20

# target swept across one band step at N = 7, in quarter steps
SWEEP_RATIO = 7
SWEEP_QUARTERS = (-2, -1, 0, 1, 2)

# count window phase swept over one CNT cycle at N = 8, at the slow corners only
PHASE_RATIO = 8
PHASE_POINTS = 8
PHASE_CORNERS = ("ss_hot", "ss_cold")

# CI runs the five corners of this bench side by side on eight cores, so each takes two
JOBS = 2


class CaseError(RuntimeError):
    pass


def locked_vctrl(result):
    """mean VCTRL over the last REF cycles of a run"""
    tail = [record["vctrl"] for record in result["history"][-LOCK_TAIL:] if record.get("vctrl") is not None]
    if len(tail) < LOCK_TAIL:
        raise CaseError("too few recorded cycles to read the locked VCTRL")
    return float(np.mean(tail))


def run_length_s(params):
    return MAX_CYCLES / params["f_ref_hz"]


def judge(name, result, params, nsel, failures):
    """lock point of one cold start with the case failures that it shows"""
    entry = {"name": name, "lock": bool(result["lock"]), "cal_fail": bool(result["cal_fail"]),
             "band": result["band"], "icp": result["icp"], "lock_time_s": result["lock_time_s"],
             "counts": result.get("counts", {})}
    if not result["lock"] or result["cal_fail"] or result["lock_time_s"] is None:
        failures.append(f"{name}: no lock within {run_length_s(params) * 1e6:.1f} us "
                        f"(cal_fail {int(result['cal_fail'])})")
        # the loop gain at the point where the chosen band meets the target, for the record
        try:
            vctrl = analysis.lock_vctrl(params, result["band"], nsel)
        except PlantError:
            return entry
        entry.update(loop_figures(params, result["band"], vctrl, result["icp"], nsel), vctrl_predicted=vctrl)
        return entry
    vctrl = locked_vctrl(result)
    entry.update(loop_figures(params, result["band"], vctrl, result["icp"], nsel), vctrl=vctrl)
    if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
        failures.append(f"{name}: locked VCTRL {vctrl:.3f} V outside {VCTRL_WINDOW[0]} to {VCTRL_WINDOW[1]} V")
    if not CODE_WINDOW[0] <= result["icp"] <= CODE_WINDOW[1]:
        failures.append(f"{name}: pump code {result['icp']} outside {CODE_WINDOW[0]} to {CODE_WINDOW[1]}")
    return entry


def loop_figures(params, band, vctrl, icp, nsel):
    """sampled-loop bandwidth and margin at a lock point

    Where the sampled gain is still above 1 at half the reference frequency the loop has no margin,
    so the continuous-time crossover stands for the bandwidth and the margin is 0.
    """
    figures = analysis.lock_point_figures(params, band, vctrl, icp, nsel)
    entry = {"kvco": figures["kvco_hz_per_v"], "icp_a": figures["icp_a"],
             "bw_hz": figures["bw_hz"], "pm_deg": figures["pm_deg"]}
    if not np.isfinite(figures["bw_hz"]):
        entry.update(bw_hz=figures["bw_ct_hz"], pm_deg=0.0, beyond_nyquist=True)
    return entry


def cold_start(params, ratio, folder, name):
    return cosim.cold_start(params, ratio - 6, folder / name, max_cycles=MAX_CYCLES)


def job_pool():
    """worker processes, forked so that each part's own CPU count covers its simulations alone"""
    # a forked process would print what is still buffered once more
    sys.stdout.flush()
    return ProcessPoolExecutor(JOBS, mp_context=multiprocessing.get_context("fork"))


def ratios(params, folder, failures, pool, ratios_run=RATIOS):
    runs = {ratio: pool.submit(cold_start, params, ratio, folder, f"cold_n{ratio}") for ratio in ratios_run}
    return {ratio: judge(f"cold start N = {ratio}", runs[ratio].result(), params, ratio - 6, failures)
            for ratio in ratios_run}


def mid_frequencies(params):
    grid = [round(level, 4) for level in params["ring"]["vctrl_v"]]
    column = grid.index(round(blocks.VPRE_MID, 4))
    return {int(band): row[column] for band, row in params["ring"]["bands"].items() if row[column] is not None}


def target_sweep(params, folder, pool):
    """cold starts with the target moved across one band step (R2) to both ends of its band (R12)"""
    mid = mid_frequencies(params)
    target = 2 * SWEEP_RATIO * params["f_ref_hz"]
    band = blocks_measure.search_band(mid, target)
    if band + 1 not in mid:
        raise CaseError(f"band {band + 1} was not measured, so the band step is unknown")
    step = mid[band + 1] - mid[band]
    cases = []
    for quarter in SWEEP_QUARTERS:
        swept = dict(params, f_ref_hz=(mid[band] + quarter * step / 4) / (2 * SWEEP_RATIO))
        cases.append((quarter, swept, pool.submit(cold_start, swept, SWEEP_RATIO, folder, f"sweep_{quarter + 2}")))
    return cases


def sweep_entries(cases, failures):
    entries = []
    for quarter, swept, run in cases:
        entry = judge(f"target {quarter:+d}/4 step", run.result(), swept, SWEEP_RATIO - 6, failures)
        entry["target_hz"] = 2 * SWEEP_RATIO * swept["f_ref_hz"]
        bandwidth_failures(entry, BANDWIDTH_MHZ, failures)
        entries.append(entry)
    return entries


def window_phase(params, folder, pool):
    """trims with the count window moved over one CNT cycle, two ring cycles (R5)"""
    mid = mid_frequencies(params)
    period = 2 / mid[blocks_measure.search_band(mid, 2 * PHASE_RATIO * params["f_ref_hz"])]
    cases = []
    for point in range(PHASE_POINTS):
        ldo = dict(params["ldo"], start_s=params["ldo"]["start_s"] + point * period / PHASE_POINTS)
        cases.append((point, pool.submit(cold_start, dict(params, ldo=ldo), PHASE_RATIO, folder, f"phase_{point}")))
    return cases


def phase_entries(cases, params, failures):
    entries = []
    for point, run in cases:
        entry = judge(f"window phase {point}/{PHASE_POINTS}", run.result(), params, PHASE_RATIO - 6, failures)
        bandwidth_failures(entry, TRIM_WINDOW_MHZ, failures)
        entries.append(entry)
    return entries


def bandwidth_failures(entry, window, failures):
    if "bw_hz" not in entry:
        return
    bw = entry["bw_hz"] / 1e6
    if not window[0] <= bw <= window[1]:
        failures.append(f"{entry['name']}: bandwidth {bw:.2f} MHz outside {window[0]:g} to {window[1]:g} MHz")
    if entry["pm_deg"] < MARGIN_DEG:
        failures.append(f"{entry['name']}: phase margin {entry['pm_deg']:.1f} deg under {MARGIN_DEG:g}")


def show_case(entry):
    parts = [entry["name"], f"band {entry['band']}", f"code {entry['icp']}"]
    counts = entry.get("counts", {})
    if counts.get("trim_lo") is not None and counts.get("trim_hi") is not None:
        parts.append(f"trim counts {counts['trim_lo']} and {counts['trim_hi']}")
    if "target_hz" in entry:
        parts.append(f"target {entry['target_hz'] / 1e9:.4f} GHz")
    if entry.get("lock_time_s") is not None:
        parts.append(f"lock {entry['lock_time_s'] * 1e6:.2f} us")
    if "vctrl" in entry:
        parts.append(f"VCTRL {entry['vctrl']:.3f} V")
    elif "vctrl_predicted" in entry:
        parts.append(f"no lock, figures at VCTRL {entry['vctrl_predicted']:.3f} V where the band meets the target")
    if "bw_hz" in entry:
        parts += [f"Kvco {entry['kvco'] / 1e9:.2f} GHz/V", f"bw {entry['bw_hz'] / 1e6:.2f} MHz",
                  f"pm {entry['pm_deg']:.1f} deg"]
    if entry.get("beyond_nyquist"):
        parts.append("sampled gain above 1 at f_ref/2, continuous crossover given")
    print("  " + ", ".join(parts))


def lock_us(entry, params):
    """lock time, or the run's length where the loop never locked (which fails the row)"""
    if entry["lock_time_s"] is None or not entry["lock"] or entry["cal_fail"]:
        return run_length_s(params) * 1e6
    return entry["lock_time_s"] * 1e6


def show_divider(divider):
    print(f"model_div_predicted_low_ghz = {divider['predicted_low_ghz']:.4g}")
    print(f"model_div_predicted_high_ghz = {divider['predicted_high_ghz']:.4g}")
    for end in ("low", "high"):
        if divider[f"bench_{end}_bound"]:
            print(f"divider range {end} end: divides at the search limit of {divider[f'bench_{end}_ghz']:.3g} GHz, "
                  "a bound")
        else:
            print(f"model_div_bench_{end}_ghz = {divider[f'bench_{end}_ghz']:.4g}")
    print(f"divider range: {divider['runs']} runs, {divider['cpu_s']:.0f} s of ngspice cpu")
    print(f"div_range_err_pct = {divider['err_pct']:.4g}")


def random_jitter(settings, params, locked, folder):
    return model_jitter.random_jitter(settings, params, locked, folder, model_jitter.noise_measurements())


def divider_prediction(settings, folder):
    # the range prediction feeds a stretch row only, so its failure leaves that row unmeasured and
    # the gated rows standing
    try:
        return divider_range(settings, folder), None
    except (SimulationError, ValueError) as error:
        return None, str(error)


def model_bench(settings, folder, ratios_run=RATIOS, cases=True):
    params = blocks.measure(settings, ratios_run)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"block measurements at {settings['corner']}")
    for name, value in params["figures"].items():
        print(f"{name} = {value:.4g}")
    split = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in params["cpu_s"].items())
    print(f"ngspice cpu by part: {split}")

    pool = job_pool()
    try:
        return run_cases(settings, folder, params, pool, ratios_run, cases)
    finally:
        pool.shutdown(cancel_futures=True)


def run_cases(settings, folder, params, pool, ratios_run, cases):
    failures = []
    entries = ratios(params, folder, failures, pool, ratios_run)
    print("cold starts through the logic:")
    for entry in entries.values():
        show_case(entry)
    for ratio, entry in entries.items():
        print(f"lock_us_n{ratio} = {lock_us(entry, params):.4g}")
    print(f"lock_us = {max(lock_us(entry, params) for entry in entries.values()):.4g}")
    for ratio, entry in entries.items():
        print(f"trim_code_n{ratio} = {entry['icp']}")
        print(f"search_band_n{ratio} = {entry['band']}")
        if "vctrl" in entry:
            print(f"vctrl_lock_n{ratio}_v = {entry['vctrl']:.4f}")
    for ratio, entry in entries.items():
        if "bw_hz" in entry:
            print(f"bw_mhz = {entry['bw_hz'] / 1e6:.4g}")
            print(f"pm_deg = {entry['pm_deg']:.4g}")
        else:
            failures.append(f"N = {ratio}: no lock point, so no bandwidth or margin")

    if not cases:
        return params, entries

    # the parts run side by side, longest first. ngspice.run rewrites .spiceinit in its folder before
    # every run, so only the noise part simulates in the run folder and the others in their own
    locked = {ratio: entry for ratio, entry in entries.items() if "vctrl" in entry}
    for ratio in sorted(set(entries) - set(locked)):
        failures.append(f"N = {ratio}: no lock point, so no jitter estimate")
    if locked:
        points = {ratio: (entry["band"], entry["vctrl"]) for ratio, entry in locked.items()}
        rails, spent = blocks.timed(blocks.lock_rail_sensitivity, settings, params, points, folder / "rail")
        print(f"rail sensitivity at the lock points: {spent:.0f} s of ngspice cpu")
        for ratio, value in rails.items():
            locked[ratio]["rail_sensitivity"] = value
            print(f"model_ring_rail_sensitivity_n{ratio} = {value:.4g}")
        noise_run = pool.submit(random_jitter, settings, params, locked, folder)
        supply_run = pool.submit(model_jitter.supply_jitter, settings, params, locked, folder)
    divider_run = pool.submit(divider_prediction, settings, folder)
    sweep = target_sweep(params, folder, pool)
    phase = window_phase(params, folder, pool) if settings["corner"] in PHASE_CORNERS else None

    if locked:
        results, rings, shared, edges = noise_run.result()
        print("random jitter, an estimate from the ring's impulse sensitivity and .noise of each block:")
        model_jitter.show_sources(rings, shared, edges)
        model_jitter.show_jitter(results)
        print("supply-induced jitter, 5 mV peak on VDD from 1 to 100 MHz, model:")
        model_jitter.show_supply(*supply_run.result())

    divider, error = divider_run.result()
    if divider is None:
        print(f"divider range prediction not measured: {error}")
    else:
        show_divider(divider)

    print("target swept across one band step:")
    for entry in sweep_entries(sweep, failures):
        show_case(entry)
    if phase is not None:
        print(f"count window phase swept at N = {PHASE_RATIO}:")
        for entry in phase_entries(phase, params, failures):
            show_case(entry)

    for failure in failures:
        print(f"case failure: {failure}")
    print(f"case_failures = {len(failures)}")
    return params, entries


def main(arguments):
    loop = "--loop" in arguments
    began = ngspice.cpu_seconds()
    started = time.monotonic()
    try:
        settings = corner()
        folder = workdir()
        if loop:
            # the loop bench needs the model at the loop's own ratio only
            import loop_compare
            params, entries = model_bench(settings, folder, (loop_compare.RATIO,), cases=False)
            loop_compare.run(settings, params, entries[loop_compare.RATIO])
        else:
            params, entries = model_bench(settings, folder)
    except (SimulationError, ValueError, cosim.CosimError, CaseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        code = 1
    else:
        code = 0
    print(f"cpu time: {ngspice.cpu_seconds() - began:.0f} s, wall time: {time.monotonic() - started:.0f} s")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import json
import shutil
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench  # noqa: E402
from model import blocks_measure, cosim  # noqa: E402

ADDR_TRIM_A = 0x7
ADDR_SEARCH_WINDOW = 0x8
FRACTIONS = (-0.5, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.5)


def cold_start(job):
    params_path, folder, ratio, fraction, trim_a, window = job
    params = json.loads(Path(params_path).read_text())
    mid = model_bench.mid_frequencies(params)
    band = blocks_measure.search_band(mid, 2 * ratio * params["f_ref_hz"])
    step = mid[band + 1] - mid[band]
    swept = dict(params, f_ref_hz=(mid[band] + fraction * step) / (2 * ratio))
    run = Path(folder) / f"n{ratio}_{fraction:+.3f}"
    result = cosim.cold_start(swept, ratio - 6, run, max_cycles=model_bench.MAX_CYCLES,
                              registers=[(ADDR_TRIM_A, trim_a), (ADDR_SEARCH_WINDOW, window)])
    failures = []
    entry = model_bench.judge(f"N = {ratio}, target {fraction:+.3f} step", result, swept, ratio - 6, failures)
    model_bench.bandwidth_failures(entry, model_bench.BANDWIDTH_MHZ, failures)
    shutil.rmtree(run, ignore_errors=True)
    return entry, failures


def main():
    parser = argparse.ArgumentParser(description="cold starts with the target moved across one band step")
    parser.add_argument("params", help="params.json written by the model bench at one corner")
    parser.add_argument("--trim-a", type=int, default=196)
    parser.add_argument("--window", type=int, default=16, choices=(16, 32, 64))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/target_sweep")
    arguments = parser.parse_args()
    if not Path(arguments.params).is_file():
        sys.exit(f"no parameter file at {arguments.params}")

    jobs = [(arguments.params, arguments.out, ratio, fraction, arguments.trim_a, arguments.window)
            for ratio in model_bench.RATIOS for fraction in FRACTIONS]
    with Pool(arguments.jobs) as pool:
        results = pool.map(cold_start, jobs)

    print(f"trim constant A {arguments.trim_a}, search window {arguments.window} cycles")
    bandwidths = []
    failed = 0
    for entry, failures in results:
        model_bench.show_case(entry)
        failed += len(failures)
        if "bw_hz" in entry:
            bandwidths.append(entry["bw_hz"] / 1e6)
    if not bandwidths:
        sys.exit("no cold start gave a lock point")
    print(f"bandwidth from {min(bandwidths):.2f} to {max(bandwidths):.2f} MHz, {failed} case failures")


if __name__ == "__main__":
    main()

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACKS = ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns")


def run_period(out, period):
    """flow bench at one cnt period, with the figures it printed"""
    run = out / f"p{period:g}"
    run.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--run", str(run),
                             "--cnt-period", f"{period:g}"], capture_output=True, text=True, cwd=ROOT)
    (run / "bench.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    met = (result.returncode == 0 and all(name in figures for name in SLACKS + ("route_drc",))
           and figures["route_drc"] == 0 and all(figures[name] >= 0 for name in SLACKS))
    return {"period": period, "run": run, "figures": figures, "met": met, "exit": result.returncode}


def probes(results, low, high, count):
    """count periods in the bracket between the longest failure below the shortest pass and that pass"""
    passed = sorted(row["period"] for row in results if row["met"])
    failed = sorted(row["period"] for row in results if not row["met"])
    if not passed:
        top = max(failed)
        return [round(top + (high - top) * (index + 1) / (count + 1)) for index in range(count)]
    shortest = passed[0]
    below = [period for period in failed if period < shortest]
    bottom = below[-1] if below else low
    points = [round(bottom + (shortest - bottom) * (index + 1) / (count + 1)) for index in range(count)]
    done = {row["period"] for row in results}
    return sorted({point for point in points if point not in done and bottom < point < shortest})


def table(results):
    lines = ["| cnt period (ps) | setup slow (ns) | hold slow (ns) | setup fast (ns) | hold fast (ns) "
             "| route DRC | met | run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in sorted(results, key=lambda row: row["period"]):
        figures = row["figures"]
        cells = [f"{figures[name]:.3f}" if name in figures else "-" for name in SLACKS]
        drc = f"{figures['route_drc']:g}" if "route_drc" in figures else "-"
        met = "yes" if row["met"] else ("no" if row["exit"] == 0 else f"no (exit {row['exit']})")
        lines.append(f"| {row['period']:g} | " + " | ".join(cells) + f" | {drc} | {met} | "
                     f"{row['run'].relative_to(ROOT) if row['run'].is_relative_to(ROOT) else row['run']} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow" / "search")
    parser.add_argument("--periods", type=float, nargs="+", default=[120, 200, 333],
                        help="first round of cnt periods in ps")
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    out = args.out.resolve()
    low, high = min(args.periods), max(args.periods)
    results = []
    periods = sorted(set(args.periods))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for round_index in range(args.rounds):
            if not periods:
                break
            print(f"round {round_index + 1}: {', '.join(f'{period:g}' for period in periods)} ps", flush=True)
            results += list(pool.map(lambda period: run_period(out, period), periods))
            periods = probes(results, low, high, args.jobs)

    text = table(results)
    passed = sorted(row["period"] for row in results if row["met"])
    failed_above = [row["period"] for row in results if not row["met"] and passed and row["period"] > passed[0]]
    text += "\n\n"
    text += f"shortest cnt period met: {passed[0]:g} ps\n" if passed else "no cnt period met\n"
    if failed_above:
        text += f"not monotonic: {', '.join(f'{period:g}' for period in sorted(failed_above))} ps failed above it\n"
    (out / "table.md").write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow_measure import MeasurementError, clock_period_ns, metric, worst_slack_ns

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
# sign-off corners from the platform, whatever the flow was given
LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
PLACE = "asap7/ctrl/base"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise MeasurementError(f"no ORFS flow under FLOW_HOME ({home})")
    return Path(home)


def flow_variable(run, name):
    """value of one variable of the flow's make, as the flow sees it with this design"""
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={run}", f"print-{name}"],
        capture_output=True, text=True, timeout=120)
    prefix = f"{name}: "
    for line in result.stdout.splitlines():
        if line.startswith(prefix) and line[len(prefix):].split():
            return line[len(prefix):].split()
    raise MeasurementError(f"the flow's make gives no {name}: {result.stderr.strip()[-300:]}")


def run_flow(run, env):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run / folder, ignore_errors=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(run)], env=env, cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasurementError(f"the flow failed (exit {result.returncode}), see {run}/flow.log")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


def timing_script(results, libraries):
    lines = [f"read_db {results / '6_final.odb'}"]
    lines += [f"read_liberty {library}" for library in libraries]
    lines += [
        f"source {SDC}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        "puts \"== units\"",
        "report_units",
        "puts \"period cnt [get_property [get_clocks cnt] period]\"",
        "puts \"== setup\"",
        "report_checks -path_delay max -format slack_only",
        "puts \"== hold\"",
        "report_checks -path_delay min -format slack_only",
        "puts \"== paths\"",
        "report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}",
        "report_checks -path_delay min -group_path_count 1",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
    ]
    return "\n".join(lines) + "\n"


def measure_corner(run, results, corner, env):
    """worst setup and hold slack (ns) and cnt period (ns) with one corner's Liberty loaded"""
    script = run / f"timing_{corner}.tcl"
    log = run / f"timing_{corner}.log"
    script.write_text(timing_script(results, flow_variable(run, LIBRARIES[corner])))
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT,
                                timeout=1800)
    if result.returncode != 0:
        raise MeasurementError(f"timing at the {corner} corner failed (exit {result.returncode}), see {log}")
    text = log.read_text()
    return worst_slack_ns(text, "setup"), worst_slack_ns(text, "hold"), clock_period_ns(text, "cnt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run"))
    parser.add_argument("--cnt-period", type=float, help="cnt period in ps, in place of the SDC's")
    parser.add_argument("--measure-only", action="store_true", help="time a finished run again")
    args = parser.parse_args()

    run = args.run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if args.cnt_period is not None:
        env["CNT_PERIOD_PS"] = f"{args.cnt_period:g}"

    cpu = wall = None
    if not args.measure_only:
        cpu, wall = run_flow(run, env)

    results = run / "results" / PLACE
    logs = run / "logs" / PLACE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasurementError(f"the flow left no {results / name}")

    figures = {"route_drc": int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))}
    periods = []
    for corner in LIBRARIES:
        setup, hold, period = measure_corner(run, results, corner, env)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        periods.append(period)
    if len(set(periods)) != 1:
        raise MeasurementError(f"the corners read different cnt periods: {periods}")

    report = logs / "6_report.json"
    figures["area_um2"] = metric(report, "finish__design__instance__area__stdcell")
    figures["cells"] = int(metric(report, "finish__design__instance__count__stdcell"))
    figures["core_area_um2"] = metric(report, "finish__design__core__area")
    figures["utilization"] = metric(report, "finish__design__instance__utilization__stdcell")
    figures["cnt_period_ps"] = periods[0] * 1e3
    if cpu is not None:
        figures["flow_cpu_s"] = cpu
        figures["flow_wall_s"] = wall

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

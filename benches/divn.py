import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import divn_measure as measure  # noqa: E402
import ngspice  # noqa: E402
from waveform import MeasurementError, crossings  # noqa: E402

VRING = 0.55
SOURCE_OHMS = 1000.0
EDGE = 25e-12
STEP = "1p"

# lvlup input pair, 24 nmos fins at an estimated 0.5 fF each
LOAD_FF = 12.0

# ratio = 6 + NSEL, NSEL = 3 also gives 8
RATIOS = {0: 6, 1: 7, 2: 8, 3: 8}

# output periods judged in each case
PERIODS = 3

# fixed-frequency runs, input GHz and the NSEL codes run side by side
FIXED_RUNS = [(3.0, (0, 2, 3)), (2.0, (0, 1, 2)), (1.0, (0, 2))]

# ratio 7 uses both prescaler moduli, so the sweeps run it, starting with its 3.0 and 1.0 GHz cases
SWEEP_NSEL = 1
SWEEP_UP_GHZ = (3.0, 4.0, 5.0, 6.3, 8.0, 10.0)
SWEEP_DOWN_GHZ = (1.0, 0.5)
SETTLE_CYCLES = 2

# a later stage waits up to one period for its first output edge after settling, then holds a
# whole period, so it lasts two periods and a few cycles
STAGE_CYCLES = 2 * RATIOS[SWEEP_NSEL] + SETTLE_CYCLES + 2


def clock_edges(stages):
    """rising-edge times of a clock that runs each (GHz, cycles) stage in turn"""
    edges = []
    time = 100e-12
    for ghz, cycles in stages:
        period = 1e-9 / ghz
        for _ in range(cycles):
            edges.append((time, period))
            time += period
    return edges, time


def clock_source(stages):
    """piecewise-linear square wave with real edges through the source impedance"""
    edges, stop = clock_edges(stages)
    points = ["0 0"]
    for time, period in edges:
        points.append(f"{time:.5e} 0")
        points.append(f"{time + EDGE:.5e} {VRING:g}")
        points.append(f"{time + period / 2:.5e} {VRING:g}")
        points.append(f"{time + period / 2 + EDGE:.5e} 0")
    body = "\n".join("+ " + point for point in points)
    return (f"VCK CKS 0 PWL(\n{body}\n+ )\nRCK CKS CK {SOURCE_OHMS:g}\n"), stop


def instance(index, nsel, settings):
    """one divn on its own supply, started in the counter state that raises DIV at the first edge"""
    high = settings["vdd"]
    name = f"x{index}"
    precharged = " ".join(f"v({name}.{flop}.y)={VRING:g}" for flop in ("xpre1", "xpre2", "xcnt1", "xcnt2"))
    return "\n".join([
        f".ic v({name}.q1b)=0 v({name}.q2b)={VRING:g} v({name}.ab)=0 v({name}.xcnt2.qb)=0",
        f".ic {precharged}",
        f"VR{index} VRING{index} 0 {VRING:g}",
        f"VS1_{index} NSEL1_{index} 0 {high if nsel & 2 else 0:g}",
        f"VS0_{index} NSEL0_{index} 0 {high if nsel & 1 else 0:g}",
        f"X{index} VRING{index} 0 CK NSEL1_{index} NSEL0_{index} DIV{index} DIVB{index} divn",
        f"CD{index} DIV{index} 0 {{{LOAD_FF:g}f*cscale}}",
        f"CB{index} DIVB{index} 0 {{{LOAD_FF:g}f*cscale}}",
    ])


def simulate(name, stages, codes, settings):
    """transient from the preset state with uic, since the operating point of the floating
    dynamic nodes does not converge at ss_cold"""
    source, stop = clock_source(stages)
    vectors = " ".join(["v(CK)"] + [f"v(DIV{i}) i(VR{i})" for i in range(len(codes))])
    deck = "\n".join([
        f"* divn {name}",
        ngspice.preamble(levels=["divn"]),
        source,
        "\n".join(instance(i, code, settings) for i, code in enumerate(codes)),
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop:.5e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {vectors}",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, name)
    table = ngspice.read_table(ngspice.workdir() / f"{name}.txt")
    time = table["time"]
    clock = crossings(time, table["v(ck)"], VRING / 2, "rise")
    outputs = []
    for i in range(len(codes)):
        edges = crossings(time, table[f"v(div{i})"], VRING / 2, "rise")
        current = -table[f"i(vr{i})"]
        outputs.append((edges, current))
    return time, clock, outputs


def case_cycles(ratio):
    """input cycles that hold PERIODS whole output periods after the first output edge"""
    return PERIODS * ratio + SETTLE_CYCLES + 1


def fixed_run(ghz, codes, settings):
    cycles = max(case_cycles(RATIOS[code]) for code in codes)
    name = f"fixed_{ghz:g}ghz".replace(".", "p")
    time, clock, outputs = simulate(name, [(ghz, cycles)], codes, settings)
    cases, currents = [], []
    for code, (edges, current) in zip(codes, outputs):
        ratio = RATIOS[code]
        if edges.size < PERIODS + 1:
            raise MeasurementError(f"NSEL {code} at {ghz:g} GHz: {edges.size} DIV edges, "
                                   f"{PERIODS + 1} needed")
        counts = measure.cycles_per_period(clock, edges)
        cases.append((ratio, counts))
        currents.append(measure.average_current(time, current, edges[0], edges[-1]))
        report(ratio, code, ghz, counts, currents[-1])
    return cases, currents


def report(ratio, code, ghz, counts, current=None):
    text = f"ratio {ratio} (NSEL {code}) at {ghz:g} GHz: input cycles per period " + \
        " ".join(str(count) for count in counts)
    if current is not None:
        text += f", VRING current {current * 1e6:.1f} uA"
    print(text)


def sweep(direction, stages_ghz, settings):
    """ratio 7 case at the first stage, and the frequency limit over all stages"""
    ratio = RATIOS[SWEEP_NSEL]
    stages = [(stages_ghz[0], case_cycles(ratio))] + [(ghz, STAGE_CYCLES) for ghz in stages_ghz[1:]]
    time, clock, outputs = simulate(f"sweep_{direction}", stages, [SWEEP_NSEL], settings)
    edges, current = outputs[0]
    counts, frequencies = measure.judged_periods(clock, edges, SETTLE_CYCLES)
    first = np.abs(frequencies / 1e9 - stages_ghz[0]) < 0.01 * stages_ghz[0]
    if np.count_nonzero(first) < PERIODS:
        raise MeasurementError(f"sweep {direction}: {np.count_nonzero(first)} periods judged at "
                               f"{stages_ghz[0]:g} GHz, {PERIODS} needed")
    case = (ratio, counts[first])
    current = measure.average_current(time, current, edges[0], edges[PERIODS])
    report(ratio, SWEEP_NSEL, stages_ghz[0], case[1], current)
    for frequency, begin, stop in measure.stages(frequencies):
        print(f"sweep {direction} at {frequency / 1e9:.2f} GHz: input cycles per period "
              + " ".join(str(count) for count in counts[begin:stop]))
    judged = [round(frequency / 1e9, 2) for frequency, _, _ in measure.stages(frequencies)]
    for ghz in stages_ghz:
        if not any(abs(ghz - value) <= 0.01 * ghz for value in judged):
            print(f"sweep {direction} at {ghz:g} GHz: no whole output period")
    try:
        limit = measure.frequency_limit(frequencies, counts, ratio,
                                       [ghz * 1e9 for ghz in stages_ghz]) / 1e9
    except MeasurementError as exc:
        print(f"sweep {direction}: {exc}", file=sys.stderr)
        return None, case, current
    if abs(limit - stages_ghz[-1]) < 0.01 * stages_ghz[-1]:
        print(f"sweep {direction} counted right to its last stage, so the limit lies beyond it")
    return limit, case, current


def main():
    settings = ngspice.corner()
    start = ngspice.cpu_seconds()
    try:
        cases, currents = [], []
        for ghz, codes in FIXED_RUNS:
            run_cases, run_currents = fixed_run(ghz, codes, settings)
            cases += run_cases
            currents += run_currents
        f_max, case, current = sweep("up", SWEEP_UP_GHZ, settings)
        cases.append(case)
        currents.append(current)
        f_min, case, current = sweep("down", SWEEP_DOWN_GHZ, settings)
        cases.append(case)
        currents.append(current)
        error = measure.ratio_error(cases)
    except (ngspice.SimulationError, MeasurementError) as exc:
        print(f"divn bench failed: {exc}", file=sys.stderr)
        print(f"cpu time: {ngspice.cpu_seconds() - start:.0f} s")
        return 1
    print(f"divn_ratio_error = {error:d}")
    for name, limit in (("divn_f_max_ghz", f_max), ("divn_f_min_ghz", f_min)):
        if limit is not None:
            print(f"{name} = {limit:.2f}")
    print(f"divn_current_ua = {max(currents) * 1e6:.1f}")
    print(f"cpu time: {ngspice.cpu_seconds() - start:.0f} s")
    if f_max is None or f_min is None:
        print("divn bench failed: a sweep missed its ratio at its first stage", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

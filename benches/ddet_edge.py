import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from ddet_seeds import PROBE_OPTIONS, PROBE_READ, REF_EDGE, REF_PERIOD, TRAN_OPTIONS, TRAN_STEP, levels, \
    probe_deck, run, search_code, search_control, search_lines  # noqa: E402
from divider_measure import falling_edges, full_swing_edges  # noqa: E402
from waveform import MeasurementError  # noqa: E402

LEVELS = ["ddet"]

VRING = 0.55
SOURCE_OHMS = 200.0
LOAD_FF = 20.0
PERIOD = 500e-12
EDGE = 25e-12
DELAY = 100e-12
CODES = 64
TARGETS_PCT = (50.25, 49.75)

# one-buffer runs: every buffer of a run at its own code, started from zero, measured over the
# last whole output period
FIRST_CODES = (0, 21, 42, 63)
BUFFER_STOP = 1.2e-9
BUFFER_STEP = 1e-12
SEARCH_RUNS = 4

# the filters as drawn in ddet: 73 k into 1 pF, then 100 k into 100 fF
FIRST_OHMS, FIRST_FARADS = 73e3, 1e-12
SECOND_OHMS, SECOND_FARADS = 100e3, 100e-15

# the whole detector: CKI and CKQ at the code above 50%, CKIB and CKQB at the code below. Each
# selected output has a run of its own, because sig carries charge from the output selected
# before and took 10 ns to give it back (0.3 mV at first), where the logic waits 160 REF periods
# after a select; CHOP moves 1.5 ns before the second REF edge
SELECTED = ("cki", "ckib")
SELECT = {"cki": (0, 0), "ckib": (0, 1), "ckq": (1, 0), "ckqb": (1, 1)}
SHIFT = {"cki": 0.0, "ckq": PERIOD / 4, "ckib": PERIOD / 2, "ckqb": 3 * PERIOD / 4}
FIRST_EDGE = 0.5e-9
SWITCH_AFTER = 2.5e-9
DETECTOR_STEP = 2e-12


def duty_and_mean(time, value, supply, period=PERIOD):
    """duty at mid-rail and mean over VDD, both in percent, over the last whole period"""
    level = supply / 2
    margin = 0.25 * supply
    rises = full_swing_edges(time, value, level, margin)
    falls = falling_edges(time, value, level, margin)
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} full rising edges, two are needed")
    start, stop = rises[-2], rises[-1]
    if abs((stop - start) / period - 1) > 0.01:
        raise MeasurementError(f"the output period is {(stop - start) * 1e12:.1f} ps, not "
                               f"{period * 1e12:.1f} ps")
    inside = falls[(falls > start) & (falls < stop)]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} falling edges in the last period")
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, time, value)
    mean = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start)
    return 100 * (inside[0] - start) / (stop - start), 100 * mean / supply


def filter_start(time, value, period, at, rscale=1.0, cscale=1.0, points=4096):
    """departure from their mean of both filter nodes at time at, in the periodic steady state of
    the filter driven by the last whole period of the waveform"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = time[-1]
    start = stop - period
    if start < time[0]:
        raise MeasurementError("the waveform is shorter than one period")
    grid = start + np.arange(points) * period / points
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / points
    s = 2j * np.pi * np.arange(spectrum.size) / period
    s[0] = 1e-30
    second = 1 / (s * SECOND_FARADS * cscale)
    first = 1 / (s * FIRST_FARADS * cscale + 1 / (SECOND_OHMS * rscale + second))
    to_first = first / (FIRST_OHMS * rscale + first)
    to_second = to_first * second / (SECOND_OHMS * rscale + second)
    phase = np.exp(s * (at - start))
    phase[0] = 0
    return tuple(float(2 * np.sum((spectrum * gain * phase)[1:]).real) for gain in (to_first, to_second))


def bracket(measured, target):
    """the measured codes on both sides of the target duty, which falls with the code"""
    codes = sorted(measured)
    for low, high in zip(codes[:-1], codes[1:]):
        if measured[low] >= target >= measured[high]:
            return low, high
    raise MeasurementError(f"{target}% lies outside the duty of the codes tried "
                           f"({measured[codes[-1]]:.3f} to {measured[codes[0]]:.3f}%)")


def next_codes(measured, target):
    """codes to try next towards the code nearest the target, none when it is known"""
    low, high = bracket(measured, target)
    if high - low == 1:
        return []
    fraction = (measured[low] - target) / (measured[low] - measured[high])
    guess = low + fraction * (high - low)
    return sorted({int(np.clip(np.floor(guess), low + 1, high - 1)),
                   int(np.clip(np.floor(guess) + 1, low + 1, high - 1))})


def nearest_code(measured, target):
    low, high = bracket(measured, target)
    if high - low != 1:
        raise MeasurementError(f"codes {low} and {high} around {target}% are not adjacent")
    return low if measured[low] - target <= target - measured[high] else high


def wrong_decisions(decisions, expected):
    """count of decisions that differ from the expected ones, refusing a missing decision"""
    if len(decisions) != len(expected) or not decisions:
        raise MeasurementError(f"{len(decisions)} decisions for {len(expected)} expected")
    return sum(int(found != wanted) for found, wanted in zip(decisions, expected))


def clock_sources(delays):
    """2.0 GHz clocks on the ring rail, each true and complement through the source impedance"""
    lines = []
    for index, delay in enumerate(delays):
        lines += [f"VP{index} p{index} 0 PULSE(0 {VRING:g} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                  f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
                  f"VN{index} n{index} 0 PULSE({VRING:g} 0 {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                  f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"]
    return lines


def code_nets(code):
    return " ".join("VDD" if bit else "0" for bit in ngspice.bits(code, ngspice.DCC_BITS))


def buffers_deck(settings, codes):
    """one lvlup_dcc for each code, each on its own clock and load, nominal devices"""
    lines = [f"* lvlup_dcc at codes {' '.join(str(code) for code in codes)}", ngspice.preamble(LEVELS),
             f"VR VRING 0 {VRING:g}", f"VD VDD 0 {settings['vdd']:g}"]
    lines += clock_sources([DELAY] * len(codes))
    outputs = []
    for index, code in enumerate(codes):
        lines += [f"RP{index} p{index} in{index} {SOURCE_OHMS:g}",
                  f"RN{index} n{index} inb{index} {SOURCE_OHMS:g}",
                  f"XB{index} VRING VDD 0 in{index} inb{index} {code_nets(code)} out{index} lvlup_dcc",
                  f"CL{index} out{index} 0 {LOAD_FF:g}f"]
        outputs.append(f"v(out{index})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {BUFFER_STEP:.4e} {BUFFER_STOP:.4e} 0 {BUFFER_STEP:.4e} uic",
              f"wrdata buffers.txt {' '.join(outputs)}", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffers(settings, codes, name):
    """duty, mean and both filter starts of one output at each code"""
    ngspice.run(buffers_deck(settings, codes), name)
    table = ngspice.read_table(ngspice.workdir() / "buffers.txt")
    result = {}
    for index, code in enumerate(codes):
        value = table[f"v(out{index})"]
        duty, mean = duty_and_mean(table["time"], value, settings["vdd"])
        result[code] = {"duty": duty, "mean": mean, "time": table["time"], "value": value}
    return result


def search(settings):
    """the codes nearest each target duty, bisecting over codes a few buffers a run"""
    measured = buffers(settings, FIRST_CODES, "buffers_0")
    for run in range(1, SEARCH_RUNS + 1):
        duties = {code: entry["duty"] for code, entry in measured.items()}
        wanted = sorted({code for target in TARGETS_PCT for code in next_codes(duties, target)})
        if not wanted:
            return measured, [nearest_code(duties, target) for target in TARGETS_PCT]
        if run == SEARCH_RUNS:
            break
        measured.update(buffers(settings, wanted, f"buffers_{run}"))
    raise MeasurementError(f"the code search did not end within {SEARCH_RUNS} runs")


def detector(extra=""):
    return (f"Xd VDD 0 CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 "
            f"TRIM1 TRIM0 EN CMP ddet{extra}\nCcmp CMP 0 1f")


def trim_sources(code, supply):
    return "\n".join(f"Vtrim{bit} TRIM{bit} 0 {level:g}"
                     for bit, level in ngspice.bit_levels(code, 7, supply).items())


def null_trim(settings):
    """the trim that the logic's null search sets on the nominal comparator, and both searches

    Both inputs sit at VDD/2 as ZERO puts the reference on both. The whole detector's operating
    point did not converge at ss_cold within 500 iterations, while the comparator's alone does.
    """
    stages = [search_control(settings["vdd"], stage, chop) for chop, stage in enumerate(("low", "high"))]
    deck = probe_deck(settings, ngspice.preamble(LEVELS), stages, "nominal null search", mismatch=0)
    text = run(deck, "null")
    found = []
    for chop, stage in enumerate(("low", "high")):
        trials, cmp = search_lines(text, stage)
        found.append(search_code(trials, levels(cmp, settings["vdd"]), chop))
    return (found[0] + found[1] + 1) >> 1, found


def schedule(name):
    """the REF edge of each case of a run on one output, CHOP low and then high"""
    return [(FIRST_EDGE + chop * REF_PERIOD, (name, chop)) for chop in (0, 1)]


def step_source(name, node, values, supply):
    """a control held at values[i] through case i, switching while REF is low"""
    points = [f"0 {supply * values[0]:g}"]
    for index in range(1, len(values)):
        at = FIRST_EDGE + (index - 1) * REF_PERIOD + SWITCH_AFTER
        points += [f"{at:.4e} {supply * values[index - 1]:g}", f"{at + REF_EDGE:.4e} {supply * values[index]:g}"]
    return f"{name} {node} 0 PWL({' '.join(points)})"


def detector_deck(settings, codes, trim, starts, selected):
    """the whole detector on four lvlup_dcc, the filters started on their periodic state"""
    supply = settings["vdd"]
    code_of = {"cki": codes[0], "ckq": codes[0], "ckib": codes[1], "ckqb": codes[1]}
    judged = schedule(selected)
    stop = judged[-1][0] + PROBE_READ + REF_EDGE
    lines = [f"* ddet driven by four lvlup_dcc at codes {codes[0]} and {codes[1]}, {selected.upper()} selected",
             ngspice.preamble(LEVELS),
             f"VR VRING 0 {VRING:g}", f"Vdd VDD 0 {supply:g}", f"Ven EN 0 {supply:g}", "Vzero ZERO 0 0",
             trim_sources(trim, supply),
             f"Vref REF 0 PULSE(0 {supply:g} {FIRST_EDGE:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
             f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
             f"Vsel1 SEL1 0 {supply * SELECT[selected][0]:g}", f"Vsel0 SEL0 0 {supply * SELECT[selected][1]:g}",
             step_source("Vchop", "CHOP", [chop for _, (_, chop) in judged], supply)]

    # quadrature clocks: I, Q and their complements, each buffer through its own resistors
    lines += clock_sources([DELAY, DELAY + PERIOD / 4])
    pairs = {"cki": ("p0", "n0"), "ckib": ("n0", "p0"), "ckq": ("p1", "n1"), "ckqb": ("n1", "p1")}
    for name, (true, complement) in pairs.items():
        lines += [f"RT{name} {true} {name}in {SOURCE_OHMS:g}", f"RC{name} {complement} {name}inb {SOURCE_OHMS:g}",
                  f"X{name} VRING VDD 0 {name}in {name}inb {code_nets(code_of[name])} {name.upper()} lvlup_dcc",
                  f"CL{name} {name.upper()} 0 {LOAD_FF:g}f"]
    lines.append(detector())

    # filters on their periodic state at t = 0, the reference at its mean
    initial = []
    nodes = {"cki": ("fi1", "fi2"), "ckib": ("fib1", "fib2"), "ckq": ("fq1", "fq2"), "ckqb": ("fqb1", "fqb2")}
    for name, (first, second) in nodes.items():
        mean, (first_start, second_start) = starts[name]
        initial.append(f"v(xd.{first})={mean + first_start:.6e} v(xd.{second})={mean + second_start:.6e}")
    initial.append(f"v(xd.tap)={supply / 2:.6e} v(xd.fr2)={supply / 2:.6e}")
    lines += [f".ic {entry}" for entry in initial]

    # gmin stepping met a singular matrix at a varactor's inner node of a buffer, source stepping
    # does not
    lines += [PROBE_OPTIONS, ".control", TRAN_OPTIONS, f"tran {TRAN_STEP} {stop:.4e} 0 {DETECTOR_STEP:.4e}"]
    for index, (edge, _) in enumerate(judged):
        lines.append(f"meas tran decision{index} find v(CMP) at={edge + PROBE_READ:.4e}")
        lines.append(f"meas tran difference{index} find v(xd.sig) at={edge:.4e}")
        lines.append(f"meas tran reference{index} find v(xd.refs) at={edge:.4e}")
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", judged


def main():
    settings = ngspice.corner()
    started = ngspice.cpu_seconds()
    supply = settings["vdd"]

    measured, codes = search(settings)
    search_cpu = ngspice.cpu_seconds() - started
    for target, code in zip(TARGETS_PCT, codes):
        entry = measured[code]
        print(f"code {code} for {target}%: duty at mid-rail {entry['duty']:.3f}%, mean "
              f"{entry['mean']:.3f}% of VDD, mean less duty {entry['mean'] - entry['duty']:+.3f}%")
    print(f"codes tried: " + ", ".join(f"{code} {measured[code]['duty']:.3f}%" for code in sorted(measured)))
    print(f"edge_duty_high_pct = {measured[codes[0]]['duty']:.3f}")
    print(f"edge_mean_high_pct = {measured[codes[0]]['mean']:.3f}")
    print(f"edge_duty_low_pct = {measured[codes[1]]['duty']:.3f}")
    print(f"edge_mean_low_pct = {measured[codes[1]]['mean']:.3f}")

    trim, found = null_trim(settings)
    print(f"nominal null: searches end on {found[0]} (CHOP low) and {found[1]} (CHOP high), trim {trim}")

    starts = {}
    for name, index in (("cki", 0), ("ckq", 0), ("ckib", 1), ("ckqb", 1)):
        entry = measured[codes[index]]
        starts[name] = (entry["mean"] / 100 * supply,
                        filter_start(entry["time"], entry["value"], PERIOD, -SHIFT[name],
                                     settings["rscale"], settings["cscale"]))
    decisions, expected = [], []
    for selected in SELECTED:
        deck, judged = detector_deck(settings, codes, trim, starts, selected)
        values = ngspice.measures(run(deck, f"detector_{selected}"))
        for index, (edge, (name, chop)) in enumerate(judged):
            keys = [f"decision{index}", f"difference{index}", f"reference{index}"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise MeasurementError(f"measures {', '.join(missing)} missing from the run on {name.upper()}")
            decision = int(levels([values[keys[0]]], supply)[0])
            wanted = 1 if name in ("cki", "ckq") else 0
            decisions.append(decision)
            expected.append(wanted)
            print(f"{name.upper()} at code {codes[0 if wanted else 1]}, CHOP {'high' if chop else 'low'}, "
                  f"REF edge at {edge * 1e9:.1f} ns: sig minus refs "
                  f"{(values[keys[1]] - values[keys[2]]) * 1e3:+.3f} mV, CMP {decision} "
                  f"({'right' if decision == wanted else 'wrong'})")
    print(f"edge_decisions_wrong = {wrong_decisions(decisions, expected)}")
    print(f"cpu time: {ngspice.cpu_seconds() - started:.0f} s, of which the code search {search_cpu:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"ddet_edge: {error}", file=sys.stderr)
        print(f"cpu time: {ngspice.cpu_seconds():.0f} s")
        sys.exit(1)

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import divider_measure as measure  # noqa: E402
import ngspice  # noqa: E402
from model import divider_range as prediction  # noqa: E402
from model.cosim import CosimError, build, simulate  # noqa: E402
from model.duty_detector import DetectorError, load_figures  # noqa: E402
from waveform import MeasurementError, crossings, frequency  # noqa: E402

VRING = 0.55
SOURCE_OHMS = 200.0
LOAD_FF = 20.0
LOGIC_LOAD_FF = 2.0
PHASE_LOAD_FF = 3.5
SEEDS = range(1, 21)

# range search in GHz, bisected in log frequency until the edge is known to within 2%
SEARCH_FLOOR = 0.25
SEARCH_CEILING = 50.0
RESOLUTION = 0.02

# the bottom lies at 0.08 GHz or below, and a run near it took up to 270 s, so the floor sits at
# 0.25 GHz, 12 times under the 3.0 GHz of its row, and is tried straight after the start. Where it
# divides there, f_min is the floor and an upper bound. Where it fails, the bottom is searched to
# 15%, and f_min is still a frequency that divides.
LOW_RESOLUTION = 0.15
LOW_NEAR = 16.0

# input cycles per range run, and the longest time step, a share of the input period up to 10 ps
# the run goes on for a cycle after the window, so that an output edge late in the window is
# complete and counts as a full swing
SETTLE_CYCLES = 2
WINDOW_CYCLES = 8
TAIL_CYCLES = 1
STEPS_PER_CYCLE = 250
LONGEST_STEP = 10e-12

# ngspice stops with a time step too small where a held latch flips after a long step, so such a
# run is repeated with the step halved, down to 1 ps
SHORTEST_STEP = 1e-12

# clock edges are a sixth of the period, but no slower than the ring's own at 4 GHz, because
# a slow edge holds both latches half open and ngspice stopped on it at 50 MHz
LONGEST_EDGE = 42e-12

# ring tuning for the quadrature run
QUAD_INPUT_GHZ = 4.0
TUNE_TOLERANCE_GHZ = 0.01
TUNE_LIMIT = 0.01
VCTRL_MID = 0.325
VCTRL_LIMITS = (0.15, 0.50)
TUNE_RUN = 0.9e-9
TUNE_START = 0.2e-9

# quadrature run, settling and measuring window, and the longest time step
# against a 1 ps step, 2 ps moved each seed's worst error by under 0.01 degree at tt, and the ring
# runs 0.1% faster. div2's outputs took up to 0.65 ns to settle from the initial conditions at
# ss_hot (seed 10), and a buffer that ignored a half-swing glitch before then left no whole pulse
# in a window that started at 0.5 ns, so the window starts at 0.8 ns.
QUAD_SETTLE = 0.8e-9
QUAD_WINDOW = 1.5e-9
QUAD_STEP = 2e-12
OUTPUTS = ("cki", "ckq", "ckib", "ckqb")
PHASES = ("I", "IB", "Q", "QB")

# duty-cycle adjuster: the code sweep on one buffer, and per seed the full path at two more codes
# in one run, the code stepping between two windows. A window of 1.6 output periods always holds
# one whole pulse, and the code settles in far less than the gap, since it only moves varactors.
# The run goes on for half a period after the second window, so that the cycle about a pulse at
# its end, whose mean over VDD the detector sees, is whole.
# Against a 0.5 ps step, the sweep's 1 ps step moved each code's high time by at most 0.01 ps at tt.
CODES = 64
SWEEP_STEP = 1e-12
SWEEP_STOP = 1.6e-9
STEP_CODES = (32, 63)
STEP_WINDOW = 0.8e-9
STEP_GAP = 0.1e-9
STEP_EDGE = 20e-12
OUTPUT_PERIOD = 0.5e-9
RESIDUAL_PS = 0.5

# sig minus refs at 50% duty on CKI, CKIB, CKQ and CKQB in uV, from the ddet bench on nominal
# devices (doc/dcc.md, ddet results): tt is the run of 7a794cc, ff_hot of 9c2a230, ss_hot of the deck
# of 57dc927, and ss_cold and ff_cold of that deck with itl1 and the power run's start fixed. ss_cold
# takes the sig minus refs of ss_hot, which are the larger. The comparator's own figures come from
# each seed's run of the comparator and its trim (benches/ddet_seeds.py).
DETECTOR = {
    "tt": (59, 14, 14, 9),
    "ss_hot": (91, 37, 37, 32),
    "ss_cold": (91, 37, 37, 32),
    "ff_hot": (58, 13, 14, 4),
    "ff_cold": (39, 4, 4, -5),
}
DETECTOR_OUTPUTS = ("cki", "ckib", "ckq", "ckqb")
COMPARATOR_WORKERS = 2
NOISE_MV = 0.2
FILTER_TAU = 91e-9
REFERENCE_TAU = 260e-9
REF_PERIOD = 4e-9


def supplies(settings):
    return "\n".join([
        f".param vring={VRING:g}",
        "VR VRING 0 {vring}",
        "VRN VRINGN 0 {vring}",
        f"VD VDD 0 {settings['vdd']:g}",
    ])


def loads(light=False, codes=None):
    """the loads that div2 drives in the loop, with divn on its own copy of the rail

    A light load puts the divn clock load copy on I in place of divn, and holds the divided
    inputs of the DIV buffer still. codes are the nets of the four duty-cycle codes, all 0 when
    None.
    """
    if light:
        lines = ["XCI VRING 0 I ckload", "VDR DIVR 0 0", "VDRB DIVRB 0 {vring}"]
    else:
        lines = ["XN VRINGN 0 I 0 0 DIVR DIVRB divn"]
    lines.append(f"XO VRING VDD 0 I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV {codes or ngspice.code_nets()} outputs")
    lines += [f"CL{name} {name} 0 {LOAD_FF:g}f" for name in ("CKI", "CKIB", "CKQ", "CKQB")]
    lines += [f"CL{name} {name} 0 {LOGIC_LOAD_FF:g}f" for name in ("CNT", "DIV")]
    return "\n".join(lines)


def pulse_clock(ghz):
    period = 1e-9 / ghz
    edge = min(period / 6, LONGEST_EDGE)
    return "\n".join([
        "* clock with real edges through the source impedance",
        f"VP SP 0 PULSE(0 {{vring}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        f"VN SN 0 PULSE({{vring}} 0 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        f"RP SP CKP {SOURCE_OHMS:g}",
        f"RN SN CKN {SOURCE_OHMS:g}",
    ])


def ring_clock(settings, band, vctrl):
    lines = ["* transistor ring as the clock", f"VC VCTRL 0 {vctrl:.5f}"]
    for bit in range(5):
        level = settings["vdd"] if (band >> bit) & 1 else 0.0
        lines.append(f"VB{bit} BAND{bit} 0 {level:g}")
    lines.append("XR VRING 0 VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKP CKN ring")
    return "\n".join(lines)


def circuit(settings, preamble, clock, phase_loads=None):
    return f"""{preamble}
{supplies(settings)}

{clock}

XD VRING 0 CKP CKN I IB Q QB div2
{phase_loads or loads()}
.ic v(CKP)={{vring}} v(CKN)=0 v(I)={{vring}} v(IB)=0 v(Q)=0 v(QB)={{vring}}
"""


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the measure {name} is missing from the log")
    return float(match.group(1))


# range
def range_deck(settings, ghz, light=False, step=None):
    period = 1e-9 / ghz
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    step = step or min(period / STEPS_PER_CYCLE, LONGEST_STEP)
    levels = ["div2", "outputs"] if light else ["div2", "divn", "outputs"]
    return f"""* divide-by-two range at {ghz:.4g} GHz{', light' if light else ''}
{circuit(settings, ngspice.preamble(levels=levels), pulse_clock(ghz), loads(light))}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop + TAIL_CYCLES * period:.4e} 0 {step:.4e} uic
let ck = v(ckp) - v(ckn)
let di = v(i) - v(ib)
let dq = v(q) - v(qb)
wrdata range.txt ck di dq v(cki) v(ckq)
meas tran iring avg i(vr) from={start:.4e} to={stop:.4e}
meas tran ivdd avg i(vd) from={start:.4e} to={stop:.4e}
echo DONE
.endc
.end
"""


def light_loads():
    return "\n".join(f"CL{name} {name} 0 {{{PHASE_LOAD_FF:g}f*cscale}}" for name in PHASES)


def gate_loads(nodes):
    """three buffer input devices, a divn clock load and the wire on each node, as in the loop"""
    fins = 24
    device = (f"nmos_lvt l=20n nfin={fins} asej={{{fins}*7.29e-16}} adej={{{fins}*7.29e-16}} "
              f"psej={{{fins}*54e-9}} pdej={{{fins}*54e-9}}")
    lines = [f"Nload{node}{index} 0 {node} 0 0 {device}" for node in nodes for index in range(3)]
    lines += [f"Cw{node} {node} 0 {{cwire*cscale}}" for node in nodes]
    lines += [f"XC{node} VRING 0 {node} ckload" for node in nodes]
    return "\n".join(lines)


def divides(settings, ghz, info=None, folder=None, light=False):
    """True when div2 and its buffers divide a pulse clock of ghz by two

    A light run has a copy of the divn clock load in place of divn, at about 60% of the cost.
    """
    folder = Path(folder) if folder else ngspice.workdir()
    name = f"range_{ghz * 1e6:.0f}khz{'_light' if light else ''}"
    step = min(1e-9 / ghz / STEPS_PER_CYCLE, LONGEST_STEP)
    while True:
        try:
            log = ngspice.run(range_deck(settings, ghz, light, step), name, folder)
            break
        except ngspice.SimulationError:
            record = folder / f"{name}.log"
            stopped = record.is_file() and "timestep too small" in record.read_text().lower()
            if not stopped or step / 2 < SHORTEST_STEP * 0.999:
                raise
            step /= 2
            print(f"range {ghz:.4g} GHz: time step too small, run again with at most "
                  f"{step * 1e12:.3g} ps", file=sys.stderr)
    table = ngspice.read_table(folder / "range.txt")
    period = 1e-9 / ghz
    start = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    clock = crossings(table["time"], table["ck"], 0.0, "rise")
    vdd = settings["vdd"]
    trains = {
        "i": measure.full_swing_edges(table["time"], table["di"], 0.0, 0.25 * VRING),
        "q": measure.full_swing_edges(table["time"], table["dq"], 0.0, 0.25 * VRING),
        "cki": measure.full_swing_edges(table["time"], table["v(cki)"], vdd / 2, 0.25 * vdd),
        "ckq": measure.full_swing_edges(table["time"], table["v(ckq)"], vdd / 2, 0.25 * vdd),
    }
    good = all(measure.divides_by_two(clock, edges, start, stop) for edges in trains.values())
    if good:
        # Q must follow I by about a quarter of the output period
        phase = measure.phase_after(trains["cki"], trains["ckq"], 2 * period)
        good = abs(phase - 90.0) < 45.0
    if info is not None:
        info["iring"] = -measured(log, "iring")
        info["ivdd"] = -measured(log, "ivdd")
    print(f"range {ghz:.4g} GHz{' light' if light else ''} {'divides' if good else 'fails'}",
          file=sys.stderr)
    return good


def divider_range(settings, folder=None, light=False, start=QUAD_INPUT_GHZ, floor=SEARCH_FLOOR,
                  ceiling=SEARCH_CEILING, resolution=RESOLUTION, near=2.0, low_resolution=None,
                  low_near=None):
    """lowest and highest input that divides, each with a flag that is set where it is only a bound

    The bottom is searched with low_resolution and low_near where they are given, and otherwise
    as the top.
    """
    info = {}
    found = {}

    # each frequency is simulated once, since both searches start from the same run
    def passes(ghz):
        if ghz not in found:
            found[ghz] = divides(settings, ghz, info if not found else None, folder, light)
        return found[ghz]

    if not passes(start):
        raise MeasurementError(f"the divider fails at {start:g} GHz, where the search starts")
    high, high_bound = measure.range_edge(passes, start, ceiling, resolution, near)
    low, low_bound = measure.range_edge(passes, start, floor, low_resolution or resolution, low_near or near)
    return {"low": low, "low_bound": low_bound, "high": high, "high_bound": high_bound,
            "runs": len(found), **info}


# latch time constants
def time_constants(settings, folder=None):
    """sampling and holding time constants of one latch, as node capacitance over conductance

    Each output node is driven by a source in the state that the equation assumes, loaded as Q
    is in the loop, and its admittance gives C at 1 GHz and R at low frequency. tau_hold_loop is
    the holding constant in the state that the loop gives, where the other latch is sampling and
    so drives the inputs against the held output, with the ratioed levels of a sampling latch.
    Its R is the held level over the leakage current, since that current and not the
    small-signal conductance at the full level sets the droop.
    """
    cases = {
        "tau_sample_rise": ("vq", 0.0, 0.0, VRING / 2, VRING, "1e6"),
        "tau_sample_fall": ("vqb", 0.0, VRING, 0.0, VRING / 2, "1e6"),
        "tau_hold": ("vq", VRING, VRING, VRING, 0.0, "1e3"),
    }
    control = []
    for index, (name, (source, ck, d, q, qb, low)) in enumerate(cases.items()):
        control += [
            f"alter vck dc = {ck:g}", f"alter vdata dc = {d:g}", f"alter vdatab dc = {VRING - d:g}",
            f"alter vq dc = {q:g}", f"alter vqb dc = {qb:g}",
            f"alter vq acmag = {1 if source == 'vq' else 0}",
            f"alter vqb acmag = {1 if source == 'vqb' else 0}",
            f"ac lin 1 {low} {low}",
            f"let {name}_r = 1 / real(-i({source}))",
            "ac lin 1 1e9 1e9",
            f"let {name}_c = imag(-i({source})) / (2 * pi * 1e9)",
            f"print {name}_c",
            f"let {name} = {name}_c * ac{2 * index + 1}.{name}_r",
            f"print {name}",
        ]

    # held output against the sampled levels of the other latch
    control += [
        "op",
        "let hold_low = v(sqb)",
        "let hold_high = v(sq)",
        "print hold_low hold_high",
        f"alter vck dc = {VRING:g}", f"alter vq dc = {VRING:g}", "alter vqb dc = 0",
        "alter vdata dc = $&hold_low", "alter vdatab dc = $&hold_high",
        "op",
        "let hold_leak = -i(vq)",
        "print hold_leak",
        f"let tau_hold_loop = ac{2 * len(cases)}.tau_hold_c * {VRING:g} / hold_leak",
        "print tau_hold_loop",
    ]
    loads_on = gate_loads(("Q", "QB"))
    deck = f"""* latch time constants
{ngspice.preamble(levels=["div2", "outputs"])}
{supplies(settings)}
VCK CK 0 0
VDATA D 0 0
VDATAB DB 0 0
VQ Q 0 0 AC 1
VQB QB 0 0 AC 0
XL VRING 0 CK D DB Q QB dlatch
{loads_on}
XS VRING 0 0 VRING 0 SQ SQB dlatch

.control
{chr(10).join(control)}
echo DONE
.endc
.end
"""
    log = ngspice.run(deck, "time_constants", folder)
    values = {name: measured(log, name) for name in list(cases) + ["tau_hold_loop", "hold_low",
                                                                     "hold_high", "hold_leak"]}
    if not values["hold_leak"] > 0:
        raise MeasurementError(f"the held output leaks {values['hold_leak']:.3g} A, not downwards")
    return values


# buffer delay
def buffer_delay(settings):
    """lvlup delay from IN crossing mid-rail to OUT crossing VDD/2, into the spine load"""
    vdd = settings["vdd"]
    deck = f"""* buffer delay
{ngspice.preamble()}
{supplies(settings)}
VP SP 0 PULSE(0 {{vring}} 100p 25p 25p 225p 500p)
VN SN 0 PULSE({{vring}} 0 100p 25p 25p 225p 500p)
RP SP IN {SOURCE_OHMS:g}
RN SN INB {SOURCE_OHMS:g}
XB VRING VDD 0 IN INB OUT lvlup
CL OUT 0 {LOAD_FF:g}f
.control
tran 1p 1.6n
meas tran buffer_rise TRIG v(in) VAL={VRING / 2:g} RISE=2 TARG v(out) VAL={vdd / 2:g} RISE=2
meas tran buffer_fall TRIG v(in) VAL={VRING / 2:g} FALL=2 TARG v(out) VAL={vdd / 2:g} FALL=2
meas tran buffer_vdd avg i(vd) from=0.6n to=1.6n
echo DONE
.endc
.end
"""
    log = ngspice.run(deck, "buffer_delay")
    return {name: measured(log, name) for name in ("buffer_rise", "buffer_fall", "buffer_vdd")}


# ring tuning
def ring_ghz(settings, band, vctrl, light=False):
    """ring frequency with div2 on its outputs

    A light run puts lumped capacitors in place of the buffers and divn on the phases. It is
    about 0.3% fast and a third of the cost, so it serves the band search only.
    """
    levels = ["ring", "div2"] if light else ["ring", "div2", "divn", "outputs"]
    phase_loads = light_loads() if light else None
    deck = f"""* ring at band {band}, VCTRL {vctrl:.4f} V
{circuit(settings, ngspice.preamble(levels=levels), ring_clock(settings, band, vctrl), phase_loads)}
.control
set wr_singlescale
set wr_vecnames
tran 1p {TUNE_RUN:.4e} uic
let ck = v(ckp) - v(ckn)
wrdata tune.txt ck
echo DONE
.endc
.end
"""
    ngspice.run(deck, "tune")
    table = ngspice.read_table(ngspice.workdir() / "tune.txt")
    ghz = frequency(table["time"], table["ck"], 0.0, start=TUNE_START, least=1) / 1e9
    print(f"ring band {band} VCTRL {vctrl:.4f} V{' light' if light else ''}: {ghz:.4f} GHz",
          file=sys.stderr)
    return ghz


def tune_ring(settings, target):
    """band nearest the target at mid VCTRL, then VCTRL by secant steps"""
    low, high = 0, 31
    found = {}
    while low < high:
        band = (low + high) // 2
        found[band] = ring_ghz(settings, band, VCTRL_MID, light=True)
        if found[band] < target:
            low = band + 1
        else:
            high = band
    band = low
    if band not in found:
        found[band] = ring_ghz(settings, band, VCTRL_MID, light=True)
    if band > 0 and found[band] > target:
        if band - 1 not in found:
            found[band - 1] = ring_ghz(settings, band - 1, VCTRL_MID, light=True)
        if target - found[band - 1] < found[band] - target:
            band -= 1

    points = [(VCTRL_MID, ring_ghz(settings, band, VCTRL_MID))]
    step = 0.05 if points[0][1] < target else -0.05
    vctrl = float(np.clip(VCTRL_MID + step, *VCTRL_LIMITS))
    points.append((vctrl, ring_ghz(settings, band, vctrl)))
    for _ in range(4):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target) <= TUNE_TOLERANCE_GHZ:
            break
        if f1 == f0:
            raise MeasurementError(f"the ring does not move with VCTRL in band {band}")
        vctrl = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), *VCTRL_LIMITS))
        if any(np.isclose(vctrl, point[0]) for point in points):
            break
        points.append((vctrl, ring_ghz(settings, band, vctrl)))
    vctrl, ghz = min(points, key=lambda point: abs(point[1] - target))
    if abs(ghz - target) > TUNE_LIMIT * target:
        raise MeasurementError(f"the ring reaches {ghz:.3f} GHz at best in band {band} with VCTRL "
                               f"{vctrl:.3f} V, short of {target} GHz")
    return band, vctrl, ghz


# quadrature
def seeded_preamble(seed, levels):
    """the corner's preamble with its header copied under the mismatch seed

    ngspice keeps the first seed option it reads, so a seed set after the header's own would
    be ignored. The seed is therefore replaced in a copy of the header.
    """
    header = Path(ngspice.environment("SIGNOFF_HEADER")).read_text()
    option = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)
    if option.search(header):
        header = option.sub(lambda match: f"{match.group(1)}{seed}", header)
    else:
        header += f"\n.option seed={seed}\n"
    path = ngspice.workdir() / f"header_seed{seed}.spice"
    path.write_text(header)
    preamble = ngspice.preamble(levels)
    return preamble.replace(ngspice.environment("SIGNOFF_HEADER"), str(path), 1)


def quadrature_deck(settings, seed, band, vctrl, codes=(0, 0, 0, 0), name="quadrature"):
    """codes are those of CKI, CKIB, CKQ and CKQB"""
    preamble = seeded_preamble(seed, ["ring", "div2", "divn", "outputs"]) + "\n.param mm=1"
    at = "" if not any(codes) else " at codes " + " ".join(str(code) for code in codes)
    return f"""* quadrature with mismatch seed {seed}{at}
{circuit(settings, preamble, ring_clock(settings, band, vctrl), loads(codes=ngspice.code_nets(codes)))}
.control
set wr_singlescale
set wr_vecnames
tran 1p {QUAD_SETTLE + QUAD_WINDOW:.4e} 0 {QUAD_STEP:.4e} uic
let ck = v(ckp) - v(ckn)
wrdata {name}_seed{seed}.txt ck v(cki) v(ckq) v(ckib) v(ckqb)
meas tran ivdd avg i(vd) from={QUAD_SETTLE:.4e} to={QUAD_SETTLE + QUAD_WINDOW:.4e}
echo DONE
.endc
.end
"""


def quadrature_figures(settings, seed, table):
    """phase steps CKI to CKQ to CKIB to CKQB and back, duty cycles, output period and the means
    over VDD of one quadrature run, after its settling"""
    level = settings["vdd"] / 2
    margin = 0.25 * settings["vdd"]
    keep = table["time"] >= QUAD_SETTLE
    moments = table["time"][keep]
    clock = crossings(moments, table["ck"][keep], 0.0, "rise")
    if clock.size < 4:
        raise MeasurementError(f"seed {seed}: {clock.size} clock edges in the window")
    period = 2 * np.mean(np.diff(clock))
    rises = []
    duties = []
    means = []
    for name in OUTPUTS:
        value = table[f"v({name})"][keep]
        rise = measure.full_swing_edges(moments, value, level, margin)
        fall = measure.falling_edges(moments, value, level, margin)
        try:
            duties.append(measure.duty_cycle(rise, fall))
            means.append(measure.cycle_mean(moments, value, rise, fall, period, settings["vdd"]))
        except MeasurementError as error:
            raise MeasurementError(f"seed {seed}, {name.upper()}: {error}") from error
        rises.append(rise)
    try:
        steps = measure.phase_steps(rises, period)
    except MeasurementError as error:
        raise MeasurementError(f"seed {seed}: {error}") from error
    return steps, duties, period, means


def quadrature(settings, band, vctrl):
    """phase steps CKI to CKQ to CKIB to CKQB and back, duty cycles, output periods, VDD
    currents and means over VDD, for every seed"""
    steps = []
    duties = []
    periods = []
    currents = []
    means = []
    for seed in SEEDS:
        log = ngspice.run(quadrature_deck(settings, seed, band, vctrl), f"quadrature_seed{seed}")
        currents.append(-measured(log, "ivdd"))
        table = ngspice.read_table(ngspice.workdir() / f"quadrature_seed{seed}.txt")
        seed_steps, seed_duties, period, seed_means = quadrature_figures(settings, seed, table)
        steps.append(seed_steps)
        duties.append(seed_duties)
        periods.append(period)
        means.append(seed_means)
        print(f"seed {seed}: steps " + " ".join(f"{step:.2f}" for step in steps[-1])
              + " deg, duty " + " ".join(f"{duty:.1f}" for duty in seed_duties)
              + f" % at {1e-9 / period:.4f} GHz", file=sys.stderr)
    return np.array(steps), np.array(duties), np.array(periods), np.array(currents), np.array(means)


# duty-cycle adjuster
def code_sweep_deck(settings):
    """one lvlup_dcc without mismatch, every code in turn, as the buffer delay run drives lvlup

    Each run starts from zero with uic: the operating point before a run passed through a
    singular matrix at the varactors' internal nodes at ss_hot, which the log check refuses, and
    the buffer settles within its first input cycle.
    """
    vdd = settings["vdd"]
    half = vdd / 2
    control = []
    for code in range(CODES):
        for bit, level in ngspice.bit_levels(code, ngspice.DCC_BITS, vdd).items():
            control.append(f"alter vd{bit} dc = {level:g}")
        control += [
            f"tran {SWEEP_STEP:.4e} {SWEEP_STOP:.4e} 0 {SWEEP_STEP:.4e} uic",
            f"meas tran high{code} TRIG v(out) VAL={half:g} RISE=2 TARG v(out) VAL={half:g} FALL=2",
            f"meas tran period{code} TRIG v(out) VAL={half:g} RISE=2 TARG v(out) VAL={half:g} RISE=3",
            f"meas tran ivdd{code} avg i(vd) from={SWEEP_STOP - 2 * OUTPUT_PERIOD:.4e} to={SWEEP_STOP:.4e}",
        ]
    sources = "\n".join(f"VD{bit} D{bit} 0 0" for bit in range(ngspice.DCC_BITS - 1, -1, -1))
    return f"""* duty-cycle code sweep
{ngspice.preamble()}
{supplies(settings)}
{sources}
VP SP 0 PULSE(0 {{vring}} 100p 25p 25p 225p {OUTPUT_PERIOD:.4e})
VN SN 0 PULSE({{vring}} 0 100p 25p 25p 225p {OUTPUT_PERIOD:.4e})
RP SP IN {SOURCE_OHMS:g}
RN SN INB {SOURCE_OHMS:g}
XB VRING VDD 0 IN INB D5 D4 D3 D2 D1 D0 OUT lvlup_dcc
CL OUT 0 {LOAD_FF:g}f
.control
{chr(10).join(control)}
echo DONE
.endc
.end
"""


def code_sweep(settings):
    """high time, duty cycle and VDD current of one buffer at every code"""
    log = ngspice.run(code_sweep_deck(settings), "code_sweep")
    highs = np.array([measured(log, f"high{code}") for code in range(CODES)])
    periods = np.array([measured(log, f"period{code}") for code in range(CODES)])
    currents = np.array([-measured(log, f"ivdd{code}") for code in range(CODES)])
    if np.any(np.abs(periods / OUTPUT_PERIOD - 1) > 0.01):
        raise MeasurementError("the buffer does not follow its 2 GHz input at every code")
    return highs, 100 * highs / periods, currents


def step_nets(first, second):
    """code nets of the four outputs, all at first and then all at second"""
    nets = []
    for before, after in zip(ngspice.bits(first, ngspice.DCC_BITS), ngspice.bits(second, ngspice.DCC_BITS)):
        nets.append({(0, 0): "0", (1, 1): "VDD", (0, 1): "DCCUP", (1, 0): "DCCDOWN"}[(before, after)])
    return " ".join(nets * len(ngspice.DCC_OUTPUTS))


def step_times():
    first = (QUAD_SETTLE, QUAD_SETTLE + STEP_WINDOW)
    second = (first[1] + STEP_GAP, first[1] + STEP_GAP + STEP_WINDOW)
    return first, second


def code_step_deck(settings, seed, band, vctrl):
    preamble = seeded_preamble(seed, ["ring", "div2", "divn", "outputs"]) + "\n.param mm=1"
    first, second = step_times()
    vdd = settings["vdd"]
    up = f"PWL(0 0 {first[1]:.4e} 0 {first[1] + STEP_EDGE:.4e} {vdd:g})"
    down = f"PWL(0 {vdd:g} {first[1]:.4e} {vdd:g} {first[1] + STEP_EDGE:.4e} 0)"
    phase_loads = loads(codes=step_nets(*STEP_CODES))
    return f"""* duty cycle at codes {STEP_CODES[0]} and {STEP_CODES[1]} with mismatch seed {seed}
{circuit(settings, preamble, ring_clock(settings, band, vctrl), phase_loads)}
VUP DCCUP 0 {up}
VDOWN DCCDOWN 0 {down}
.control
set wr_singlescale
set wr_vecnames
tran 1p {second[1] + OUTPUT_PERIOD / 2:.4e} 0 {QUAD_STEP:.4e} uic
let ck = v(ckp) - v(ckn)
wrdata codes_seed{seed}.txt ck v(cki) v(ckq) v(ckib) v(ckqb)
meas tran ivdd_first avg i(vd) from={first[0]:.4e} to={first[0] + OUTPUT_PERIOD:.4e}
meas tran ivdd_second avg i(vd) from={second[0]:.4e} to={second[0] + OUTPUT_PERIOD:.4e}
echo DONE
.endc
.end
"""


def code_steps(settings, band, vctrl):
    """duty cycle and mean over VDD of each output at STEP_CODES and the VDD current at each, for
    every seed"""
    level = settings["vdd"] / 2
    margin = 0.25 * settings["vdd"]
    windows = step_times()
    duties = []
    means = []
    currents = []
    for seed in SEEDS:
        log = ngspice.run(code_step_deck(settings, seed, band, vctrl), f"codes_seed{seed}")
        currents.append([-measured(log, "ivdd_first"), -measured(log, "ivdd_second")])
        table = ngspice.read_table(ngspice.workdir() / f"codes_seed{seed}.txt")
        keep = table["time"] >= QUAD_SETTLE
        clock = crossings(table["time"][keep], table["ck"][keep], 0.0, "rise")
        if clock.size < 4:
            raise MeasurementError(f"seed {seed}: {clock.size} clock edges in the code runs")
        period = 2 * np.mean(np.diff(clock))
        seed_duties = []
        seed_means = []
        for name in OUTPUTS:
            value = table[f"v({name})"]
            rises = measure.full_swing_edges(table["time"], value, level, margin)
            falls = measure.falling_edges(table["time"], value, level, margin)
            try:
                seed_duties.append([measure.window_duty(rises, falls, period, *window) for window in windows])
                seed_means.append([measure.cycle_mean(table["time"], value, rises, falls, period, settings["vdd"],
                                                      *window) for window in windows])
            except MeasurementError as error:
                raise MeasurementError(f"seed {seed}, {name.upper()}: {error}") from error
        duties.append(seed_duties)
        means.append(seed_means)
    return np.array(duties), np.array(currents), np.array(means)


def main():
    settings = ngspice.corner()
    started = ngspice.cpu_seconds()

    found = divider_range(settings, low_resolution=LOW_RESOLUTION, low_near=LOW_NEAR)
    range_cpu = ngspice.cpu_seconds() - started
    for end, name, limit in (("low", "f_min_ghz", "floor"), ("high", "f_max_ghz", "ceiling")):
        if not found[f"{end}_bound"]:
            print(f"{name} = {found[end]:.4g}")
        elif end == "low":
            # a divider that still divides at the floor has its lowest frequency below it, so the floor
            # is an upper bound, which the row's maximum can judge
            print(f"f_min is an upper bound: the divider still divides at the search floor of {found[end]:.4g} GHz")
            print(f"{name} = {found[end]:.4g}")
        else:
            print(f"{name} not measured: the divider still divides at the search {limit} of "
                  f"{found[end]:.4g} GHz, which is a bound")
    print(f"range search: {found['runs']} runs, top to within {RESOLUTION:.0%}, bottom to within "
          f"{LOW_RESOLUTION:.0%}, {range_cpu:.0f} s of CPU")
    print(f"div2_ring_rail_ua = {found['iring'] * 1e6:.1f}")
    print(f"outputs_vdd_ua = {found['ivdd'] * 1e6:.1f}")

    taus = time_constants(settings)
    for name in ("tau_sample_rise", "tau_sample_fall", "tau_hold", "tau_hold_loop"):
        scale, unit = (1e12, "ps") if "sample" in name else (1e9, "ns")
        print(f"{name}_{unit} = {taus[name] * scale:.4g}")
    print(f"hold_leak_na = {taus['hold_leak'] * 1e9:.4g}")
    print(f"hold_input_low_v = {taus['hold_low']:.4f}")
    low, high = prediction.predicted_range(taus["tau_sample_rise"], taus["tau_sample_fall"],
                                           taus["tau_hold_loop"])
    print(f"predicted_f_min_ghz = {low / 1e9:.4g}")
    print(f"predicted_f_max_ghz = {high / 1e9:.4g}")
    error, low_error, high_error = prediction.range_error(
        low / 1e9, high / 1e9, found["low"], found["high"], found["low_bound"], found["high_bound"])
    for end, value in (("f_min", low_error), ("f_max", high_error)):
        if value is None:
            print(f"{end}: the prediction lies beyond the search bound, so its error is not known")
        else:
            print(f"{end}_err_pct = {value:.1f}")
    print(f"range_err_pct = {error:.1f}")

    buffer = buffer_delay(settings)
    print(f"lvlup_rise_ps = {buffer['buffer_rise'] * 1e12:.1f}")
    print(f"lvlup_fall_ps = {buffer['buffer_fall'] * 1e12:.1f}")
    print(f"lvlup_vdd_ua = {-buffer['buffer_vdd'] * 1e6:.1f}")

    band, vctrl, ghz = tune_ring(settings, QUAD_INPUT_GHZ)
    print(f"quad_ring_band = {band}")
    print(f"quad_ring_vctrl_v = {vctrl:.4f}")
    steps, duties, periods, quadrature_currents, means = quadrature(settings, band, vctrl)
    output_hz = 1 / np.mean(periods)
    print(f"quad_output_ghz = {output_hz / 1e9:.4f}")
    errors = []
    for seed_steps in steps:
        errors.append(measure.worst_quadrature_error(seed_steps)[0])
        print(f"quad_err_deg = {errors[-1]:.3f}")
    print(f"quad_err_worst_deg = {measure.worst(errors)[0]:.3f}")
    print(f"iq_skew_sigma_ps = {measure.skew_sigma_ps(steps[:, 0], output_hz):.3f}")
    for name, column in zip(OUTPUTS, duties.T):
        print(f"duty_{name}_pct = {measure.farthest_from(column, 50.0)[0]:.1f}")

    step_duties, step_means = adjuster(settings, band, vctrl, buffer, duties, periods, quadrature_currents)
    shape, at = measure.edge_shape(np.concatenate([means.reshape(-1, 1), step_means.reshape(-1, len(STEP_CODES))], axis=1),
                                   np.concatenate([duties.reshape(-1, 1), step_duties.reshape(-1, len(STEP_CODES))], axis=1))
    seed, output = divmod(at // (1 + len(STEP_CODES)), len(OUTPUTS))
    code = (0, *STEP_CODES)[at % (1 + len(STEP_CODES))]
    print(f"edge shape at codes 0 " + " ".join(str(code) for code in STEP_CODES)
          + f": worst {shape:.3f} % at seed {SEEDS[seed]}, {OUTPUTS[output].upper()}, code {code}")
    calibration(settings, band, vctrl, duties, means, step_means, periods)
    print(f"cpu time: {ngspice.cpu_seconds() - started:.0f} s")


def adjuster(settings, band, vctrl, buffer, first_duties, periods, first_currents):
    """code sweep on one buffer, then each seed's outputs at the step codes against code 0"""
    started = ngspice.cpu_seconds()
    highs, sweep_duties, sweep_currents = code_sweep(settings)
    step, span, sweep_monotonic = measure.code_sweep_figures(highs * 1e12)
    print(f"dcc sweep at {settings['corner']}, duty % at codes 0 to 63: "
          + " ".join(f"{duty:.3f}" for duty in sweep_duties))
    print(f"dcc_step_ps = {step:.3f}")
    print(f"dcc_range_ps = {span:.2f}")
    print(f"dcc_code0_duty_pct = {sweep_duties[0]:.2f}")
    print(f"dcc_code63_duty_pct = {sweep_duties[-1]:.2f}")
    print(f"dcc_buffer_vdd_ua = {sweep_currents[-1] * 1e6:.1f}")
    print(f"dcc_buffer_added_ua = {(sweep_currents[-1] + buffer['buffer_vdd']) * 1e6:.1f}")
    sweep_cpu = ngspice.cpu_seconds() - started

    duties, currents, means = code_steps(settings, band, vctrl)
    for seed, first, later in zip(SEEDS, first_duties, duties):
        print(f"seed {seed}: duty at codes 0 " + " ".join(str(code) for code in STEP_CODES) + ": "
              + ", ".join(f"{name.upper()} {a:.2f} {b:.2f} {c:.2f}"
                          for name, a, (b, c) in zip(OUTPUTS, first, later)), file=sys.stderr)
    rows = np.concatenate([first_duties.reshape(-1, 1), duties.reshape(-1, len(STEP_CODES))], axis=1)
    entry_periods = np.repeat(periods, len(OUTPUTS))
    need, need_at = measure.adjuster_need(rows[:, 0], entry_periods, RESIDUAL_PS)
    shift, shift_at = measure.adjuster_range(rows[:, 0], rows[:, -1], entry_periods)
    for name, index in (("need", need_at), ("range", shift_at)):
        seed, output = divmod(index, len(OUTPUTS))
        print(f"dcc {name} set by seed {SEEDS[seed]}, {OUTPUTS[output].upper()}")
    print(f"dcc_need_ps = {need:.2f}")
    print(f"dcc_range_min_ps = {shift:.2f}")
    print(f"dcc_range_margin_ps = {shift - need:.2f}")
    print(f"dcc_monotonic = {int(sweep_monotonic and measure.falls_with_code(rows))}")
    print(f"dcc_added_ua = {np.mean(currents[:, -1] - first_currents) * 1e6:.1f}")
    print(f"dcc cpu: code sweep {sweep_cpu:.0f} s, seed runs at codes "
          f"{STEP_CODES[0]} and {STEP_CODES[1]} {ngspice.cpu_seconds() - started - sweep_cpu:.0f} s")
    return duties, means


# calibration
def detector(settings):
    """the corner's detector figures for the model, without the comparator's"""
    if settings["corner"] not in DETECTOR:
        raise MeasurementError(f"no detector figures for corner {settings['corner']}")
    return {"noise_mv": NOISE_MV, "signal_uv": dict(zip(DETECTOR_OUTPUTS, DETECTOR[settings["corner"]])),
            "vdd_v": settings["vdd"], "tau_s": FILTER_TAU, "ref_tau_s": REFERENCE_TAU,
            "ref_period_s": REF_PERIOD}


def seed_figures(settings, folder, seed, means, period, comparator):
    """detector figures for the logic with one seed's means over VDD and its comparator's
    thresholds, written to a file"""
    figures = measure.detector_figures(means, (0, *STEP_CODES), period, detector(settings), comparator)
    figures["note"] = (f"divider bench, seed {seed}: the means over VDD of this seed's transistor waveforms "
                       f"and the CHOP thresholds of this seed's comparator at {settings['corner']}")
    load_figures(figures)
    path = folder / f"figures_seed{seed}.json"
    path.write_text(json.dumps(figures, indent=1) + "\n")
    return path, figures["comparator"]["offset_mv"]


def calibration(settings, band, vctrl, first_duties, first_means, step_means, periods):
    """the logic's calibration of each seed on the means over VDD of its own waveforms, which the
    detector's filters settle to, then a run of each seed at the codes it picked, for the duty
    error, the edge-shape term and the quadrature there"""
    started = ngspice.cpu_seconds()
    folder = ngspice.workdir() / "calibration"
    runner = build(folder, toplevel="dcc")
    # ddet_seeds takes its seeds and seeded header from this module, so it is imported here
    import ddet_seeds

    comparators = ddet_seeds.thresholds(settings, SEEDS, COMPARATOR_WORKERS)
    ddet_seeds.report(comparators)
    comparator_cpu = ngspice.cpu_seconds() - started
    runs = []
    offsets = []
    for index, seed in enumerate(SEEDS):
        means = {name: [first_means[index][column], *step_means[index][column]]
                 for column, name in enumerate(OUTPUTS)}
        if comparators[index]["seed"] != seed:
            raise MeasurementError(f"comparator figures of seed {comparators[index]['seed']} in the place of seed {seed}")
        path, offset = seed_figures(settings, folder, seed, means, periods[index], comparators[index])
        runs.append({"figures_file": str(path), "seed": seed})
        offsets.append(offset)

    # every seed in one simulation, since starting the simulator took most of a seed's time
    result = simulate(runner, folder, "tb.test_dcc", "dcc_codes_seeds", {"runs": runs}, seed=SEEDS[0],
                      name="seeds", toplevel="dcc")
    picked = [(codes, trim, offset) for (codes, trim), offset
              in zip(measure.calibrated_runs(result, SEEDS, DETECTOR_OUTPUTS), offsets)]
    logic_cpu = ngspice.cpu_seconds() - started - comparator_cpu

    steps = []
    duties = []
    means = []
    for index, (seed, (codes, trim, offset)) in enumerate(zip(SEEDS, picked)):
        ordered = tuple(codes[name] for name in DETECTOR_OUTPUTS)
        ngspice.run(quadrature_deck(settings, seed, band, vctrl, ordered, "calibrated"), f"calibrated_seed{seed}")
        table = ngspice.read_table(ngspice.workdir() / f"calibrated_seed{seed}.txt")
        seed_steps, seed_duties, _, seed_means = quadrature_figures(settings, seed, table)
        steps.append(seed_steps)
        duties.append(seed_duties)
        means.append(seed_means)
        before = dict(zip(OUTPUTS, first_duties[index]))
        after = dict(zip(OUTPUTS, seed_duties))
        print(f"dcc calibrated at {settings['corner']}, seed {seed}: offset {offset:+.2f} mV, trim {trim}, "
              f"codes " + " ".join(str(codes[name]) for name in DETECTOR_OUTPUTS)
              + ", duty % at code 0 " + " ".join(f"{before[name]:.3f}" for name in DETECTOR_OUTPUTS)
              + ", at the codes " + " ".join(f"{after[name]:.3f}" for name in DETECTOR_OUTPUTS)
              + f", quadrature error {measure.worst_quadrature_error(seed_steps)[0]:.3f} deg")
        filtered = dict(zip(OUTPUTS, seed_means))
        print(f"dcc mean over VDD at {settings['corner']}, seed {seed}, at the codes: "
              + " ".join(f"{filtered[name]:.3f}" for name in DETECTOR_OUTPUTS))
    duties = np.array(duties)
    error, at = measure.duty_error(duties)
    seed, output = divmod(at, len(OUTPUTS))
    print(f"duty error set by seed {SEEDS[seed]}, {OUTPUTS[output].upper()} at {duties[seed, output]:.3f} %")
    print(f"duty_err_pct = {error:.3f}")
    shape, at = measure.edge_shape(means, duties)
    seed, output = divmod(at, len(OUTPUTS))
    print(f"edge shape at the codes set by seed {SEEDS[seed]}, {OUTPUTS[output].upper()}: mean over VDD "
          f"{np.ravel(means)[at]:.3f} %, duty at mid-rail {np.ravel(duties)[at]:.3f} %")
    print(f"edge_shape_pct = {shape:.3f}")
    quadrature_errors = [measure.worst_quadrature_error(seed_steps)[0] for seed_steps in steps]
    worst, at = measure.worst(quadrature_errors)
    print(f"quadrature error at the codes set by seed {SEEDS[at]}")
    print(f"quad_cal_err_deg = {worst:.3f}")
    print(f"dcc calibration cpu: comparator seeds {comparator_cpu:.0f} s, logic {logic_cpu:.0f} s, seed runs at "
          f"the picked codes {ngspice.cpu_seconds() - started - comparator_cpu - logic_cpu:.0f} s")


# drift
def drift(settings, log):
    """each seed at the codes that another corner's run picked for it, without a calibration here"""
    started = ngspice.cpu_seconds()
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the codes' log {log}: {error}") from error
    source, picked = measure.logged_codes(text, SEEDS)
    print(f"codes from {log}, calibrated at {source}")

    band, vctrl, ghz = tune_ring(settings, QUAD_INPUT_GHZ)
    print(f"quad_ring_band = {band}")
    print(f"quad_ring_vctrl_v = {vctrl:.4f}")
    duties = []
    for seed in SEEDS:
        codes = picked[seed]
        ngspice.run(quadrature_deck(settings, seed, band, vctrl, codes, "drift"), f"drift_seed{seed}")
        table = ngspice.read_table(ngspice.workdir() / f"drift_seed{seed}.txt")
        _, seed_duties, _, _ = quadrature_figures(settings, seed, table)
        duties.append(seed_duties)
        after = dict(zip(OUTPUTS, seed_duties))
        print(f"dcc drift at {settings['corner']}, seed {seed}: codes of {source} " + " ".join(str(code) for code in codes)
              + ", duty % " + " ".join(f"{after[name]:.3f}" for name in DETECTOR_OUTPUTS))
    duties = np.array(duties)
    error, at = measure.duty_error(duties)
    seed, output = divmod(at, len(OUTPUTS))
    print(f"drift duty error set by seed {SEEDS[seed]}, {OUTPUTS[output].upper()} at {duties[seed, output]:.3f} %, "
          f"codes from {source}")
    print(f"drift_duty_err_pct = {error:.3f}")
    print(f"cpu time: {ngspice.cpu_seconds() - started:.0f} s")


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes-from", metavar="LOG",
                        help="run each seed at the codes of another divider run's log, without the range, "
                             "the code sweep or the calibration")
    return parser.parse_args()


if __name__ == "__main__":
    try:
        options = arguments()
        if options.codes_from:
            drift(ngspice.corner(), options.codes_from)
        else:
            main()
    except (ngspice.SimulationError, MeasurementError, prediction.RangeError, CosimError,
            DetectorError) as error:
        print(f"divider: {error}", file=sys.stderr)
        print(f"cpu time: {ngspice.cpu_seconds():.0f} s")
        sys.exit(1)

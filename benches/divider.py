import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider_measure as measure  # noqa: E402
import ngspice  # noqa: E402
from waveform import MeasurementError, crossings, frequency  # noqa: E402

VRING = 0.55
SOURCE_OHMS = 200.0
LOAD_FF = 20.0
LOGIC_LOAD_FF = 2.0
PHASE_LOAD_FF = 3.5
SEEDS = range(1, 21)

# search bounds and resolution of the range, in GHz
SEARCH_FLOOR = 2.0
SEARCH_CEILING = 12.0
SEARCH_START = 3.0
RESOLUTION = 0.125

# input cycles per range run
SETTLE_CYCLES = 2
WINDOW_CYCLES = 8

# ring tuning for the quadrature run
QUAD_INPUT_GHZ = 4.0
TUNE_TOLERANCE_GHZ = 0.01
TUNE_LIMIT = 0.01
VCTRL_MID = 0.325
VCTRL_LIMITS = (0.15, 0.50)
TUNE_RUN = 0.9e-9
TUNE_START = 0.2e-9

# quadrature run, settling and measuring window
QUAD_SETTLE = 0.5e-9
QUAD_WINDOW = 1.5e-9
OUTPUTS = ("cki", "ckq", "ckib", "ckqb")


def supplies(settings):
    return "\n".join([
        f".param vring={VRING:g}",
        "VR VRING 0 {vring}",
        "VRN VRINGN 0 {vring}",
        f"VD VDD 0 {settings['vdd']:g}",
    ])


def loads():
    """the loads that div2 drives in the loop, with divn on its own copy of the rail"""
    lines = [
        "XN VRINGN 0 I 0 0 DIVR DIVRB divn",
        "XO VRING VDD 0 I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV outputs",
    ]
    lines += [f"CL{name} {name} 0 {LOAD_FF:g}f" for name in ("CKI", "CKIB", "CKQ", "CKQB")]
    lines += [f"CL{name} {name} 0 {LOGIC_LOAD_FF:g}f" for name in ("CNT", "DIV")]
    return "\n".join(lines)


def pulse_clock(ghz):
    period = 1e-9 / ghz
    edge = period / 6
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
def range_deck(settings, ghz):
    period = 1e-9 / ghz
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    start = SETTLE_CYCLES * period
    return f"""* divide-by-two range at {ghz:.3f} GHz
{circuit(settings, ngspice.preamble(levels=["div2", "divn", "outputs"]), pulse_clock(ghz))}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} uic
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


def divides(settings, ghz, info=None):
    log = ngspice.run(range_deck(settings, ghz), f"range_{ghz * 1000:.0f}mhz")
    table = ngspice.read_table(ngspice.workdir() / "range.txt")
    period = 1e-9 / ghz
    start = SETTLE_CYCLES * period
    stop = table["time"][-1]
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
    print(f"range {ghz:.3f} GHz {'divides' if good else 'fails'}", file=sys.stderr)
    return good


def divider_range(settings):
    info = {}
    if not divides(settings, QUAD_INPUT_GHZ, info):
        raise MeasurementError(f"the divider fails at {QUAD_INPUT_GHZ} GHz, where the search starts")

    if divides(settings, SEARCH_CEILING):
        high = SEARCH_CEILING
    else:
        high = measure.search_edge(lambda f: divides(settings, f), QUAD_INPUT_GHZ, SEARCH_CEILING,
                                   RESOLUTION)
    if divides(settings, SEARCH_FLOOR):
        low = SEARCH_FLOOR
    elif divides(settings, SEARCH_START):
        low = measure.search_edge(lambda f: divides(settings, f), SEARCH_START, SEARCH_FLOOR,
                                  RESOLUTION)
    else:
        low = measure.search_edge(lambda f: divides(settings, f), QUAD_INPUT_GHZ, SEARCH_START,
                                  RESOLUTION)
    return low, high, info


# latch time constants
def time_constants(settings):
    """sampling and holding time constants of one latch, as node capacitance over conductance

    Each output node is driven by a source in the state that the equation assumes, loaded as Q
    is in the loop, and its admittance gives C at 1 GHz and R at low frequency.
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
    # three buffer input devices on each node, as in the loop
    fins = 24
    device = (f"nmos_lvt l=20n nfin={fins} asej={{{fins}*7.29e-16}} adej={{{fins}*7.29e-16}} "
              f"psej={{{fins}*54e-9}} pdej={{{fins}*54e-9}}")
    loads_on = "\n".join(f"Nload{node}{index} 0 {node} 0 0 {device}"
                          for node in ("Q", "QB") for index in range(3))
    loads_on += "\nCwQ Q 0 {cwire*cscale}\nCwQB QB 0 {cwire*cscale}"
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
XCQ VRING 0 Q ckload
XCQB VRING 0 QB ckload

.control
{chr(10).join(control)}
echo DONE
.endc
.end
"""
    log = ngspice.run(deck, "time_constants")
    return {name: measured(log, name) for name in cases}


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
    phase_loads = "\n".join(f"CL{name} {name} 0 {{{PHASE_LOAD_FF:g}f*cscale}}"
                             for name in ("I", "IB", "Q", "QB")) if light else None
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


def quadrature_deck(settings, seed, band, vctrl):
    preamble = seeded_preamble(seed, ["ring", "div2", "divn", "outputs"]) + "\n.param mm=1"
    return f"""* quadrature with mismatch seed {seed}
{circuit(settings, preamble, ring_clock(settings, band, vctrl))}
.control
set wr_singlescale
set wr_vecnames
tran 1p {QUAD_SETTLE + QUAD_WINDOW:.4e} uic
let ck = v(ckp) - v(ckn)
wrdata quadrature_seed{seed}.txt ck v(cki) v(ckq) v(ckib) v(ckqb)
echo DONE
.endc
.end
"""


def quadrature(settings, band, vctrl):
    """phase steps CKI to CKQ to CKIB to CKQB and back, and duty cycles, for every seed"""
    steps = []
    duties = []
    periods = []
    level = settings["vdd"] / 2
    margin = 0.25 * settings["vdd"]
    for seed in SEEDS:
        ngspice.run(quadrature_deck(settings, seed, band, vctrl), f"quadrature_seed{seed}")
        table = ngspice.read_table(ngspice.workdir() / f"quadrature_seed{seed}.txt")
        keep = table["time"] >= QUAD_SETTLE
        moments = table["time"][keep]
        clock = crossings(moments, table["ck"][keep], 0.0, "rise")
        if clock.size < 4:
            raise MeasurementError(f"seed {seed}: {clock.size} clock edges in the window")
        period = 2 * np.mean(np.diff(clock))
        rises = []
        seed_duties = []
        for name in OUTPUTS:
            value = table[f"v({name})"][keep]
            rise = measure.full_swing_edges(moments, value, level, margin)
            fall = measure.falling_edges(moments, value, level, margin)
            try:
                seed_duties.append(measure.duty_cycle(rise, fall))
            except MeasurementError as error:
                raise MeasurementError(f"seed {seed}, {name.upper()}: {error}") from error
            rises.append(rise)
        try:
            steps.append(measure.phase_steps(rises, period))
        except MeasurementError as error:
            raise MeasurementError(f"seed {seed}: {error}") from error
        duties.append(seed_duties)
        periods.append(period)
        print(f"seed {seed}: steps " + " ".join(f"{step:.2f}" for step in steps[-1])
              + " deg, duty " + " ".join(f"{duty:.1f}" for duty in seed_duties)
              + f" % at {1e-9 / period:.4f} GHz", file=sys.stderr)
    return np.array(steps), np.array(duties), 1 / np.mean(periods)


def main():
    settings = ngspice.corner()
    started = ngspice.cpu_seconds()

    low, high, info = divider_range(settings)
    print(f"f_min_ghz = {low:.3f}")
    print(f"f_max_ghz = {high:.3f}")
    print(f"div2_ring_rail_ua = {info['iring'] * 1e6:.1f}")
    print(f"outputs_vdd_ua = {info['ivdd'] * 1e6:.1f}")

    for name, value in time_constants(settings).items():
        scale, unit = (1e9, "ns") if name == "tau_hold" else (1e12, "ps")
        print(f"{name}_{unit} = {value * scale:.4g}")

    buffer = buffer_delay(settings)
    print(f"lvlup_rise_ps = {buffer['buffer_rise'] * 1e12:.1f}")
    print(f"lvlup_fall_ps = {buffer['buffer_fall'] * 1e12:.1f}")
    print(f"lvlup_vdd_ua = {-buffer['buffer_vdd'] * 1e6:.1f}")

    band, vctrl, ghz = tune_ring(settings, QUAD_INPUT_GHZ)
    print(f"quad_ring_band = {band}")
    print(f"quad_ring_vctrl_v = {vctrl:.4f}")
    steps, duties, output_hz = quadrature(settings, band, vctrl)
    print(f"quad_output_ghz = {output_hz / 1e9:.4f}")
    errors = []
    for seed_steps in steps:
        errors.append(measure.worst_quadrature_error(seed_steps)[0])
        print(f"quad_err_deg = {errors[-1]:.3f}")
    print(f"quad_err_worst_deg = {measure.worst(errors)[0]:.3f}")
    print(f"iq_skew_sigma_ps = {measure.skew_sigma_ps(steps[:, 0], output_hz):.3f}")
    for name, column in zip(OUTPUTS, duties.T):
        print(f"duty_{name}_pct = {measure.farthest_from(column, 50.0)[0]:.1f}")
    print(f"cpu time: {ngspice.cpu_seconds() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

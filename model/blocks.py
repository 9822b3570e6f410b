import multiprocessing
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
import ring  # noqa: E402
import ring_measure  # noqa: E402
from model import blocks_measure as measurements  # noqa: E402
from model.plant import ring_curve  # noqa: E402
from waveform import MeasurementError, crossings  # noqa: E402

F_REF = 250e6
VRING = 0.55
VPRE_LO, VPRE_MID, VPRE_HI = 0.20, 0.325, 0.45
RATIOS = (6, 7, 8)
LOOP_RATIO = 7
ICP_CODE = 24
VBG_OHMS = 2e3
CONTROL_EDGE = 50e-12

# ring grid and staircase
# the first pump pulse after the loop release can move VCTRL by 0.2 V or more, so the bands of
# the loop are measured from rail to rail
INNER = (0.15, 0.20, 0.25, 0.30, 0.325, 0.35, 0.40, 0.45, 0.50)
GRID = (0.0, 0.05, 0.10) + INNER + (0.55, 0.60, 0.65, 0.70)
COARSE = (VPRE_LO, VPRE_MID, VPRE_HI)
RAIL_STEP = 0.01
STEP_RING = "2p"
# a staircase whose step collapses at a band edge is run again at this step
STEP_RING_RETRY = "1p"
# a dense point may lie below the slowest coarse point of its band, so its dwell allows 15% less
SLOW_MARGIN = 0.85
# below the grid's inner span the ring slows far more than between the presets
RAIL_MARGIN = 0.3
# a rail point at a lock point holds four periods, because a 1% step moves the ring by only about
# 0.3%, and windows of one period read the sensitivity 5% apart when the points before them moved
RAIL_PERIODS = 4

# pump sweep
PUMP_CODES = (8, ICP_CODE, 63)
PUMP_STEP = 0.025
PUMP_START = 0.30

# detector
PFD_OHMS = 100
PFD_EDGE = 20e-12
PFD_FIRST = 1e-9
PFD_CYCLES = 4

# presets
# the preset deck powers up from zero, and the filter must reach VPRE_LO through its presets before
# PRE_SEL first steps; 150 ns left a filter with ten times its C2 still moving at ss_hot
PRESET_STEP = 300e-9
PRESET_SLOW_RAMP = 5e-9
PRESET_HOLD = 80e-9
PRESET_WINDOW = 2e-9
PRESET_READY = 20e-9
PRESET_STILL = 2e-3
PRESET_STEP_MAX = "50p"

# dividers
DIVIDER_OHMS = 100
DIVIDER_SETTLE = 1e-9
DIVIDER_CYCLES = 2
STUB_FF = 20

# regulator start
SUPPLY_RAMP = 1e-9
LDO_EN_AT = 3e-9
LDO_STOP = 50e-9
LDO_FINAL = 10e-9
GMIN = ".options gmin=1e-10"
# ngspice aborted one run with a time step too small at exactly its stop time, so every run
# ends a little after its last window
RUN_TAIL = 30e-12


def rising(code, width, high):
    """bit levels from bit 0 up

    The decks write their bit sources in this order because the pump sweep at ss_cold met a
    singular matrix in its operating point with the sources written from the top bit down.
    """
    return sorted(ngspice.bit_levels(code, width, high).items())


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck(title, body, control, options=()):
    return "\n".join([f"* {title}", ngspice.preamble(), *options, *body, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, "echo DONE", ".endc", ".end", ""])


def netlist_text():
    return Path(ngspice.environment("SIGNOFF_NETLIST")).read_text()


def supplies(settings):
    return [f"VDD VDD 0 {settings['vdd']:g}",
            f"VBGS VBGS 0 {settings['vbg']:g}",
            f"RBG VBGS VBG {VBG_OHMS:g}"]


def bias_lines(name, code, select, settings):
    """one bias block, its IBL into a copy of the regulator's input diode"""
    vdd = settings["vdd"]
    lines = [f"VI{name}{bit} ICP{bit}{name} 0 {level:g}" for bit, level in rising(code, 6, vdd)]
    if select is not None:
        lines += [f"VS{name}{bit} SEL{bit}{name} 0 {level:g}" for bit, level in rising(select, 2, vdd)]
    codes = " ".join(f"ICP{bit}{name}" for bit in range(5, -1, -1))
    lines += [
        f"X{name} VDD 0 VBG VDD {codes} SEL1{name} SEL0{name} IBL{name} VBP{name} VBN{name} VPRE{name} bias",
        f"VL{name} IBL{name} IBLD{name} 0",
        f"NL{name} IBLD{name} IBLD{name} 0 0 nmos_lvt l=40n nfin=2",
    ]
    return lines


def ring_stage_load(name, band, settings):
    """the three ring stages on VCTRL, held still, as the filter's gate load"""
    lines = [f"VB{name}{bit} BAND{bit}{name} 0 {level:g}" for bit, level in rising(band, 5, settings["vdd"])]
    codes = " ".join(f"BAND{bit}{name}" for bit in range(4, -1, -1))
    lines += [f"VR{name} VRING{name} 0 {VRING:g}",
              f"X{name}1 VRING{name} 0 VCTRL {codes} VRING{name} 0 SP1{name} SN1{name} ring_stage",
              f"X{name}2 VRING{name} 0 VCTRL {codes} SP1{name} SN1{name} SP2{name} SN2{name} ring_stage",
              f"X{name}3 VRING{name} 0 VCTRL {codes} SP2{name} SN2{name} SP3{name} SN3{name} ring_stage"]
    return lines


# ring
def ring_staircase(settings, points, dwells, name, step=STEP_RING, folder=None):
    """one transient through every (band, vctrl, vring) point with the divide-by-two as load"""
    folder = Path(folder) if folder else ngspice.workdir()
    starts = ring.START + np.concatenate([[0.0], np.cumsum(dwells[:-1])])
    stop = starts[-1] + dwells[-1]
    bands = [point[0] for point in points]
    band_sources = {}
    for bit in range(5):
        values = [ring.band_levels(band, settings["vdd"])[bit] for band in bands]
        band_sources[bit] = ring.pwl(starts[1:], values[1:], values[0])
    vctrl = ring.pwl(starts[1:], [point[1] for point in points[1:]], points[0][1])
    vring = ring.pwl(starts[1:], [point[2] for point in points[1:]], points[0][2])
    text = "\n".join([
        f"* ring staircase {name} at {settings['corner']}",
        ring.bench_circuit(band_sources, vctrl, vring),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop + 5 * ring.EDGE:.6e} 0 {step} uic",
        f"wrdata {name}.txt v(ckp) v(ckn) i(vr) i(vrd)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ])
    try:
        ngspice.run(text, name, folder)
    except ngspice.SimulationError as error:
        # at ff_cold with high R the 2 ps step collapsed at a band edge while the ring ran on
        log = (folder / f"{name}.log").read_text().lower()
        if step == STEP_RING_RETRY or "timestep too small" not in log:
            raise
        print(f"{name}: {error}, time step too small, run again at a {STEP_RING_RETRY}s step")
        return ring_staircase(settings, points, dwells, name, STEP_RING_RETRY, folder)
    table = ngspice.read_table(folder / f"{name}.txt")
    windows = (starts + ring.SETTLE, starts + dwells)
    frequency = ring_measure.window_frequencies(table["time"], table["v(ckp)"], table["v(ckn)"], *windows)
    current = -ring_measure.window_means(table["time"], table["i(vr)"] + table["i(vrd)"], *windows)
    return table, windows, frequency, current


def snake(bands, levels):
    points = []
    for index, band in enumerate(bands):
        for level in (levels if index % 2 == 0 else levels[::-1]):
            points.append((band, level, VRING))
    return points


def coarse_curves(settings, ratios=RATIOS):
    """every band at the preset levels, with the bands that the search picks and the loop point"""
    scale = ring.scale_run(settings)
    coarse = snake(range(measurements.BANDS), COARSE)
    dwells = np.array([ring.dwell(band, scale) for band, _, _ in coarse])
    table, windows, frequency, current = ring_staircase(settings, coarse, dwells, "model_ring_coarse")
    found = {(band, round(level, 4)): value for (band, level, _), value in zip(coarse, frequency)}
    mid = {band: found[(band, VPRE_MID)] for band in range(measurements.BANDS)}
    chosen = {ratio: measurements.search_band(mid, 2 * ratio * F_REF) for ratio in sorted(set(ratios) | {LOOP_RATIO})}

    # loop point: current and the edge that feeds the dividers
    index = coarse.index((chosen[LOOP_RATIO], VPRE_MID, VRING))
    start, stop = windows[0][index], windows[1][index]
    rise = measurements.transition_time(table["time"], table["v(ckp)"], 0.1 * VRING, 0.9 * VRING,
                                        start - ring.SETTLE / 2, stop, "rise")
    return {
        "points": coarse,
        "frequency": frequency,
        "found": found,
        "chosen": chosen,
        "dense": measurements.with_neighbours(chosen.values()),
        "current": float(current[index]),
        "edge": rise / 0.8,
    }


def dense_curves(settings, coarse):
    """the bands of the search and their neighbours on the whole grid, with the rail sensitivity of
    the band that the search picks at LOOP_RATIO"""
    dense, found = coarse["dense"], coarse["found"]

    # the first point after a band switch reads about 10 MHz off, so each band of the dense run
    # starts with a point that is thrown away, and its preset levels are taken again here
    fine, kept = [], []
    for index, band in enumerate(dense):
        levels = GRID if index % 2 == 0 else GRID[::-1]
        fine.append((band, levels[0], VRING))
        kept.append(False)
        fine += [(band, level, VRING) for level in levels]
        kept += [True] * len(levels)
    loop_band = coarse["chosen"][LOOP_RATIO]
    rail = [(loop_band, VPRE_MID, VRING), (loop_band, VPRE_MID, VRING),
            (loop_band, VPRE_MID, VRING * (1 + RAIL_STEP)), (loop_band, VPRE_MID, VRING * (1 - RAIL_STEP))]
    fine += rail
    lowest = {band: SLOW_MARGIN * min(found[(band, level)] for level in COARSE) for band in dense}
    dwells = np.array([ring.SETTLE + ring.PERIODS_PER_POINT / lowest[band]
                       / (RAIL_MARGIN / SLOW_MARGIN if level < INNER[0] else 1.0)
                       for band, level, _ in fine])
    _, _, fine_frequency, _ = ring_staircase(settings, fine, dwells, "model_ring_dense")

    dense_points = [point for point, keep in zip(fine[:-len(rail)], kept) if keep]
    dense_values = [value for value, keep in zip(fine_frequency[:-len(rail)], kept) if keep]
    nominal = [point for point in coarse["points"] if point[0] not in dense] + dense_points
    values = [value for point, value in zip(coarse["points"], coarse["frequency"]) if point[0] not in dense]
    bands = measurements.curves([(band, level) for band, level, _ in nominal], values + dense_values, GRID)
    sensitivity = ring_measure.rail_sensitivity(fine_frequency[-3], fine_frequency[-2], fine_frequency[-1],
                                                VRING, VRING * (1 + RAIL_STEP), VRING * (1 - RAIL_STEP))
    return {"bands": bands, "rail_sensitivity": sensitivity}


# rail sensitivity at the lock points
def rail_plan(locks):
    """staircase points for each (band, vctrl) of locks: one thrown away, the nominal rail and the
    rail RAIL_STEP above and below it, with the index of each nominal point"""
    points, nominal = [], []
    for band, vctrl in locks:
        points.append((band, vctrl, VRING))
        nominal.append(len(points))
        points += [(band, vctrl, VRING), (band, vctrl, VRING * (1 + RAIL_STEP)),
                   (band, vctrl, VRING * (1 - RAIL_STEP))]
    return points, nominal


def rail_sensitivities(points, frequency, nominal):
    """rail sensitivity at each nominal point of rail_plan, from the two points after it"""
    if len(frequency) != len(points):
        raise MeasurementError(f"{len(frequency)} frequencies for {len(points)} rail points")
    result = []
    for index in nominal:
        if not 0 <= index <= len(points) - 3:
            raise MeasurementError(f"no rail points after index {index}")
        middle, up, down = points[index:index + 3]
        if not (middle[:2] == up[:2] == down[:2] and up[2] > middle[2] > down[2]):
            raise MeasurementError(f"the points after index {index} are not its rail points")
        result.append(ring_measure.rail_sensitivity(*frequency[index:index + 3], middle[2], up[2], down[2]))
    return result


def lock_rail_sensitivity(settings, params, locks, folder):
    """the ring's rail sensitivity at each lock point {key: (band, vctrl)}, from one staircase"""
    keys = list(locks)
    points, nominal = rail_plan([locks[key] for key in keys])
    frequency = [float(ring_curve(params, band)(vctrl)) for band, vctrl, _ in points]
    dwells = np.array([ring.SETTLE + RAIL_PERIODS / (SLOW_MARGIN * value) for value in frequency])
    Path(folder).mkdir(parents=True, exist_ok=True)
    _, _, measured, _ = ring_staircase(settings, points, dwells, "lock_rail", folder=folder)
    return dict(zip(keys, rail_sensitivities(points, measured, nominal)))


# pump
def pump_currents(settings, folder):
    vdd = settings["vdd"]
    lines = supplies(settings) + [f"VEN CP_EN 0 {vdd:g}", f"VHI HI 0 {vdd:g}", "VSW SWEEP 0 0.3"]
    for code in PUMP_CODES:
        name = f"B{code}"
        lines += bias_lines(name, code, 1, settings)
        lines += [f"VMU{code} SWEEP VCU{code} 0",
                  f"VMD{code} SWEEP VCD{code} 0",
                  f"XU{code} VDD 0 HI 0 0 HI VBP{name} VBN{name} CP_EN VCU{code} cp",
                  f"XD{code} VDD 0 0 HI HI 0 VBP{name} VBN{name} CP_EN VCD{code} cp"]
    for select in (0, 1, 2):
        lines += bias_lines(f"P{select}", ICP_CODE, select, settings)
    probes = " ".join(f"i(vmu{code}) i(vmd{code})" for code in PUMP_CODES)
    vpre = " ".join(f"v(vprep{select})" for select in (0, 1, 2))
    # two legs from the middle, because a sweep that starts at a rail loses its operating point
    # near the other one at the slow and fast corners; the upper leg stops at the supply
    text = deck(f"pump currents at {settings['corner']}", lines,
                [f"dc VSW {PUMP_START:g} {-PUMP_STEP / 2:g} {-PUMP_STEP:g}",
                 f"wrdata model_pump_low.txt {probes} {vpre}",
                 f"dc VSW {PUMP_START:g} {vdd - 1e-4:g} {PUMP_STEP:g}",
                 f"wrdata model_pump_high.txt {probes} {vpre}"],
                [".options rshunt=1e12", ".options itl2=200"])
    ngspice.run(text, "model_pump", folder)
    low_leg = ngspice.read_table(folder / "model_pump_low.txt")
    high_leg = ngspice.read_table(folder / "model_pump_high.txt")
    table = {name: np.concatenate([low_leg[name][:0:-1], high_leg[name]]) for name in high_leg}
    sweep = table["v-sweep"]
    span = (INNER[0] - 1e-6, INNER[-1] + 1e-6)
    up = {code: measurements.unit_currents(sweep, -table[f"i(vmu{code})"], code, span) for code in PUMP_CODES}
    down = {code: measurements.unit_currents(sweep, table[f"i(vmd{code})"], code, span) for code in PUMP_CODES}
    low, high = min(PUMP_CODES), max(PUMP_CODES)
    inside = (sweep >= INNER[0] - 1e-6) & (sweep <= INNER[-1] + 1e-6)
    spread = max(measurements.spread_pct(up[low][inside], up[high][inside]),
                 measurements.spread_pct(down[low][inside], down[high][inside]))
    vpre = []
    for select in (0, 1, 2):
        values = table[f"v(vprep{select})"]
        if np.ptp(values) > 1e-3:
            raise MeasurementError(f"VPRE at PRE_SEL {select} follows the pump sweep")
        vpre.append(float(np.mean(values)))
    return {
        "vctrl_v": [float(value) for value in sweep],
        "up_unit_a": [float(value) for value in up[ICP_CODE]],
        "dn_unit_a": [float(value) for value in down[ICP_CODE]],
        "by_code": {str(code): {"up_unit_a": [float(value) for value in up[code]],
                                "dn_unit_a": [float(value) for value in down[code]]} for code in PUMP_CODES},
        "spread_pct": spread,
        "vpre": vpre,
    }


# detector
def detector(settings, folder):
    vdd = settings["vdd"]
    period = 1 / F_REF
    clock = f"PULSE(0 {vdd:g} {PFD_FIRST:.4e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {period / 2 - PFD_EDGE:.4e} {period:.4e})"
    names = [port.upper() for port in measurements.ports(netlist_text(), "pfd")]
    enable = "EN" in names
    pins = "VDD 0 REF DIV EN UP UPB DN DNB" if enable else "VDD 0 REF DIV UP UPB DN DNB"
    stop = PFD_FIRST + (PFD_CYCLES - 0.5) * period
    lines = supplies(settings) + bias_lines("B", ICP_CODE, 1, settings)
    lines += [f"VREF REFS 0 {clock}", f"RREF REFS REF {PFD_OHMS:g}",
              f"VDIV DIVS 0 {clock}", f"RDIV DIVS DIV {PFD_OHMS:g}",
              f"VEN EN 0 {vdd:g}",
              f"XP {pins} pfd",
              f"VC VCTRL 0 {VPRE_MID:g}",
              "XC VDD 0 UP UPB DN DNB VBPB VBNB EN VCTRL cp",
              "* with both clocks low the evaluate nodes float in the operating point, so they start high",
              f".ic v(xp.bu)={vdd:g} v(xp.bd)={vdd:g} v(xp.au)={vdd:g} v(xp.ad)={vdd:g}"]
    text = deck(f"detector at {settings['corner']}", lines,
                [f"tran 1p {stop + RUN_TAIL:.6e} 0 5p", "wrdata model_pfd.txt v(ref) v(div) v(up) v(dn)"],
                [".options rshunt=1e12"])
    ngspice.run(text, "model_pfd", folder)
    table = ngspice.read_table(folder / "model_pfd.txt")
    time = table["time"]
    level = vdd / 2
    # the first cycle starts from the preset state and is left out
    start = PFD_FIRST + period / 2
    count = PFD_CYCLES - 1
    ref = crossings(time, table["v(ref)"], level, "rise")
    div = crossings(time, table["v(div)"], level, "rise")
    ref, div = ref[ref > start], div[div > start]
    up = crossings(time, table["v(up)"], level, "rise")
    down = crossings(time, table["v(dn)"], level, "rise")
    reset = measurements.overlap_widths(time, table["v(up)"], table["v(dn)"], level, start, stop)
    if reset.size != count or ref.size != count or div.size != count:
        raise MeasurementError(f"{reset.size} reset pulses, {ref.size} REF and {div.size} DIV edges "
                               f"for {count} cycles")
    return {
        "reset_s": measurements.steady_mean(reset, 1e-12),
        "ref_delay_s": measurements.steady_mean(measurements.edge_delays(ref, up[up > start], count), 1e-12),
        "div_delay_s": measurements.steady_mean(measurements.edge_delays(div, down[down > start], count), 1e-12),
    }


# presets
def presets(settings, vpre, band, folder):
    vdd = settings["vdd"]
    first = PRESET_STEP
    second = PRESET_STEP + PRESET_HOLD
    stop = second + PRESET_HOLD
    # PRE_SEL steps from 0 to 2 and back, so only bit 1 moves
    select = (f"PWL(0 0 {first:.4e} 0 {first + CONTROL_EDGE:.4e} {vdd:g} "
              f"{second:.4e} {vdd:g} {second + CONTROL_EDGE:.4e} 0)")
    # the operating point with the bias start-up fails at ss_cold for some band codes of the ring
    # load, whatever the wire load, so the supply ramps up from zero and no operating point is solved
    lines = supplies(settings)[1:] + bias_lines("B", ICP_CODE, None, settings)
    lines += [f"VSEL1 SEL1B 0 {select}", "VSEL0 SEL0B 0 0",
              f"VPEN PRE_EN 0 {vdd:g}",
              "VCPEN CP_EN 0 0",
              "XC VDD 0 0 VDD 0 VDD VBPB VBNB CP_EN VCTRL cp",
              "XF 0 VCTRL VPREB PRE_EN lpf"]
    lines += ring_stage_load("L", band, settings)
    for ramp in (SUPPLY_RAMP, PRESET_SLOW_RAMP):
        text = deck(f"presets at {settings['corner']}", [f"VDD VDD 0 PWL(0 0 {ramp:.4e} {vdd:g})"] + lines,
                    [f"tran 10p {stop + RUN_TAIL:.6e} 0 {PRESET_STEP_MAX} uic",
                     "wrdata model_presets.txt v(vctrl) v(xf.c1n) v(vpreb)"],
                    [".options rshunt=1e12"])
        try:
            ngspice.run(text, "model_presets", folder)
            break
        except ngspice.SimulationError as error:
            # the step collapsed as the start-up kick let go at ss_cold with VDD at 0.735 V, and a
            # slower ramp passes it; the failure comes within a few nanoseconds, so the retry is cheap
            log = (folder / "model_presets.log").read_text().lower()
            if ramp == PRESET_SLOW_RAMP or "timestep too small" not in log:
                raise
            print(f"model_presets: {error}, time step too small, "
                  f"run again with a {PRESET_SLOW_RAMP * 1e9:g} ns supply ramp")
    table = ngspice.read_table(folder / "model_presets.txt")
    time = table["time"]
    moments = (first + CONTROL_EDGE / 2, second + CONTROL_EDGE / 2)
    targets = (vpre[0], vpre[2], vpre[0])
    taus, offsets = [], []
    for node in ("v(vctrl)", "v(xf.c1n)"):
        value = table[node]
        # each time constant is taken from VPRE_LO, so the power-up must be over by the first step
        measurements.settled_value(time, value, first - PRESET_READY, first, PRESET_STILL)
        for end, target in zip((first, second, stop), targets):
            level = measurements.settled_value(time, value, end - PRESET_WINDOW, end, PRESET_STILL)
            offsets.append(level - target)
        for moment, initial, final in zip(moments, targets, targets[1:]):
            taus.append(measurements.time_constant(time, value, moment, initial, final))
    return {"tau_s": measurements.slowest(taus), "taus": taus, "offset_v": ring_measure.worst_magnitude(offsets)}


# dividers
def dividers(settings, edge, folder):
    """ring edge to CNT and DIV at N = 7, the ring stood in by sources with its own edge"""
    vdd = settings["vdd"]
    ratio = LOOP_RATIO
    nsel = ratio - 6
    period = 1 / (2 * ratio * F_REF)
    stop = DIVIDER_SETTLE + DIVIDER_CYCLES * 2 * ratio * period + 2 * period
    high = period / 2 - edge
    timing = f"{period / 4:.4e} {edge:.4e} {edge:.4e} {high:.4e} {period:.6e}"
    lines = [f"VDD VDD 0 {vdd:g}", f"VR VRING 0 {VRING:g}",
             f"VCKP CKPS 0 PULSE(0 {VRING:g} {timing})",
             f"VCKN CKNS 0 PULSE({VRING:g} 0 {timing})",
             f"RCKP CKPS CKP {DIVIDER_OHMS:g}", f"RCKN CKNS CKN {DIVIDER_OHMS:g}",
             f"VN1 NSEL1 0 {vdd if nsel & 2 else 0:g}", f"VN0 NSEL0 0 {vdd if nsel & 1 else 0:g}",
             "XD2 VRING 0 CKP CKN I IB Q QB div2",
             "XDN VRING 0 I NSEL1 NSEL0 DIVR DIVRB divn",
             f"XO VRING VDD 0 I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV {ngspice.code_nets()} outputs"]
    for node in ("CKP", "CKN", "I", "IB", "Q", "QB", "DIVR", "DIVRB"):
        lines.append(f"Cw_{node} {node} 0 {{cwire*cscale}}")
    for node in ("CKI", "CKIB", "CKQ", "CKQB", "CNT", "DIV"):
        lines.append(f"Cstub_{node} {node} 0 {{{STUB_FF}f*cscale}}")
    precharged = " ".join(f"v(xdn.{flop}.y)={VRING:g}" for flop in ("xpre1", "xpre2", "xcnt1", "xcnt2"))
    lines += [f".ic v(I)={VRING:g} v(IB)=0 v(Q)=0 v(QB)={VRING:g}",
              f".ic v(xdn.q1b)=0 v(xdn.q2b)={VRING:g} v(xdn.ab)=0 v(xdn.xcnt2.qb)=0 {precharged}"]
    text = "\n".join([f"* dividers at {settings['corner']}", ngspice.preamble(["div2", "divn", "outputs"]),
                      *lines, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 1p {stop + RUN_TAIL:.6e} 0 2p uic",
                      "wrdata model_dividers.txt v(ckp) v(i) v(cnt) v(div)",
                      "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "model_dividers", folder)
    table = ngspice.read_table(folder / "model_dividers.txt")
    time = table["time"]
    settle = DIVIDER_SETTLE
    rises = crossings(time, table["v(ckp)"], VRING / 2, "rise")
    falls = crossings(time, table["v(ckp)"], VRING / 2, "fall")
    phase = crossings(time, table["v(i)"], VRING / 2, "rise")
    count = crossings(time, table["v(cnt)"], vdd / 2, "rise")
    divided = crossings(time, table["v(div)"], vdd / 2, "rise")
    phase, count, divided = phase[phase > settle], count[count > settle], divided[divided > settle]
    if divided.size < DIVIDER_CYCLES:
        raise MeasurementError(f"{divided.size} DIV edges after {settle:.3g} s, {DIVIDER_CYCLES} needed")
    periods = np.diff(divided) / period
    if np.any(np.abs(periods - 2 * ratio) > 0.1):
        raise MeasurementError(f"DIV periods of {periods} ring periods, not {2 * ratio}")

    # count from the ring edge that moves I, then through CNT and DIV
    sense, to_phase = measurements.trigger_delays(rises, falls, phase)
    latch = measurements.steady_mean(to_phase, 1e-12)
    cnt = latch + measurements.steady_mean(measurements.edge_delays(phase, count, 1), 1e-12)
    div = latch + measurements.steady_mean(measurements.edge_delays(phase, divided, 1), 1e-12)
    return {"cnt_delay_s": cnt, "div_delay_s": div, "ring_edge": f"CKP {sense}"}


# regulator start
def regulator(settings, current, folder):
    vdd = settings["vdd"]
    load = VRING / current
    enable = f"PWL(0 0 {LDO_EN_AT:.4e} 0 {LDO_EN_AT + CONTROL_EDGE:.4e} {vdd:g})"
    # the operating point with EN low fails at ss_cold, so the supply ramps up from zero first
    lines = [f"VDD VDD 0 PWL(0 0 {SUPPLY_RAMP:.4e} {vdd:g})"] + supplies(settings)[1:]
    lines += [f"VEN ENS 0 {enable}", "REN ENS LDO_EN 500"]
    lines += [f"VI{bit} ICP{bit} 0 {level:g}" for bit, level in rising(ICP_CODE, 6, vdd)]
    lines += [f"VS{bit} SEL{bit} 0 {level:g}" for bit, level in rising(1, 2, vdd)]
    lines += ["XB VDD 0 VBG LDO_EN ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 SEL1 SEL0 IBL VBP VBN VPRE bias",
              "XL VDD 0 VBG LDO_EN IBL VRING ldo",
              f"RLOAD VRING 0 {load:.4g}",
              "Cw_IBL IBL 0 {cwire*cscale}",
              "Cw_VRING VRING 0 {cwire*cscale}"]
    for step, most in (("5p", "20p"), ("1p", "2p")):
        text = deck(f"regulator start at {settings['corner']}", lines,
                    [f"tran {step} {LDO_STOP + RUN_TAIL:.6e} 0 {most} uic", "wrdata model_ldo.txt v(vring)"],
                    [GMIN])
        try:
            ngspice.run(text, "model_ldo", folder)
            break
        except ngspice.SimulationError as error:
            # at ff_cold with high R the step collapsed as LDO_EN rose, and a 2 ps step passes it
            log = (folder / "model_ldo.log").read_text().lower()
            if most == "2p" or "timestep too small" not in log:
                raise
            print(f"model_ldo: {error}, time step too small, run again at a 2 ps step")
    table = ngspice.read_table(folder / "model_ldo.txt")
    time, vring = table["time"], table["v(vring)"]
    final = measurements.settled_value(time, vring, LDO_STOP - LDO_FINAL, LDO_STOP, 2e-3)
    if abs(final - VRING) > 0.03 * VRING:
        raise MeasurementError(f"VRING settles at {final:.4f} V")
    moment = LDO_EN_AT + CONTROL_EDGE / 2
    coarse = measurements.settling_time(time, vring, moment, final, 0.1 * final)
    fine = measurements.settling_time(time, vring, moment, final, 0.01 * final)
    return {"start_s": coarse, "settle_s": fine, "tau_s": measurements.first_order_tau(coarse, fine, 0.1, 0.01),
            "final_v": final, "load_ohm": load}


def filter_values(settings):
    header = Path(ngspice.environment("SIGNOFF_HEADER")).read_text()
    params = measurements.parameters(header)
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].strip('"').endswith(".spice"):
            params = measurements.parameters(Path(fields[1].strip('"')).read_text(), params)
    params["rscale"] = settings["rscale"]
    params["cscale"] = settings["cscale"]
    return measurements.filter_values(netlist_text(), params)


def timed(function, *arguments):
    """result of function with the CPU of the simulations that it ran"""
    began = child_cpu()
    result = function(*arguments)
    return result, child_cpu() - began


def measure(settings, ratios=RATIOS):
    """plant parameters at the corner of settings, with the figures to print and the CPU split

    The other blocks run in a second process beside the ring staircases, in their own folder
    (blocks), because ngspice.run rewrites .spiceinit in its folder before every run.
    """
    cpu = {}
    beside = ngspice.workdir() / "blocks"
    beside.mkdir(exist_ok=True)
    # a forked process would print what is still buffered once more
    sys.stdout.flush()
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
        pump_run = pool.submit(timed, pump_currents, settings, beside)
        pfd_run = pool.submit(timed, detector, settings, beside)
        coarse, coarse_cpu = timed(coarse_curves, settings, ratios)
        pump, cpu["pump"] = pump_run.result()
        preset_run = pool.submit(timed, presets, settings, pump["vpre"], coarse["chosen"][LOOP_RATIO], beside)
        divider_run = pool.submit(timed, dividers, settings, coarse["edge"], beside)
        ldo_run = pool.submit(timed, regulator, settings, coarse["current"], beside)
        dense, dense_cpu = timed(dense_curves, settings, coarse)
        curves = dict(coarse, **dense)
        cpu["ring"] = coarse_cpu + dense_cpu
        pfd, cpu["pfd"] = pfd_run.result()
        preset, cpu["presets"] = preset_run.result()
        divider, cpu["dividers"] = divider_run.result()
        ldo, cpu["ldo"] = ldo_run.result()
    cpu = {name: cpu[name] for name in ("ring", "pump", "pfd", "presets", "dividers", "ldo")}
    lpf = filter_values(settings)

    grid = pump["vctrl_v"]
    unit = 0.5 * (np.interp(VPRE_MID, grid, pump["up_unit_a"]) + np.interp(VPRE_MID, grid, pump["dn_unit_a"]))
    figures = {f"model_ring_band_n{ratio}": band for ratio, band in curves["chosen"].items()}
    figures.update({
        "model_ring_rail_sensitivity": curves["rail_sensitivity"],
        "model_ring_current_ma": curves["current"] * 1e3,
        "model_ring_edge_ps": curves["edge"] * 1e12,
        "model_iu_ua": unit * 1e6,
        "model_iu_spread_pct": pump["spread_pct"],
        "model_reset_ps": pfd["reset_s"] * 1e12,
        "model_ref_delay_ps": pfd["ref_delay_s"] * 1e12,
        "model_div_delay_ps": pfd["div_delay_s"] * 1e12,
        "model_vpre_lo": pump["vpre"][0],
        "model_vpre_mid": pump["vpre"][1],
        "model_vpre_hi": pump["vpre"][2],
        "model_tau_pre_ns": preset["tau_s"] * 1e9,
        "model_preset_offset_mv": preset["offset_v"] * 1e3,
        "model_r_kohm": lpf["r_ohm"] / 1e3,
        "model_c1_pf": lpf["c1_f"] * 1e12,
        "model_c2_ff": lpf["c2_f"] * 1e15,
        "model_cnt_delay_ps": divider["cnt_delay_s"] * 1e12,
        "model_divider_delay_ps": divider["div_delay_s"] * 1e12,
        "model_ldo_start_ns": ldo["start_s"] * 1e9,
        "model_ldo_settle_ns": ldo["settle_s"] * 1e9,
        "model_ldo_tau_ns": ldo["tau_s"] * 1e9,
    })
    return {
        "corner": settings["corner"],
        "f_ref_hz": F_REF,
        "ring": {"vctrl_v": list(GRID),
                 "bands": {str(band): row for band, row in curves["bands"].items()},
                 "rail_sensitivity": curves["rail_sensitivity"],
                 "dense_bands": curves["dense"],
                 "current_a": curves["current"]},
        "pump": {key: pump[key] for key in ("vctrl_v", "up_unit_a", "dn_unit_a", "by_code")},
        "pfd": {key: pfd[key] for key in ("reset_s", "ref_delay_s", "div_delay_s")},
        "presets": {"lo_v": pump["vpre"][0], "mid_v": pump["vpre"][1], "hi_v": pump["vpre"][2],
                    "tau_s": preset["tau_s"]},
        "filter": lpf,
        "dividers": divider,
        "ldo": {key: ldo[key] for key in ("start_s", "tau_s", "settle_s", "final_v", "load_ohm")},
        "figures": figures,
        "cpu_s": cpu,
    }


import cmath
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
import regulator  # noqa: E402
import regulator_measure  # noqa: E402
import ring  # noqa: E402
from model import analysis, blocks  # noqa: E402
from model import blocks_measure as measurements  # noqa: E402
from model.plant import PlantError, pump_curves  # noqa: E402
from waveform import MeasurementError, crossings, differential_crossings  # noqa: E402

RIPPLE = 5e-3
VRING = blocks.VRING
TONES = (1e6, 2e6, 5e6, 10e6, 20e6, 30e6, 50e6, 100e6)
SPAN = (1e6, 100e6)
PER_DECADE = 20
SWEEP_POINTS = 41
COPIES = ("_quiet", "_logic")

# ring admittance on VRING
ADMITTANCE_HZ = 200e6
ADMITTANCE_SWING = 0.01
ADMITTANCE_SETTLE = 0.5e-9

# buffers
BUFFER_VDD_STEP = 0.02
BUFFER_VRING_STEP = 0.01
BUFFER_FIRST = 0.6e-9
BUFFER_SEGMENT = 0.8e-9
BUFFER_SKIP = 0.2e-9
SUPPLY_EDGE = 50e-12
STUB_FF = 20

# detector
DETECTOR_VDD_STEP = 0.035
DETECTOR_CYCLES = 1
# the detector runs at 1 GHz rather than 250 MHz to stay within the CPU budget. Its dynamic nodes
# settle within 1 ns, and its slope stayed under 5 ps/V at both rates at tt
DETECTOR_PERIOD = 1e-9
DETECTOR_FIRST = 0.3e-9
DETECTOR_STEP = "2p"

# pump
PUMP_VDD_STEP = 0.02
PUMP_GRID = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
PUMP_SPLIT = 0.30
# the span in which the loop locks, where both currents must flow the right way
PUMP_SPAN = (0.20, 0.45)


class SupplyError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SupplyError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise SupplyError(f"{name} must be finite{' and positive' if positive else ''}: {value!r}")
    return value


def sweep_frequencies():
    """log grid from 1 to 100 MHz with the listed tones added"""
    grid = np.logspace(math.log10(SPAN[0]), math.log10(SPAN[1]), SWEEP_POINTS)
    return np.unique(np.round(np.concatenate([grid, TONES]), 3))


def worst(frequencies, values):
    """frequency and value of the largest value, in whatever order the points come"""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size == 0:
        raise SupplyError("frequencies and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise SupplyError("a frequency or value is not finite")
    index = int(np.argmax(values))
    return float(frequencies[index]), float(values[index])


# ring term
def ring_phasor(sensitivity, rail, transfer, frequency, closed, ripple=RIPPLE):
    """peak timing phasor (s) of the ring's edges for a ripple phasor on VDD

    The ring's frequency moves by sensitivity times the relative rail change, and its edges by the
    integral of that, of which the loop leaves 1 - H.
    """
    return -(sensitivity / rail) * transfer * ripple / (2j * math.pi * frequency) * (1 - closed)


def rail_transfer(rejection, frequencies):
    """VRING over VDD, complex, at each frequency, from the rejection in dB and its phase"""
    try:
        grid = np.asarray(rejection["freq_hz"], dtype=float)
        db = np.asarray(rejection["db"], dtype=float)
        phase = np.asarray(rejection["phase_deg"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"rejection curve garbled: {error}") from None
    if grid.ndim != 1 or grid.size < 2 or grid.shape != db.shape or grid.shape != phase.shape:
        raise SupplyError("rejection curve needs equal freq_hz, db and phase_deg lists of two points or more")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(db)) and np.all(np.isfinite(phase))):
        raise SupplyError("rejection curve holds a value that is not finite")
    if np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise SupplyError("rejection frequencies must be positive and rising")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.min() < grid[0] * (1 - 1e-9) or frequencies.max() > grid[-1] * (1 + 1e-9):
        raise SupplyError(f"rejection known from {grid[0]:.4g} to {grid[-1]:.4g} Hz only")
    where = np.log(frequencies)
    magnitude = 10 ** (-np.interp(where, np.log(grid), db) / 20)
    angle = np.interp(where, np.log(grid), np.unwrap(np.radians(phase)))
    return magnitude * np.exp(1j * angle)


def _lock(lock):
    if not isinstance(lock, dict):
        raise SupplyError("lock must be a dict")
    missing = [key for key in ("band", "vctrl", "icp", "f_ring_hz") if key not in lock]
    if missing:
        raise SupplyError(f"lock lacks {', '.join(missing)}")
    checked = {"band": _number(lock["band"], "lock band"), "vctrl": _number(lock["vctrl"], "lock vctrl"),
               "icp": _number(lock["icp"], "lock icp", positive=True),
               "f_ring_hz": _number(lock["f_ring_hz"], "lock f_ring_hz", positive=True)}
    if "rail_sensitivity" in lock:
        checked["rail_sensitivity"] = _number(lock["rail_sensitivity"], "lock rail_sensitivity")
    return checked


def _paths(paths):
    if not isinstance(paths, dict):
        raise SupplyError("paths must be a dict")
    try:
        buffers = paths["buffer_s_per_v"]
        checked = {
            "cki_vdd": _number(buffers["cki_vdd"], "buffer cki_vdd"),
            "cki_vring": _number(buffers["cki_vring"], "buffer cki_vring"),
            "div_vdd": _number(buffers["div_vdd"], "buffer div_vdd"),
            "div_vring": _number(buffers["div_vring"], "buffer div_vring"),
            "detector": _number(paths["detector_s_per_v"], "detector_s_per_v"),
            "pump_grid": np.asarray(paths["pump_a_per_v"]["vctrl_v"], dtype=float),
            "pump_unit": np.asarray(paths["pump_a_per_v"]["per_unit"], dtype=float),
            "rejection": paths["rejection"],
        }
    except (KeyError, TypeError) as error:
        raise SupplyError(f"paths lack {error}") from None
    except ValueError as error:
        raise SupplyError(f"paths garbled: {error}") from None
    grid, unit = checked["pump_grid"], checked["pump_unit"]
    if grid.ndim != 1 or grid.size < 2 or grid.shape != unit.shape or np.any(np.diff(grid) <= 0):
        raise SupplyError("pump_a_per_v needs rising vctrl_v and per_unit lists of equal length")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(unit))):
        raise SupplyError("pump_a_per_v holds a value that is not finite")
    return checked


def supply_jitter(params, paths, lock, closed_loop):
    """peak-to-peak output timing for a RIPPLE sine on VDD, worst over 1 to 100 MHz

    Every path has a known phase (the rejection's own, and 0 or 180 degrees for the quasi-static
    delays), so the paths add as phasors. The sum of their magnitudes is given beside it. Phases
    are those of the edge delay against a ripple of cos(2 pi f t) on VDD. The ring's rail
    sensitivity is the lock point's own where lock holds one, and otherwise that of params.
    """
    if not callable(closed_loop):
        raise SupplyError("closed_loop must be a function of frequency")
    lock = _lock(lock)
    checked = _paths(paths)
    try:
        if "rail_sensitivity" in lock:
            sensitivity = lock["rail_sensitivity"]
        else:
            sensitivity = _number(params["ring"]["rail_sensitivity"], "ring rail_sensitivity")
        reset = _number(params["pfd"]["reset_s"], "pfd reset_s", positive=True)
        up_curve, _ = pump_curves(params, int(round(lock["icp"])))
        up_unit = up_curve(lock["vctrl"])
    except (KeyError, TypeError) as error:
        raise SupplyError(f"params lack {error}") from None
    except PlantError as error:
        raise SupplyError(str(error)) from None
    if not up_unit > 0:
        raise SupplyError(f"pump UP current per unit is {up_unit:g} A at {lock['vctrl']:.3f} V")
    grid = checked["pump_grid"]
    if not grid[0] <= lock["vctrl"] <= grid[-1]:
        raise SupplyError(f"lock VCTRL {lock['vctrl']:.3f} V outside the pump's {grid[0]:.2f} to {grid[-1]:.2f} V")
    mismatch_unit = float(np.interp(lock["vctrl"], grid, checked["pump_unit"]))

    frequencies = sweep_frequencies()
    transfer = rail_transfer(checked["rejection"], frequencies)
    closed = np.array([complex(closed_loop(float(f))) for f in frequencies])
    if not np.all(np.isfinite(closed)):
        raise SupplyError("closed_loop returned a value that is not finite")

    # phasors in seconds, peak, for RIPPLE on VDD
    ring_term = ring_phasor(sensitivity, VRING, transfer, frequencies, closed)
    buffer_term = RIPPLE * ((checked["cki_vdd"] - closed * checked["div_vdd"])
                            + transfer * (checked["cki_vring"] - closed * checked["div_vring"]))
    detector_term = RIPPLE * closed * checked["detector"]
    pump_term = -RIPPLE * closed * reset * mismatch_unit / up_unit
    terms = {"ring": ring_term, "buffers": buffer_term, "detector": detector_term, "pump": pump_term}
    total = sum(terms.values())
    peak_to_peak = {name: 2e12 * np.abs(term) for name, term in terms.items()}
    total_pp = 2e12 * np.abs(total)
    magnitude_pp = sum(peak_to_peak.values())

    worst_hz, sij = worst(frequencies, total_pp)
    index = int(np.argmin(np.abs(frequencies - worst_hz)))
    magnitude_hz, magnitude_worst = worst(frequencies, magnitude_pp)
    phase = np.degrees(np.unwrap(np.angle(total)))
    result = {"sij_pp_ps": sij, "worst_hz": worst_hz, "phase_deg": float(phase[index]), "sum": "phasor",
              "rail_sensitivity": sensitivity,
              "magnitude_sum_pp_ps": magnitude_worst, "magnitude_worst_hz": magnitude_hz,
              "mismatch_a_per_v_unit": mismatch_unit,
              "curve": {"freq_hz": [float(f) for f in frequencies], "total_pp_ps": [float(v) for v in total_pp],
                        "total_phase_deg": [float(v) for v in phase]}}
    for name, values in peak_to_peak.items():
        result[name] = float(values[index])
        result["curve"][f"{name}_pp_ps"] = [float(v) for v in values]
    return result


# block measurements
def _loop_point(params):
    try:
        band = int(params["figures"][f"model_ring_band_n{blocks.LOOP_RATIO}"])
        target = 2 * blocks.LOOP_RATIO * params["f_ref_hz"]
        edge = float(params["figures"]["model_ring_edge_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"params lack the loop band or ring edge: {error}") from None
    vctrl = analysis.lock_vctrl(params, band, blocks.LOOP_RATIO - 6)
    return band, vctrl, target, edge


def ring_admittance(settings, band, vctrl, target, folder):
    """conductance and capacitance of the running ring and divide-by-two on VRING

    A sine of 1% rides on the rail, with exactly an even number of ring periods in one of its
    periods, so the ring's own current and its sidebands fall outside the tone's Fourier bin.
    """
    periods = max(1, round(target / (2 * ADMITTANCE_HZ)))
    tone = target / (2 * periods)
    swing = ADMITTANCE_SWING * VRING
    source = f"DC {VRING:g} SIN({VRING:g} {swing:.6g} {tone:.9e} 0 0 0)"
    bands = {bit: f"{level:g}" for bit, level in ring.band_levels(band, settings["vdd"]).items()}
    stop = ADMITTANCE_SETTLE + 1 / tone
    text = "\n".join([f"* ring and divide-by-two admittance on VRING at {settings['corner']}",
                      ring.bench_circuit(bands, f"{vctrl:.5f}", source),
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {blocks.STEP_RING} {stop + blocks.RUN_TAIL:.6e} 0 {blocks.STEP_RING} uic",
                      "wrdata supply_ring.txt v(vring) i(vr) i(vrd) v(ckp) v(ckn)",
                      "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "supply_ring", folder)
    table = ngspice.read_table(Path(folder) / "supply_ring.txt")
    time = table["time"]
    current = -(table["i(vr)"] + table["i(vrd)"])
    start = ADMITTANCE_SETTLE
    edges = differential_crossings(time, table["v(ckp)"], table["v(ckn)"])
    edges = edges[edges >= start]
    if edges.size < 2 * periods:
        raise MeasurementError(f"the ring gave {edges.size} rising edges in the window, {2 * periods} expected")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    voltage = regulator_measure.fourier_component(time, table["v(vring)"], tone, start, stop)
    admittance = regulator_measure.fourier_component(time, current, tone, start, stop) / voltage
    mean = regulator_measure.window_mean(time, current, start, stop)
    if admittance.real <= 0 or mean <= 0:
        raise MeasurementError(f"ring load of {admittance.real:g} S and {mean:g} A is not a load")
    return {"band": band, "vctrl_v": vctrl, "f_ring_hz": float(frequency), "tone_hz": tone,
            "current_a": mean, "conductance_s": float(admittance.real),
            "capacitance_f": float(admittance.imag / (2 * math.pi * tone)), "mean_ohm": VRING / mean}


def regulator_lines(name, high, load):
    """ldo and bias cell on VDD with VBG through its source resistance, loaded by the ring's
    small-signal equivalent, every net ending in name; a high control bit is the net high"""
    codes = " ".join(high if bit else "0" for bit in ngspice.bits(regulator.ICP_CODE, 6))
    select = " ".join(high if bit else "0" for bit in ngspice.bits(regulator.PRE_SEL, 2))
    resistance = 1 / load["conductance_s"]
    behind = VRING - load["current_a"] * resistance
    lines = [f"Rbg{name} vbgs vbg{name} {regulator.VBG_SOURCE}",
             f"Vout{name} vldo{name} vring{name} 0",
             f"xldo{name} vdd 0 vbg{name} {high} ibl{name} vldo{name} ldo",
             f"xbias{name} vdd 0 vbg{name} {high} {codes} {select} ibl{name} vbp{name} vbn{name} vpre{name} bias",
             "* pump mirror gates stand in for the charge pump",
             f"Cvbp{name} vbp{name} vdd {{5f*cscale}}",
             f"Cvbn{name} vbn{name} 0 {{5f*cscale}}",
             "* the ring as its incremental conductance, drawing its mean current at VRING",
             f"Vload{name} vload{name} 0 dc {behind:.6g}",
             f"Rload{name} vring{name} vload{name} {resistance:.6g}",
             f"Cload{name} vring{name} 0 {max(load['capacitance_f'], 0.0):.6g}"]
    lines += [f"Cw_{net}{name} {net}{name} 0 {{cwire*cscale}}" for net in ("vbg", "ibl", "vldo", "vring")]
    return lines


def rejection(settings, load, folder):
    """AC transfer from VDD to VRING of the regulator with its bias and the ring's small-signal load

    Two copies run side by side. The control inputs of the first come from a quiet source, as in
    the regulator and loop benches, and those of the second are the VDD node, as from the control
    logic. The lower rejection of the two is kept at each frequency.
    """
    extra = [tone for tone in TONES if not np.isclose(math.log10(tone) * PER_DECADE,
                                                      round(math.log10(tone) * PER_DECADE), atol=1e-6)]
    body = ["Vdd vdd 0 dc {vdd} ac 1",
            "Vhigh high 0 dc {vdd}",
            "Vbg vbgs 0 dc {vbg}",
            *regulator_lines("_quiet", "high", load),
            *regulator_lines("_logic", "vdd", load),
            regulator.GMIN,
            # a bias-select device's internal node is singular at tt with PRE_SEL on VDD
            ".options rshunt=1e12"]
    vectors = []
    for name in COPIES:
        vectors += [f"re{name}", f"im{name}"]
    parts = []
    for name in COPIES:
        parts += [f"let re{name} = real(v(vring{name}))", f"let im{name} = imag(v(vring{name}))"]
    control = ["op", "print " + " ".join(f"v(vring{name}) vout{name}#branch" for name in COPIES),
               f"ac dec {PER_DECADE} {SPAN[0]:g} {SPAN[1]:g}", *parts,
               f"wrdata supply_rejection_0.txt {' '.join(vectors)}"]
    for index, tone in enumerate(extra, start=1):
        control += [f"ac lin 1 {tone:g} {tone:g}", *parts,
                    f"wrdata supply_rejection_{index}.txt {' '.join(vectors)}"]
    text = "\n".join([f"* regulator rejection with the ring's small-signal load at {settings['corner']}",
                      ngspice.preamble(), *body, ".control", "set wr_singlescale", "set wr_vecnames",
                      *control, "echo DONE", ".endc", ".end", ""])
    log = ngspice.run(text, "supply_rejection", folder)
    values = ngspice.measures(log)
    for name in COPIES:
        if f"v(vring{name})" not in values or f"vout{name}#branch" not in values:
            raise MeasurementError(f"the operating point of regulator copy {name} was not printed")
    tables = [ngspice.read_table(Path(folder) / f"supply_rejection_{index}.txt") for index in range(len(extra) + 1)]
    frequency = np.concatenate([table["frequency"] for table in tables])
    order = np.argsort(frequency)
    result = {"freq_hz": [float(f) for f in frequency[order]]}
    transfers = {}
    for name in COPIES:
        try:
            transfer = np.concatenate([table[f"re{name}"] + 1j * table[f"im{name}"] for table in tables])[order]
        except KeyError as error:
            raise MeasurementError(f"rejection table lacks {error}") from None
        if np.any(transfer == 0) or not np.all(np.isfinite(transfer)):
            raise MeasurementError(f"the transfer of regulator copy {name} is zero or not finite")
        transfers[name] = transfer
        result[f"db{name}"] = [float(-20 * np.log10(abs(t))) for t in transfer]
        result[f"vring{name}_v"] = values[f"v(vring{name})"]
        result[f"load{name}_a"] = values[f"vout{name}#branch"]
    quiet, logic = transfers["_quiet"], transfers["_logic"]
    worse = np.where(np.abs(quiet) >= np.abs(logic), quiet, logic)
    result["db"] = [float(-20 * np.log10(abs(t))) for t in worse]
    result["phase_deg"] = [float(np.degrees(cmath.phase(t))) for t in worse]
    result["vring_v"] = result["vring_quiet_v"]
    return result


def _segments(levels, first, length):
    """PWL text holding each level for one segment, with SUPPLY_EDGE ramps between them"""
    pairs = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        moment = first + index * length
        pairs += [(moment, levels[index - 1]), (moment + SUPPLY_EDGE, level)]
    return "PWL(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in pairs) + ")"


def _segment_offsets(edges, starts, length, skip, period, reference):
    """mean edge time in each segment, modulo the period, relative to reference"""
    means = []
    for start in starts:
        inside = edges[(edges >= start + skip) & (edges < start + length)]
        if inside.size < 1:
            raise MeasurementError(f"no edge in the segment from {start:.4g} s")
        offsets = inside - reference
        offsets -= period * np.round(offsets / period)
        means.append(measurements.steady_mean(offsets, 0.5e-12))
    return means


def buffer_delays(settings, period, edge, folder):
    """delay of CKI and DIV from the ring's edge, against VDD and VRING held in segments"""
    vdd = settings["vdd"]
    cases = [(vdd, VRING), (vdd + BUFFER_VDD_STEP, VRING), (vdd - BUFFER_VDD_STEP, VRING),
             (vdd, VRING + BUFFER_VRING_STEP), (vdd, VRING - BUFFER_VRING_STEP)]
    starts = [BUFFER_FIRST + index * BUFFER_SEGMENT for index in range(len(cases))]
    stop = starts[-1] + BUFFER_SEGMENT
    high = period / 2 - edge
    timing = f"{period / 4:.4e} {edge:.4e} {edge:.4e} {high:.4e} {period:.6e}"
    divided = f"{period / 4 + period / 2:.4e} {edge:.4e} {edge:.4e} {period - edge:.4e} {2 * period:.6e}"
    lines = [f"VDD VDD 0 {_segments([case[0] for case in cases], BUFFER_FIRST, BUFFER_SEGMENT)}",
             f"VR VRING 0 {_segments([case[1] for case in cases], BUFFER_FIRST, BUFFER_SEGMENT)}",
             f"VCKP CKPS 0 PULSE(0 {VRING:g} {timing})",
             f"VCKN CKNS 0 PULSE({VRING:g} 0 {timing})",
             f"VDVR DIVRS 0 PULSE(0 {VRING:g} {divided})",
             f"VDVRB DIVRBS 0 PULSE({VRING:g} 0 {divided})",
             f"RCKP CKPS CKP {blocks.DIVIDER_OHMS:g}", f"RCKN CKNS CKN {blocks.DIVIDER_OHMS:g}",
             f"RDVR DIVRS DIVR {blocks.DIVIDER_OHMS:g}", f"RDVRB DIVRBS DIVRB {blocks.DIVIDER_OHMS:g}",
             "XD2 VRING 0 CKP CKN I IB Q QB div2",
             "* clock input of divn on I",
             "XCKLOADI VRING 0 I ckload",
             f"XO VRING VDD 0 I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV {ngspice.code_nets()} outputs"]
    lines += [f"Cw_{node} {node} 0 {{cwire*cscale}}" for node in ("CKP", "CKN", "I", "IB", "Q", "QB", "DIVR", "DIVRB")]
    lines += [f"Cstub_{node} {node} 0 {{{STUB_FF}f*cscale}}" for node in ("CKI", "CKIB", "CKQ", "CKQB", "CNT", "DIV")]
    lines.append(f".ic v(I)={VRING:g} v(IB)=0 v(Q)=0 v(QB)={VRING:g}")
    text = "\n".join([f"* output buffers against VDD and VRING at {settings['corner']}",
                      ngspice.preamble(["div2", "outputs"]), *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 1p {stop + blocks.RUN_TAIL:.6e} 0 1p uic",
                      "wrdata supply_buffers.txt v(cki) v(div) v(vdd)",
                      "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "supply_buffers", folder)
    table = ngspice.read_table(Path(folder) / "supply_buffers.txt")
    time = table["time"]
    result = {}
    for node in ("cki", "div"):
        edges = crossings(time, table[f"v({node})"], vdd / 2, "rise")
        edges = edges[edges >= starts[0]]
        if edges.size == 0:
            raise MeasurementError(f"no rising edges on {node.upper()}")
        means = _segment_offsets(edges, starts, BUFFER_SEGMENT, BUFFER_SKIP, 2 * period, edges[0])
        result[f"{node}_vdd"] = (means[1] - means[2]) / (2 * BUFFER_VDD_STEP)
        result[f"{node}_vring"] = (means[3] - means[4]) / (2 * BUFFER_VRING_STEP)
        result[f"{node}_vdd_up"] = (means[1] - means[0]) / BUFFER_VDD_STEP
        result[f"{node}_vdd_down"] = (means[0] - means[2]) / BUFFER_VDD_STEP
    return result


def detector_skew(settings, period, folder):
    """REF-to-UP less DIV-to-DN, against VDD held for DETECTOR_CYCLES cycles at each level"""
    vdd = settings["vdd"]
    levels = [vdd + DETECTOR_VDD_STEP, vdd - DETECTOR_VDD_STEP]
    first = DETECTOR_FIRST
    length = DETECTOR_CYCLES * period
    starts = [first + period / 2 + index * length for index in range(len(levels))]
    stop = starts[-1] + length
    edge = blocks.PFD_EDGE
    clock = f"PULSE(0 {vdd:g} {first:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})"
    bias = [f"VBGS VBGS 0 {settings['vbg']:g}", f"RBG VBGS VBG {blocks.VBG_OHMS:g}",
            *blocks.bias_lines("B", blocks.ICP_CODE, 1, settings)]
    lines = [f"VDD VDD 0 {_segments(levels, first + period / 2, length)}",
             *bias,
             f"VREF REFS 0 {clock}", f"RREF REFS REF {blocks.PFD_OHMS:g}",
             f"VDIV DIVS 0 {clock}", f"RDIV DIVS DIV {blocks.PFD_OHMS:g}",
             "XP VDD 0 REF DIV VDD UP UPB DN DNB pfd",
             f"VC VCTRL 0 {blocks.VPRE_MID:g}",
             "XC VDD 0 UP UPB DN DNB VBPB VBNB VDD VCTRL cp",
             "* with both clocks low the evaluate nodes float in the operating point, so they start high",
             f".ic v(xp.bu)={vdd:g} v(xp.bd)={vdd:g} v(xp.au)={vdd:g} v(xp.ad)={vdd:g}"]
    text = blocks.deck(f"detector skew against VDD at {settings['corner']}", lines,
                       [f"tran 1p {stop + blocks.RUN_TAIL:.6e} 0 {DETECTOR_STEP}",
                        "wrdata supply_pfd.txt v(ref) v(div) v(up) v(dn)"],
                       [".options rshunt=1e12"])
    ngspice.run(text, "supply_pfd", folder)
    table = ngspice.read_table(Path(folder) / "supply_pfd.txt")
    time = table["time"]
    ref = crossings(time, table["v(ref)"], vdd / 2, "rise")
    div = crossings(time, table["v(div)"], vdd / 2, "rise")
    skews = []
    up = crossings(time, table["v(up)"], vdd / 2, "rise")
    down = crossings(time, table["v(dn)"], vdd / 2, "rise")
    for level, start in zip(levels, starts):
        inside = (ref >= start) & (ref < start + length)
        if np.count_nonzero(inside) != DETECTOR_CYCLES:
            raise MeasurementError(f"{np.count_nonzero(inside)} REF edges at VDD {level:.3f} V, "
                                   f"{DETECTOR_CYCLES} expected")
        to_up = measurements.edge_delays(ref, up[(up >= start) & (up < start + length)], DETECTOR_CYCLES)
        to_down = measurements.edge_delays(div, down[(down >= start) & (down < start + length)], DETECTOR_CYCLES)
        if to_up.size != DETECTOR_CYCLES or to_down.size != DETECTOR_CYCLES:
            raise MeasurementError(f"{to_up.size} UP and {to_down.size} DN pulses at VDD {level:.3f} V")
        skews.append(measurements.steady_mean(to_up - to_down, 0.2e-12))
    return {"skew_s": (skews[0] + skews[1]) / 2, "s_per_v": (skews[0] - skews[1]) / (2 * DETECTOR_VDD_STEP)}


def pump_mismatch(settings, folder):
    """UP less DN current per unit of code, against VDD, on a VCTRL grid"""
    vdd = settings["vdd"]
    levels = [vdd + PUMP_VDD_STEP, vdd - PUMP_VDD_STEP]
    lines = blocks.supplies(settings) + blocks.bias_lines("B", blocks.ICP_CODE, 1, settings)
    lines += [f"VSW SWEEP 0 {PUMP_SPLIT:g}",
              "VMU SWEEP VCU 0", "VMD SWEEP VCD 0",
              "XU VDD 0 VDD 0 0 VDD VBPB VBNB VDD VCU cp",
              "XD VDD 0 0 VDD VDD 0 VBPB VBNB VDD VCD cp"]
    step = PUMP_GRID[1] - PUMP_GRID[0]
    control = []
    # two legs from the middle, as in the model's pump sweep
    for index, level in enumerate(levels):
        control += [f"alter VDD dc = {level:g}",
                    f"dc VSW {PUMP_SPLIT:g} {PUMP_GRID[0] - step / 2:g} {-step:g}",
                    f"wrdata supply_pump_low{index}.txt i(vmu) i(vmd)",
                    f"dc VSW {PUMP_SPLIT:g} {PUMP_GRID[-1] + step / 2:g} {step:g}",
                    f"wrdata supply_pump_high{index}.txt i(vmu) i(vmd)"]
    text = blocks.deck(f"pump mismatch against VDD at {settings['corner']}", lines, control, [".options rshunt=1e12"])
    ngspice.run(text, "supply_pump", folder)
    mismatch = []
    for index in range(len(levels)):
        low = ngspice.read_table(Path(folder) / f"supply_pump_low{index}.txt")
        high = ngspice.read_table(Path(folder) / f"supply_pump_high{index}.txt")
        sweep = np.concatenate([low["v-sweep"][:0:-1], high["v-sweep"]])
        up = -np.concatenate([low["i(vmu)"][:0:-1], high["i(vmu)"]])
        down = np.concatenate([low["i(vmd)"][:0:-1], high["i(vmd)"]])
        if sweep.size != len(PUMP_GRID) or not np.allclose(sweep, PUMP_GRID, atol=1e-6):
            raise MeasurementError(f"pump sweep gave VCTRL {sweep}, not the grid {PUMP_GRID}")
        inside = (sweep >= PUMP_SPAN[0] - 1e-6) & (sweep <= PUMP_SPAN[1] + 1e-6)
        if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
            raise MeasurementError(f"pump current reverses inside {PUMP_SPAN} V at VDD {levels[index]:.3f} V")
        mismatch.append(up - down)
    per_unit = (mismatch[0] - mismatch[1]) / (2 * PUMP_VDD_STEP) / blocks.ICP_CODE
    middle = (mismatch[0] + mismatch[1]) / 2 / blocks.ICP_CODE
    return {"vctrl_v": list(PUMP_GRID), "per_unit": [float(value) for value in per_unit],
            "mismatch_unit_a": [float(value) for value in middle]}


def supply_paths(settings, params, folder):
    """supply paths at the corner of settings: the regulator's rejection with the ring as its load,
    and the delay and current changes of the buffers, detector and pump per volt"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl, target, edge = _loop_point(params)
    period = 1 / target
    cpu = {}

    def timed(name, function, *arguments):
        began = blocks.child_cpu()
        result = function(*arguments)
        cpu[name] = blocks.child_cpu() - began
        return result

    load = timed("ring", ring_admittance, settings, band, vctrl, target, folder)
    curve = timed("rejection", rejection, settings, load, folder)
    buffers = timed("buffers", buffer_delays, settings, period, edge, folder)
    detector = timed("detector", detector_skew, settings, DETECTOR_PERIOD, folder)
    pump = timed("pump", pump_mismatch, settings, folder)
    cpu["total"] = sum(cpu.values())
    return {
        "corner": settings["corner"],
        "rejection": {key: curve[key] for key in ("freq_hz", "db", "phase_deg", "db_quiet", "db_logic")},
        "vring_v": curve["vring_v"],
        "load": load,
        "buffer_s_per_v": buffers,
        "detector_s_per_v": detector["s_per_v"],
        "detector_skew_s": detector["skew_s"],
        "pump_a_per_v": pump,
        "cpu_s": cpu,
    }

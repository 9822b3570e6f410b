import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
import ring  # noqa: E402
import ring_measure  # noqa: E402
from model import blocks  # noqa: E402
from model import ring_noise_measure as measure  # noqa: E402
from waveform import MeasurementError, crossings  # noqa: E402

# kicks
KICKS = 24
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 1.5e-12
KICK_SPACING = 1.5
FIRST_KICK = 6.5
SETTLE = 0.75
FIT_FROM = 3.0
STEPS_PER_CYCLE = 200

# period probe
PROBE_STOP = 1.6e-9
PROBE_STEP = "1.5p"

# bias points
BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e6, 1e7)
# flicker from bsimcmg falls 10 times a decade; a wider spread means the noise models changed
FLICKER_SLOPE_TOLERANCE = 0.2

# the third stage is the one measured, because CKP and CKN are the only stage outputs that the
# ring subcircuit brings out to a port where a kick source can be connected
INPUTS = ("x.p2", "x.n2")
OUTPUTS = ("ckp", "ckn")
LOADS = ("i", "ib", "q", "qb")
INTERNAL = ("x.x3.sn", "xd.xi.x", "xd.xq.x")


def constant_sources(settings, band):
    levels = ring.band_levels(band, settings["vdd"])
    return {bit: f"{levels[bit]:g}" for bit in range(5)}


def probe_period(settings, band, vctrl, folder):
    deck = "\n".join([
        f"* ring period probe, band {band}, VCTRL {vctrl:g} V at {settings['corner']}",
        ring.bench_circuit(constant_sources(settings, band), f"{vctrl:g}", f"{blocks.VRING:g}"),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {PROBE_STOP:.4e} 0 {PROBE_STEP} uic",
        "wrdata ring_noise_probe.txt v(ckp) v(ckn)",
        "echo DONE", ".endc", ".end", ""])
    ngspice.run(deck, "ring_noise_probe", folder)
    table = ngspice.read_table(folder / "ring_noise_probe.txt")
    frequency = ring_measure.window_frequencies(table["time"], table["v(ckp)"], table["v(ckn)"],
                                                [PROBE_STOP / 2], [PROBE_STOP])[0]
    return 1 / frequency


def kick_source(name, node, centres):
    # gaussian pulses in a behavioural source set no breakpoints, so the kicked run keeps the
    # time steps of an unkicked one (breakpoints moved the crossings by up to 15 fs)
    amplitude = KICK_CHARGE / (KICK_WIDTH * math.sqrt(math.pi))
    terms = " + ".join(f"exp(-((time-{centre:.6e})/{KICK_WIDTH:.3e})^2)" for centre in centres)
    return f"{name} 0 {node} I = {amplitude:.6e}*({terms})"


def kick_plan(period):
    centres = np.array([(FIRST_KICK + index * (KICK_SPACING + 1 / KICKS)) * period for index in range(KICKS)])
    nodes = np.array([OUTPUTS[index % 2] for index in range(KICKS)])
    return centres, nodes


def kicked_run(settings, band, vctrl, period, folder):
    centres, nodes = kick_plan(period)
    stop = centres[-1] + 2 * period
    probes = " ".join([f"v({node})" for node in OUTPUTS + INPUTS + LOADS + INTERNAL] + ["i(vr)"])
    deck = "\n".join([
        f"* ring impulse sensitivity, band {band}, VCTRL {vctrl:g} V at {settings['corner']}",
        ring.bench_circuit(constant_sources(settings, band), f"{vctrl:g}", f"{blocks.VRING:g}"),
        kick_source("BKP", "CKP", centres[nodes == "ckp"]),
        kick_source("BKN", "CKN", centres[nodes == "ckn"]),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e} uic",
        f"wrdata ring_noise_kicks.txt {probes}",
        "echo DONE", ".endc", ".end", ""])
    ngspice.run(deck, "ring_noise_kicks", folder)
    return ngspice.read_table(folder / "ring_noise_kicks.txt"), centres, nodes


def sensitivity(table, centres, nodes, period):
    time = table["time"]
    difference = table["v(ckp)"] - table["v(ckn)"]
    up = crossings(time, difference, 0.0, "rise")
    down = crossings(time, difference, 0.0, "fall")
    times = np.concatenate([up, down])
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    late = times > FIT_FROM * period
    fit = measure.kick_shifts(times[late], rising[late], centres, period, SETTLE)
    before = up[(up > FIT_FROM * period) & (up < centres[0] - SETTLE * period)]
    if before.size < 2:
        raise MeasurementError("fewer than two rising crossings before the first kick")
    phases = measure.kick_phases(centres, before[-1], fit["period_s"])
    h = fit["shift_s"] / KICK_CHARGE
    positive, negative = nodes == "ckp", nodes == "ckn"
    merged = measure.merged_isf(phases[positive], h[positive], phases[negative], h[negative])
    return {
        "reference_s": float(before[-1]),
        "first_kick_s": float(centres[0]),
        "first_rise_s": float(before[0]),
        "period_s": fit["period_s"],
        "residual_s": fit["residual_s"],
        "CKP": (phases[positive], h[positive]),
        "CKN": (phases[negative], h[negative]),
        "merged": merged,
    }


def bias_points(table, isf):
    """node voltages at BIAS_POINTS even phases in the two cycles before the first kick, with h at each

    Successive phases fall in alternate cycles, so the divide-by-two's two states are both taken.
    """
    period = isf["period_s"]
    index = np.arange(BIAS_POINTS)
    phases = (index + 0.5) / BIAS_POINTS
    moments = isf["first_rise_s"] + period * (phases + index % 2)
    if moments.max() > isf["first_kick_s"] - 3 * KICK_WIDTH:
        raise MeasurementError("the bias points run into the kicks")
    voltages = {node: np.interp(moments, table["time"], table[f"v({node})"])
                for node in OUTPUTS + INPUTS + LOADS + INTERNAL}
    merged_phase, merged_h = isf["merged"]
    return {
        "phase": phases,
        "voltage": voltages,
        "h_p": measure.periodic_interp(merged_phase, merged_h, phases),
        "h_n": measure.periodic_interp(merged_phase, merged_h, phases + 0.5),
    }


def noise_deck(settings, band, vctrl, points):
    """one frozen copy of the measured stage and its divide-by-two load for each bias point

    Each copy's outputs are held by sources whose currents, through 1 ohm transresistances, sum
    into OP (positive outputs), ON (negative outputs) and OS (both), the three noise outputs.
    """
    lines = [ngspice.preamble(levels=["div2"]),
             f"VR VRING 0 {blocks.VRING:g}",
             f"VRD VRD 0 {blocks.VRING:g}",
             f"VC VCTRL 0 dc {vctrl:g} ac 1"]
    lines += [f"VB{bit} BAND{bit} 0 {level}" for bit, level in constant_sources(settings, band).items()]
    voltage = points["voltage"]
    for copy in range(BIAS_POINTS):
        held = {"P2": voltage["x.p2"], "N2": voltage["x.n2"], "CKP": voltage["ckp"], "CKN": voltage["ckn"],
                "I": voltage["i"], "IB": voltage["ib"], "Q": voltage["q"], "QB": voltage["qb"]}
        lines += [f"V{node}{copy} {node}{copy} 0 {value[copy]:.6f}" for node, value in held.items()]
        bands = "BAND4 BAND3 BAND2 BAND1 BAND0"
        lines += [f"XS{copy} VRING 0 VCTRL {bands} P2{copy} N2{copy} CKP{copy} CKN{copy} ring_stage",
                  f"XD{copy} VRD 0 CKP{copy} CKN{copy} I{copy} IB{copy} Q{copy} QB{copy} div2"]
        below = {chain: "0" if copy == 0 else f"{chain}{copy - 1}" for chain in ("OP", "ON", "OS")}
        lines += [f"HP{copy} OP{copy} {below['OP']} VCKP{copy} 1",
                  f"HN{copy} ON{copy} {below['ON']} VCKN{copy} 1",
                  f"HSP{copy} OSP{copy} {below['OS']} VCKP{copy} 1",
                  f"HSN{copy} OS{copy} OSP{copy} VCKN{copy} 1"]

    # without a start the operating point fails cold and falls back to a slow transient, so the
    # stage's source node and the latches' tail nodes start from the transient and the band
    # capacitors' floating nodes from the rail
    netlist = blocks.netlist_text()
    floating = [node for node in measure.internal_nodes(netlist, "ring_stage") if node != "sn"]
    for copy in range(BIAS_POINTS):
        start = [f"v(xs{copy}.sn)={voltage['x.x3.sn'][copy]:.6f}",
                 f"v(xd{copy}.xi.x)={voltage['xd.xi.x'][copy]:.6f}",
                 f"v(xd{copy}.xq.x)={voltage['xd.xq.x'][copy]:.6f}"]
        start += [f"v(xs{copy}.{node})={blocks.VRING:g}" for node in floating]
        lines.append(".nodeset " + " ".join(start))
    last = BIAS_POINTS - 1
    low, high = NOISE_FREQUENCIES
    sweep = f"dec 1 {low:g} {high:g} 1"
    control = ["set filetype=ascii", "op",
               "print " + " ".join(f"v(xs{copy}.sn)" for copy in range(BIAS_POINTS))]
    for index, output in enumerate(("op", "on", "os")):
        control += [f"noise v({output}{last}) VC {sweep}", f"setplot noise{2 * index + 1}",
                    f"write ring_noise_{output}.raw"]
    # the band capacitors' nodes float while their switches are off, and cold they leave the
    # operating point singular without a shunt
    lines.append(".options rshunt=1e10")
    return "\n".join([f"* ring stage noise at {BIAS_POINTS} bias points, band {band}, VCTRL {vctrl:g} V "
                      f"at {settings['corner']}", *lines, ".control", *control, "echo DONE", ".endc", ".end", ""])


def device_noise(settings, band, vctrl, points, folder):
    """white (A^2/Hz) and flicker (A^2) powers of every device into OP, ON and OS at each bias point"""
    text = ngspice.run(noise_deck(settings, band, vctrl, points), "ring_noise_devices", folder)
    frozen = ngspice.measures(text)
    source = np.array([frozen.get(f"v(xs{copy}.sn)", np.nan) for copy in range(BIAS_POINTS)])
    if not np.all(np.isfinite(source)):
        raise MeasurementError("the frozen stages' source nodes are missing from the log")

    netlist = blocks.netlist_text()
    stage = measure.device_names(netlist, "ring_stage")
    latch = measure.device_names(netlist, "dlatch")
    places = [("", "xs{copy}", element) for element in stage]
    places += [(f"{half}.", f"xd{{copy}}.{half}", element) for half in ("xi", "xq") for element in latch]

    low, high = NOISE_FREQUENCIES
    tables = {}
    for output in ("op", "on", "os"):
        path = folder / f"ring_noise_{output}.raw"
        if not path.is_file():
            raise MeasurementError(f"noise output missing: {path}")
        tables[output] = measure.read_raw(path.read_text())
        frequency = tables[output].get("frequency")
        if frequency is None or frequency.size != 2 or not np.allclose(frequency, NOISE_FREQUENCIES):
            raise MeasurementError(f"noise output {output} is not at {low:g} and {high:g} Hz")

    white, flicker, slope = {}, {}, [0.0, 0.0]
    for prefix, template, element in places:
        label = f"{prefix}{element}".upper()
        white[label], flicker[label] = [], []
        for output in ("op", "on", "os"):
            table = tables[output]
            total, slow = [], []
            for copy in range(BIAS_POINTS):
                path = template.format(copy=copy)
                names = (measure.vector_name(path, element), measure.vector_name(path, element, "_1overf"))
                if names[0] not in table or names[1] not in table:
                    raise MeasurementError(f"noise of {path}.{element} is missing from output {output}")
                total.append(table[names[0]] ** 2)
                slow.append(table[names[1]] ** 2)
            total, slow = np.array(total), np.array(slow)
            if not (np.all(np.isfinite(total)) and np.all(np.isfinite(slow))) or np.any(total < 0):
                raise MeasurementError(f"noise of {label} into {output} is not finite and positive")
            white[label].append(np.maximum(total[:, 0] - slow[:, 0], 0.0))
            flicker[label].append(slow[:, 0] * low)
            if output != "os":
                slope[0] += slow[:, 0].sum()
                slope[1] += slow[:, 1].sum()
    if not slope[1] > 0:
        raise MeasurementError("no device shows flicker noise")
    if abs(slope[0] / slope[1] / (high / low) - 1) > FLICKER_SLOPE_TOLERANCE:
        raise MeasurementError(f"flicker falls {slope[0] / slope[1]:.3g} times from {low:g} to {high:g} Hz")
    if not any(np.sum(white[label]) > 0 for label in white):
        raise MeasurementError("no device shows white noise")
    return white, flicker, source


def ring_noise(settings, band, vctrl, folder):
    """free-running ring timing jitter S_tau(f) = a / f^2 + b / f^3 at one band and VCTRL"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = blocks.child_cpu()

    period = probe_period(settings, band, vctrl, folder)
    probed = blocks.child_cpu()
    table, centres, nodes = kicked_run(settings, band, vctrl, period, folder)
    kicked = blocks.child_cpu()
    isf = sensitivity(table, centres, nodes, period)
    points = bias_points(table, isf)
    white, flicker, source = device_noise(settings, band, vctrl, points, folder)
    spent = blocks.child_cpu()
    result = measure.jitter_coefficients(points["h_p"], points["h_n"], white, flicker)

    time = table["time"]
    window = (isf["first_rise_s"], isf["first_rise_s"] + 2 * isf["period_s"])
    current = -ring_measure.window_means(time, table["i(vr)"], [window[0]], [window[1]])[0]
    power = blocks.VRING * current
    f_ring = 1 / isf["period_s"]
    a, b = result["white_s2"], result["flicker_s3"]
    return {
        "f_ring_hz": f_ring,
        "white_s2": a,
        "flicker_s3": b,
        "by_device": result["white_share"],
        "flicker_by_device": result["flicker_share"],
        "flicker_corner_hz": measure.flicker_corner(a, b),
        "phase_noise_dbc": {f"{offset:g}": measure.phase_noise_dbc(a, b, f_ring, offset)
                            for offset in (1e6, 1e7)},
        "kappa": measure.kappa(a),
        "power_w": power,
        "fom_db": measure.figure_of_merit(a, f_ring, power),
        "isf": {node: {"phase": isf[node][0].tolist(), "s_per_c": isf[node][1].tolist()} for node in ("CKP", "CKN")},
        "fit_residual_s": isf["residual_s"],
        "kick_charge_c": KICK_CHARGE,
        "bias_phase": points["phase"].tolist(),
        "source_node_error_v": float(np.max(np.abs(source - points["voltage"]["x.x3.sn"]))),
        "cpu_s": spent - began,
        "cpu_parts_s": {"probe": probed - began, "kicks": kicked - probed, "noise": spent - kicked},
    }

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
from model import blocks  # noqa: E402
from model import blocks_measure as measurements  # noqa: E402
from waveform import MeasurementError, crossings  # noqa: E402

RATIO = blocks.LOOP_RATIO
F_REF = blocks.F_REF
VRING = blocks.VRING
LEVELS = ("div2", "divn", "outputs")

# dividers transient
CLOCK_OHMS = blocks.DIVIDER_OHMS
STUB_FF = blocks.STUB_FF
LOGIC_LOAD_FF = 2
SETTLE = 1e-9
DIVIDER_STOP = 5.0e-9
SAVE_FROM = 3.5e-9

# detector transient
# REF and DIV run at 1 GHz here, which leaves every node settled before each edge as at 250 MHz
PFD_OHMS = blocks.PFD_OHMS
PFD_EDGE = blocks.PFD_EDGE
PFD_FIRST = 0.3e-9
PFD_PERIOD = 1e-9
PFD_TAIL = 0.4e-9

# crossings
SLOPE_SPAN = 2e-12
STAGE_WINDOW = 60e-12
SIDE_WINDOW = 60e-12

# noise sweep
NOISE_START = 10e3
NOISE_STOP = 1e12
NOISE_POINTS = 10
HOLD_HENRY = 1e3
TAIL_LIMIT = 0.05
TOTAL_AGREEMENT = 0.02
# above the flicker corner and below every node's pole, so the density there is the white level
WHITE_AT = 100e6

# edge paths, each stage in causal order, the last one the output
# a side node crosses with its partner and is counted as the complementary output is in
# A novel wideband low phase noise 2:1 frequency divider (Section 4)
DIV2_PATHS = {
    "I": {"path": [("i", "rise", "ring")], "side": [("ib", "fall", "ring", "i")]},
    "Q": {"path": [("q", "rise", "ring")], "side": [("qb", "fall", "ring", "q")]},
}
BUFFER_PATHS = {
    "CKI": {"path": [("xo.xcki.ab", "fall", "vdd"), ("cki", "rise", "vdd")],
            "side": [("xo.xcki.a", "rise", "vdd", "xo.xcki.ab")]},
    "CKQ": {"path": [("xo.xckq.ab", "fall", "vdd"), ("ckq", "rise", "vdd")],
            "side": [("xo.xckq.a", "rise", "vdd", "xo.xckq.ab")]},
}
DIVN_PATHS = {
    "DIVR": {"path": [("xdn.xpre1.y", "fall", "ring"), ("xdn.q1b", "rise", "ring"), ("xdn.q1", "fall", "ring"),
                      ("xdn.pck", "rise", "ring"), ("xdn.xcnt2.y", "fall", "ring"),
                      ("xdn.xcnt2.qb", "rise", "ring"), ("xdn.bb", "fall", "ring"), ("xdn.b", "rise", "ring"),
                      ("xdn.bx", "fall", "ring"), ("divr", "rise", "ring")], "side": []},
    "DIV": {"path": [("xo.xdiv.ab", "fall", "vdd"), ("div", "rise", "vdd")],
            "side": [("xo.xdiv.a", "rise", "vdd", "xo.xdiv.ab")]},
}
DETECTOR_PATHS = {
    "UP": {"path": [("xp.bu", "fall", "vdd"), ("xp.qu", "rise", "vdd"), ("xp.su", "fall", "vdd"),
                    ("up", "rise", "vdd")], "side": []},
    "DN": {"path": [("xp.bd", "fall", "vdd"), ("xp.qd", "rise", "vdd"), ("xp.sd", "fall", "vdd"),
                    ("dn", "rise", "vdd")], "side": []},
}


# flat netlist
def element_nodes(kind, fields):
    if kind == "n":
        if len(fields) < 6 or "=" in fields[5]:
            raise MeasurementError(f"device line without four terminals and a model: {' '.join(fields)}")
        return fields[1:5]
    if kind in "rclv":
        return fields[1:3]
    if kind == "x":
        return fields[1:-1]
    raise MeasurementError(f"element {fields[0]} is of a kind that the flattener does not know")


def flatten(lines, cells, prefix="", mapping=None):
    """(name, kind, nodes, line) of every primitive element under lines, with ngspice's hierarchical names"""
    mapping = mapping or {}
    elements = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind = fields[0][0].lower()
        nodes = []
        for node in element_nodes(kind, fields):
            node = node.lower()
            if node in ("0", "gnd"):
                nodes.append("0")
            elif node in mapping:
                nodes.append(mapping[node])
            else:
                nodes.append(prefix + node)
        name = prefix + fields[0].lower()
        if kind == "x":
            cell = fields[-1].lower()
            if cell not in cells:
                raise MeasurementError(f"subcircuit {cell} of {name} is not in the netlist")
            ports, body = cells[cell]
            if len(ports) != len(nodes):
                raise MeasurementError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            elements += flatten(body, cells, name + ".", dict(zip(ports, nodes)))
        else:
            elements.append((name, kind, nodes, line))
    return elements


def library(texts):
    cells = {}
    for text in texts:
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
            lines = measurements.subcircuit(text, match.group(1))
            cells[match.group(1).lower()] = ([port.lower() for port in lines[0].split()[2:]], lines[1:])
    return cells


def source_nodes(elements):
    return {node for name, kind, nodes, _ in elements if kind == "v" for node in nodes} | {"0"}


def free_nodes(elements, target):
    """the target and the stack nodes behind it that only device channels and capacitors reach"""
    fixed = source_nodes(elements)
    roles = {}
    for name, kind, nodes, _ in elements:
        for index, node in enumerate(nodes):
            channel = kind == "n" and index in (0, 2)
            roles.setdefault(node, set()).add("channel" if channel else "capacitor" if kind == "c" else "other")
    if target not in roles:
        raise MeasurementError(f"node {target} is not in the circuit")
    free, queue = {target}, [target]
    while queue:
        node = queue.pop()
        for name, kind, nodes, _ in elements:
            if kind != "n" or node not in (nodes[0], nodes[2]):
                continue
            other = nodes[2] if nodes[0] == node else nodes[0]
            if other in free or other in fixed or roles[other] - {"channel", "capacitor"}:
                continue
            free.add(other)
            queue.append(other)
    return free


def touching(elements, free):
    return [element for element in elements if element[1] in "nrc" and set(element[2]) & free]


# held circuit at one crossing
def spice_name(node):
    return node.replace(".", "_")


def held_deck(title, elements, free, target, voltages):
    """devices around the free nodes, every other node on a source at its value at the crossing

    The free nodes are set through large inductors, so the operating point is the transient's own
    at the crossing while the noise sees each node's own impedance.
    """
    parts = touching(elements, free)
    nodes = sorted({node for _, _, names, _ in parts for node in names} - {"0"})
    # KLU breaks .noise, so the sparse solver is named although it is the default
    lines = [f"* {title}", f".include {ngspice.environment('SIGNOFF_HEADER')}", ".options sparse"]
    for index, node in enumerate(nodes):
        if node not in voltages:
            raise MeasurementError(f"no transient value for node {node}")
        if node in free:
            source = "AC 1" if node == target else ""
            lines += [f"Vhold{index} hold{index} 0 {voltages[node]:.6f} {source}".rstrip(),
                      f"Lhold{index} hold{index} {spice_name(node)} {HOLD_HENRY:g}"]
        else:
            lines.append(f"Vfix{index} {spice_name(node)} 0 {voltages[node]:.6f}")
    devices = {}
    for index, (name, kind, names, line) in enumerate(parts):
        fields = line.split(None, len(names) + 1)
        tail = fields[len(names) + 1] if len(fields) > len(names) + 1 else ""
        label = f"{kind}e{index}"
        lines.append(f"{label} {' '.join(spice_name(node) for node in names)} {tail}".rstrip())
        if kind != "c":
            devices[label] = name
    source = next(f"vhold{index}" for index, node in enumerate(nodes) if node == target)
    return lines, devices, source


def noise_deck(lines, target, source, name):
    control = [f"noise v({spice_name(target)}) {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
               "setplot noise2", "print all", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt onoise_spectrum"]
    return "\n".join([*lines, ".control", *control, "echo DONE", ".endc", ".end", ""])


# noise output
def integrate(frequency, density):
    """integral of density squared over frequency, power law between points, with a 1/f^2 tail"""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 3:
        raise MeasurementError("a noise spectrum needs three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise MeasurementError("the noise spectrum holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise MeasurementError("the noise spectrum must have rising positive frequencies and positive density")
    low, high = frequency[:-1], frequency[1:]
    ratio = high / low
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1)
    pieces = np.where(flat, power[:-1] * low * np.log(ratio),
                      power[:-1] * low * (ratio ** safe - 1) / np.where(flat, 1.0, safe))
    band = float(np.sum(pieces))
    tail = float(power[-1] * frequency[-1])
    return band, tail


def device_totals(log, devices):
    """rms output noise of each device, summed over its generators in the integrated noise plot

    The total that ngspice prints for a whole top-level OSDI device can be far off while its
    generators are right, so a transistor is taken from its generators and a resistor from its total.
    """
    totals = {}
    pattern = re.compile(r"^\s*onoise_total_(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
    for name, value in pattern.findall(log):
        label, _, generator = name.partition("_")
        if label not in devices or bool(generator) != label.startswith("n"):
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise MeasurementError(f"noise of {name} reads {value}") from error
        if not math.isfinite(number) or number < 0:
            raise MeasurementError(f"noise of {name} is {value}")
        totals[devices[label]] = totals.get(devices[label], 0.0) + number ** 2
    match = re.search(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise MeasurementError("the noise output holds no onoise_total")
    return float(match.group(1)), totals


def node_noise(spectrum, log, devices):
    """rms noise voltage of a node, each device's share of its square and its noise bandwidth"""
    if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
        raise MeasurementError(f"the noise spectrum has columns {sorted(spectrum)}")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    band, tail = integrate(frequency, density)
    if tail > TAIL_LIMIT * (band + tail):
        raise MeasurementError(f"{100 * tail / (band + tail):.1f}% of the noise lies above the sweep")
    total, squares = device_totals(log, devices)
    if not squares:
        raise MeasurementError("the noise output names none of the held devices")
    summed = sum(squares.values())
    for name, value in ((f"onoise_total {total:.4g} V", total ** 2), (f"the devices' sum {summed ** 0.5:.4g} V", summed)):
        if abs(value - band) > TOTAL_AGREEMENT * band:
            raise MeasurementError(f"{name} differs from the integrated spectrum {band ** 0.5:.4g} V")
    white = np.interp(math.log(WHITE_AT), np.log(frequency), density)
    return (math.sqrt(band + tail), ranked({name: value / summed for name, value in squares.items()}),
            (band + tail) / white ** 2)


def ranked(shares):
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


# crossings
def crossing_slope(time, value, at, span=SLOPE_SPAN):
    """dV/dt at a crossing, a straight line fitted over the points within span of it"""
    inside = np.abs(time - at) <= span
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points within {span:g} s of the crossing at {at:g} s")
    return float(np.polyfit(time[inside] - at, value[inside], 1)[0])


def pick_crossings(table, spec, levels, anchor_after):
    """crossing time of each stage, walking back from the output's last edge after anchor_after"""
    time = table["time"]

    def edges(node, edge, domain):
        return crossings(time, vector(table, node), levels[domain], edge)

    picked = {}
    path = spec["path"]
    node, edge, domain = path[-1]
    found = edges(node, edge, domain)
    found = found[found > anchor_after]
    if found.size == 0:
        raise MeasurementError(f"no {edge} of {node} after {anchor_after:g} s")
    later = found[-1]
    picked[node] = (edge, domain, later)
    for node, edge, domain in reversed(path[:-1]):
        found = edges(node, edge, domain)
        found = found[(found <= later) & (found > later - STAGE_WINDOW)]
        if found.size == 0:
            raise MeasurementError(f"no {edge} of {node} within {STAGE_WINDOW:g} s before the next stage")
        later = found[-1]
        picked[node] = (edge, domain, later)
    for node, edge, domain, partner in spec["side"]:
        found = edges(node, edge, domain)
        at = picked[partner][2]
        found = found[np.abs(found - at) <= SIDE_WINDOW]
        if found.size == 0:
            raise MeasurementError(f"no {edge} of {node} within {SIDE_WINDOW:g} s of {partner}")
        picked[node] = (edge, domain, found[np.argmin(np.abs(found - at))])
    return picked


def vector(table, node):
    key = f"v({node})"
    if key not in table:
        raise MeasurementError(f"the transient did not save {key}")
    return table[key]


# sigma
def edge_sigma(nodes):
    """timing sigma of one edge from its nodes' noise voltages and slopes, and each device's share"""
    if not nodes:
        raise MeasurementError("an edge needs one node or more")
    variance, shares = 0.0, {}
    for node in nodes:
        slope, noise = node["slope_v_per_s"], node["noise_v"]
        if not (math.isfinite(slope) and math.isfinite(noise)) or slope == 0 or noise < 0:
            raise MeasurementError(f"node {node.get('node')} has slope {slope} and noise {noise}")
        part = (noise / slope) ** 2
        variance += part
        for name, share in node["by_device"].items():
            shares[name] = shares.get(name, 0.0) + share * part
    if variance == 0:
        raise MeasurementError("every node of the edge is silent")
    return math.sqrt(variance), ranked({name: value / variance for name, value in shares.items()})


def worst_edge(edges):
    """name and figures of the edge with the largest sigma"""
    if not edges:
        raise MeasurementError("no edges to choose from")
    name = max(edges, key=lambda key: edges[key]["sigma_s"])
    return name, edges[name]


def worst_entry(edges, outputs, rate_hz):
    """figures of the worst of several outputs, each its own edge"""
    name, chosen = worst_edge(edges)
    final = chosen["nodes"][outputs[name]]
    return {"sigma_s": chosen["sigma_s"], "rate_hz": rate_hz, "slope_v_per_s": final["slope_v_per_s"],
            "noise_v": final["noise_v"], "by_device": chosen["by_device"], "worst": name, "edges": edges}


def joined_entry(edges, output, rate_hz):
    """figures of one edge made of several paths in turn, their variances added"""
    nodes = [node for edge in edges.values() for node in edge["nodes"].values()]
    sigma, shares = edge_sigma(nodes)
    edge, node = output
    final = edges[edge]["nodes"][node]
    return {"sigma_s": sigma, "rate_hz": rate_hz, "slope_v_per_s": final["slope_v_per_s"],
            "noise_v": final["noise_v"], "by_device": shares, "edges": edges}


# simulation
def run_edges(elements, table, specs, anchor_after, levels, folder, prefix, settings):
    results = {}
    for label, spec in specs.items():
        picked = pick_crossings(table, spec, levels, anchor_after)
        nodes = {}
        for node, (edge, domain, at) in picked.items():
            voltages = {name[2:-1]: float(np.interp(at, table["time"], column))
                        for name, column in table.items() if name.startswith("v(")}
            free = free_nodes(elements, node)
            name = f"{prefix}_{label.lower()}_{spice_name(node)}"
            lines, devices, source = held_deck(f"edge noise of {node} {edge} at {at * 1e12:.2f} ps, "
                                               f"{settings['corner']}", elements, free, node, voltages)
            log = ngspice.run(noise_deck(lines, node, source, name), name, folder)
            noise, shares, bandwidth = node_noise(ngspice.read_table(Path(folder) / f"{name}.txt"), log, devices)
            nodes[node] = {"edge": edge, "time_s": at, "level_v": levels[domain],
                           "slope_v_per_s": crossing_slope(table["time"], vector(table, node), at),
                           "noise_v": noise, "noise_bandwidth_hz": bandwidth, "by_device": shares}
            nodes[node]["sigma_s"] = abs(noise / nodes[node]["slope_v_per_s"])
        sigma, shares = edge_sigma(list(nodes.values()))
        results[label] = {"sigma_s": sigma, "by_device": shares, "nodes": nodes}
    return results


def saved_nodes(elements, specs):
    wanted = set()
    for spec in specs:
        for stage in spec["path"] + spec["side"]:
            for _, _, nodes, _ in touching(elements, free_nodes(elements, stage[0])):
                wanted.update(nodes)
    return sorted(wanted - {"0"})


def divider_circuit(settings):
    vdd = settings["vdd"]
    period = 1 / (2 * RATIO * F_REF)
    # the ring's edge, as the divider bench takes it
    edge = period / 6
    nsel = RATIO - 6
    timing = f"{period / 4:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.6e}"
    lines = [f"VDD VDD 0 {vdd:g}", f"VR VRING 0 {VRING:g}",
             f"VCKP CKPS 0 PULSE(0 {VRING:g} {timing})",
             f"VCKN CKNS 0 PULSE({VRING:g} 0 {timing})",
             f"RCKP CKPS CKP {CLOCK_OHMS:g}", f"RCKN CKNS CKN {CLOCK_OHMS:g}",
             f"VN1 NSEL1 0 {vdd if nsel & 2 else 0:g}", f"VN0 NSEL0 0 {vdd if nsel & 1 else 0:g}",
             "XD2 VRING 0 CKP CKN I IB Q QB div2",
             "XDN VRING 0 I NSEL1 NSEL0 DIVR DIVRB divn",
             f"XO VRING VDD 0 I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV {ngspice.code_nets()} outputs"]
    lines += [f"Cw_{node} {node} 0 {{cwire*cscale}}" for node in ("CKP", "CKN", "I", "IB", "Q", "QB", "DIVR", "DIVRB")]
    lines += [f"Cstub_{node} {node} 0 {{{STUB_FF}f*cscale}}" for node in ("CKI", "CKIB", "CKQ", "CKQB")]
    lines += [f"Cload_{node} {node} 0 {LOGIC_LOAD_FF}f" for node in ("CNT", "DIV")]
    return lines


def divider_edges(settings, folder):
    lines = divider_circuit(settings)
    cells = library([blocks.netlist_text()] + [(ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS])
    elements = flatten(lines, cells)
    specs = {**DIV2_PATHS, **BUFFER_PATHS, **DIVN_PATHS}
    saved = saved_nodes(elements, specs.values())
    precharged = " ".join(f"v(xdn.{flop}.y)={VRING:g}" for flop in ("xpre1", "xpre2", "xcnt1", "xcnt2"))
    lines += [f".ic v(I)={VRING:g} v(IB)=0 v(Q)=0 v(QB)={VRING:g}",
              f".ic v(xdn.q1b)=0 v(xdn.q2b)={VRING:g} v(xdn.ab)=0 v(xdn.xcnt2.qb)=0 {precharged}"]
    probes = " ".join(f"v({node})" for node in saved)
    text = "\n".join([f"* edge noise, dividers at {settings['corner']}", ngspice.preamble(list(LEVELS)), *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.5p {DIVIDER_STOP:.4e} {SAVE_FROM:.4e} 1p uic",
                      f"wrdata edge_noise_dividers.txt {probes}",
                      "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "edge_noise_dividers", folder)
    table = ngspice.read_table(Path(folder) / "edge_noise_dividers.txt")
    levels = {"ring": VRING / 2, "vdd": settings["vdd"] / 2}
    return {
        "div2": run_edges(elements, table, DIV2_PATHS, SETTLE, levels, folder, "edge_noise_div2", settings),
        "buffer": run_edges(elements, table, BUFFER_PATHS, SETTLE, levels, folder, "edge_noise_buffer", settings),
        "divn": run_edges(elements, table, DIVN_PATHS, SETTLE, levels, folder, "edge_noise_divn", settings),
    }


def detector_circuit(settings):
    vdd = settings["vdd"]
    period = PFD_PERIOD
    clock = (f"PULSE(0 {vdd:g} {PFD_FIRST:.4e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} "
             f"{period / 2 - PFD_EDGE:.4e} {period:.4e})")
    lines = blocks.supplies(settings) + blocks.bias_lines("B", blocks.ICP_CODE, 1, settings)
    lines += [f"VREF REFS 0 {clock}", f"RREF REFS REF {PFD_OHMS:g}",
              f"VDIV DIVS 0 {clock}", f"RDIV DIVS DIV {PFD_OHMS:g}",
              f"VEN EN 0 {vdd:g}",
              "XP VDD 0 REF DIV EN UP UPB DN DNB pfd",
              f"VC VCTRL 0 {blocks.VPRE_MID:g}",
              "XC VDD 0 UP UPB DN DNB VBPB VBNB EN VCTRL cp"]
    lines += [f"Cw_{node} {node} 0 {{cwire*cscale}}" for node in ("UP", "UPB", "DN", "DNB")]
    return lines


def detector_edges(settings, folder):
    vdd = settings["vdd"]
    lines = detector_circuit(settings)
    elements = flatten(lines, library([blocks.netlist_text()]))
    saved = saved_nodes(elements, DETECTOR_PATHS.values())
    lines += ["* with both clocks low the evaluate nodes float in the operating point, so they start high",
              f".ic v(xp.bu)={vdd:g} v(xp.bd)={vdd:g} v(xp.au)={vdd:g} v(xp.ad)={vdd:g}"]
    # the second pair of edges, after the first cycle from the preset state
    stop = PFD_FIRST + PFD_PERIOD + PFD_TAIL
    probes = " ".join(f"v({node})" for node in saved)
    text = "\n".join([f"* edge noise, detector at {settings['corner']}", ngspice.preamble(), *lines,
                      ".options rshunt=1e12",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.5p {stop:.4e} 0 1p",
                      f"wrdata edge_noise_detector.txt {probes}",
                      "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "edge_noise_detector", folder)
    table = ngspice.read_table(Path(folder) / "edge_noise_detector.txt")
    levels = {"vdd": vdd / 2}
    return run_edges(elements, table, DETECTOR_PATHS, PFD_FIRST + PFD_PERIOD / 2, levels, folder,
                     "edge_noise_detector", settings)


def edge_noise(settings, folder):
    """timing sigma of the divider, buffer and detector edges at the corner of settings, at N = 7"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = blocks.child_cpu()
    dividers = divider_edges(settings, folder)
    detector = detector_edges(settings, folder)
    output_rate = RATIO * F_REF
    result = {
        "div2": worst_entry(dividers["div2"], {"I": "i", "Q": "q"}, output_rate),
        "buffer": worst_entry(dividers["buffer"], {"CKI": "cki", "CKQ": "ckq"}, output_rate),
        "divn": joined_entry(dividers["divn"], ("DIV", "div"), F_REF),
        "detector": joined_entry(detector, ("UP", "up"), F_REF),
        "cpu_s": blocks.child_cpu() - began,
    }
    print(f"edge noise: {result['cpu_s']:.1f} s of ngspice cpu", file=sys.stderr)
    return result


def main():
    settings = ngspice.corner()
    folder = ngspice.workdir()
    result = edge_noise(settings, folder)
    (folder / "edge_noise.json").write_text(json.dumps(result, indent=1))
    for edge in ("div2", "buffer", "divn", "detector"):
        figures = result[edge]
        print(f"edge_{edge}_sigma_fs = {figures['sigma_s'] * 1e15:.2f}")
        print(f"edge_{edge}_rate_mhz = {figures['rate_hz'] / 1e6:.0f}")
        print(f"edge_{edge}_slope_v_per_ns = {figures['slope_v_per_s'] * 1e-9:.2f}")
        print(f"edge_{edge}_noise_mv = {figures['noise_v'] * 1e3:.3f}")
        for name, path in figures["edges"].items():
            for node, values in path["nodes"].items():
                top = ", ".join(f"{device} {share:.2f}" for device, share in list(values["by_device"].items())[:2])
                print(f"{edge} {name} {node} {values['edge']}: {values['sigma_s'] * 1e15:.1f} fs, "
                      f"{values['noise_v'] * 1e3:.3f} mV over {values['slope_v_per_s'] * 1e-9:.2f} V/ns, "
                      f"noise bandwidth {values['noise_bandwidth_hz'] / 1e9:.1f} GHz ({top})")
    print(f"edge_noise_cpu_s = {result['cpu_s']:.1f}")
    print(f"cpu time: {ngspice.cpu_seconds():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"edge noise: {error}", file=sys.stderr)
        sys.exit(1)

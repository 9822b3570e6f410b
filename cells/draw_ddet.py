"""Writes cells/ddet.sch: places the detector's devices by function and routes its wires.

Run `python3 cells/draw_ddet.py` after a change here; the schematic is generated and committed.
"""
import random
import sys
from pathlib import Path

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("CKI", "ipin"), ("CKIB", "ipin"), ("CKQ", "ipin"),
    ("CKQB", "ipin"), ("REF", "ipin"), ("SEL1", "ipin"), ("SEL0", "ipin"), ("CHOP", "ipin"),
    ("ZERO", "ipin"), ("TRIM6", "ipin"), ("TRIM5", "ipin"), ("TRIM4", "ipin"), ("TRIM3", "ipin"),
    ("TRIM2", "ipin"), ("TRIM1", "ipin"), ("TRIM0", "ipin"), ("EN", "ipin"), ("CMP", "opin"),
]

# nets drawn as labels at every pin: rails and controls that cross the sheet
LABELLED = {"VDD", "VSS", "EN", "ENB", "CHOP", "CHOPB", "CLK", "VDDT"}
# inner nets named by one label so that benches can probe them
NAMED = {"sig", "refs", "vtrim", "vmid", "tap", "fi1", "fib1", "fq1", "fqb1", "fi2", "fib2", "fq2", "fqb2", "fr2", "inp", "inn", "dp", "dn", "xp", "xn", "q", "qb", "xo", "tail"}

MOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}

devices = []
notes = []
port_at = {}


def mos(kind, name, x, y, d, g, s, nfin, note=None):
    body = "VSS" if kind == "n" else "VDD"
    devices.append(dict(sym=f"sym/{kind}mos_lvt.sym", name=name, x=x, y=y,
                        pins=dict(d=d, g=g, s=s, b=body), attrs=f"l=20n nfin={nfin}"))
    if note:
        notes.append((note, x + 30, y + 38))


def res(name, x, y, p, m, value, note=None):
    devices.append(dict(sym="res.sym", name=name, x=x, y=y, pins=dict(p=p, m=m),
                        attrs=f'value="\\{{{value}*rscale\\}}" m=1'))
    if note:
        notes.append((note, x + 15, y + 35))


def cap(name, x, y, p, m, value, note=None):
    devices.append(dict(sym="capa.sym", name=name, x=x, y=y, pins=dict(p=p, m=m),
                        attrs=f'value="\\{{{value}*cscale\\}}" m=1'))
    if note:
        notes.append((note, x + 15, y + 35))


def inverter(name, x, y, a, z, rail="VDD", nfin=2, note=None):
    mos("p", f"{name}P", x, y, rail, a, z, nfin)
    mos("n", f"{name}N", x, y + 120, z, a, "VSS", nfin, note)


def nand2(name, x, y, a, b, z, nfin=2, note=None):
    mos("p", f"{name}PA", x, y, "VDD", a, z, nfin)
    mos("p", f"{name}PB", x + 100, y, "VDD", b, z, nfin)
    mos("n", f"{name}NA", x, y + 120, z, a, f"{name.lower()}_x", nfin)
    mos("n", f"{name}NB", x, y + 200, f"{name.lower()}_x", b, "VSS", nfin, note)


def nor(name, x, y, inputs, z, nfin=2, note=None):
    above = "VDD"
    for index, a in enumerate(inputs):
        below = z if index == len(inputs) - 1 else f"{name.lower()}_{index}"
        mos("p", f"{name}P{index}", x, y + 80 * index, above, a, below, nfin)
        above = below
    base = y + 80 * len(inputs) + 40
    for index, a in enumerate(inputs):
        mos("n", f"{name}N{index}", x + 100 * index, base, z, a, "VSS", nfin,
            note if index == 0 else None)


# filters, one a row, and the reference divider below them
FILTERS = [("CKI", "fi"), ("CKIB", "fib"), ("CKQ", "fq"), ("CKQB", "fqb")]
for row, (port, net) in enumerate(FILTERS):
    y = 100 + 240 * row
    port_at[port] = (-160, y - 30)
    first = "first pole, 1 pF MOS plate to VSS keeps R small" if row == 0 else None
    second = "second pole 9 ns, ripple at the sample under 0.01%" if row == 0 else None
    res(f"R{row + 1}A", 0, y, port, f"{net}1", "73k", "tau 91 ns with the second pole" if row == 0 else None)
    cap(f"C{row + 1}A", 120, y + 60, f"{net}1", "VSS", "1p", first)
    res(f"R{row + 1}B", 300, y, f"{net}1", f"{net}2", "100k")
    cap(f"C{row + 1}B", 420, y + 60, f"{net}2", "VSS", "100f", second)

mos("p", "MDP", -20, 1060, "VDD", "ENB", "dtop", 16, "16 fins, 2 k against 400 k")
res("RD1", 0, 1180, "dtop", "tap", "400k", "0.9 uA, thevenin 200 k")
res("RD2", 0, 1300, "tap", "dbot", "400k")
mos("n", "MDN", -20, 1400, "dbot", "EN", "VSS", 16, "matches mdp on resistance")
cap("C5A", 120, 1300, "tap", "VSS", "1p")
res("R5B", 300, 1240, "tap", "fr2", "100k", "as every clock filter")
cap("C5B", 420, 1300, "fr2", "VSS", "100f")

# output select, 4:1 and zero, decoded from SEL and ZERO
for index, (_, net) in enumerate(FILTERS):
    y = 70 + 240 * index
    mos("n", f"MS{index}", 620, y, f"{net}2", f"s{index}", "sig", 4,
        "4 fins, passes a gate, no dc" if index == 0 else None)
mos("n", "MSZ", 620, 1030, "fr2", "ZERO", "sig", 4, "both inputs on the reference")
mos("n", "MSR", 620, 1180, "fr2", "VDD", "refs", 4, "matches the select on refs")
for index in range(4):
    mos("n", f"MSD{index}", 620 + 100 * index, 1330, "fr2", "VSS", "refs", 4,
        "off dummies, equal load on sig and refs" if index == 0 else None)

inverter("XS1", -160, 1700, "SEL1", "sel1b")
inverter("XS0", -20, 1700, "SEL0", "sel0b")
choices = [("SEL1", "SEL0"), ("SEL1", "sel0b"), ("sel1b", "SEL0"), ("sel1b", "sel0b")]
for index, (high, low) in enumerate(choices):
    nor(f"XD{index}", 200 + 360 * index, 1700, [high, low, "ZERO"], f"s{index}",
        note="select decode, zero wins" if index == 0 else None)

# chopper
mos("n", "MC1", 1000, 200, "sig", "CHOPB", "inp", 4, "chop swaps the inputs")
mos("n", "MC2", 1000, 500, "refs", "CHOPB", "inn", 4)
mos("n", "MC3", 1120, 360, "sig", "CHOP", "inn", 4)
mos("n", "MC4", 1120, 640, "refs", "CHOP", "inp", 4)
inverter("XC", 1000, 860, "CHOP", "CHOPB")

# comparator: strongarm latch, nmos inputs
mos("p", "MR1", 1400, 60, "VDD", "CLK", "dp", 2, "reset")
mos("p", "MR2", 1500, 60, "VDD", "CLK", "xn", 2)
mos("p", "ML1", 1620, 60, "VDD", "xp", "xn", 4)
mos("p", "ML2", 1780, 60, "VDD", "xn", "xp", 4)
mos("p", "MR3", 1900, 60, "VDD", "CLK", "xp", 2)
mos("p", "MR4", 2000, 60, "VDD", "CLK", "dn", 2)
mos("n", "ML3", 1620, 220, "xn", "xp", "dp", 4, "cross-coupled, regenerates")
mos("n", "ML4", 1780, 220, "xp", "xn", "dn", 4)
mos("n", "MIP", 1560, 400, "dp", "inp", "tail", 16, "16 fins, 3.5 mV sigma")
mos("n", "MIN", 1840, 400, "dn", "inn", "tail", 16, "ncms 0.33-0.39 V, nmos at ss")
mos("n", "MAP", 1440, 400, "dp", "vtrim", "tail", 8, "half of mip, 22 mV range")
mos("n", "MAN", 1960, 400, "dn", "vmid", "tail", 8)
mos("n", "MT", 1700, 560, "tail", "CLK", "VSS", 24, "tail, off with clk low")

# decision latch, output chop and enable
inverter("XBN", 2200, 60, "xn", "xnb", note="equal loads whatever the held state")
inverter("XBP", 2320, 60, "xp", "xpb")
nor("XLA", 2460, 60, ["xpb", "qb"], "q")
nor("XLB", 2720, 60, ["xnb", "q"], "qb", note="holds the decision through reset")
mos("n", "MX1", 2200, 520, "qb", "CHOPB", "xo", 2, "qb with chop low")
mos("p", "MX2", 2300, 520, "qb", "CHOP", "xo", 2)
mos("n", "MX3", 2420, 520, "q", "CHOP", "xo", 2)
mos("p", "MX4", 2520, 520, "q", "CHOPB", "xo", 2)
nor("XO", 3000, 60, ["xo", "ENB"], "CMP", note="cmp low with en low")

# clock gate and enable
nand2("XK", 1400, 800, "REF", "EN", "clkb", note="clk only with en")
inverter("XKI", 1700, 800, "clkb", "CLK", nfin=4)
inverter("XE", 1900, 800, "EN", "ENB")

# trim: two r-2r ladders, one on the bits and one on their complements, each gate of the trim pair on one
mos("p", "MH", 1000, 2100, "VDD", "ENB", "VDDT", 4, "trim rail, off with en low")
for index in range(7):
    x = 1200 + 220 * index
    inverter(f"XT{index}", x, 2100, f"TRIM{index}", f"tb{index}", rail="VDDT",
             note="ladder a takes the complement" if index == 0 else None)
    inverter(f"XU{index}", x, 2400, f"tb{index}", f"tc{index}", rail="VDDT")
for ladder, rail, term, out in (("A", 2700, "VDDT", "vtrim"), ("B", 3000, "VSS", "vmid")):
    source = "tb" if ladder == "A" else "tc"
    res(f"R{ladder}T", 1100, rail + 140, term, f"{ladder.lower()}0", "125k",
        "termination, code 64 balances the ladders" if ladder == "A" else "termination")
    for position in range(11):
        x = 1200 + 160 * position
        node = out if position == 10 else f"{ladder.lower()}{position}"
        drive = f"{source}{position}" if position < 7 else ("VDDT" if position < 10 else "VSS")
        res(f"R{ladder}L{position}", x, rail, drive, node, "125k",
            ("2r legs, bits 0-6 at 1/2048 to 1/32, fixed 7/16 above" if position == 0 else None)
            if ladder == "A" else None)
        if position < 10:
            following = out if position == 9 else f"{ladder.lower()}{position + 1}"
            res(f"R{ladder}S{position}", x + 80, rail + 140, node, following, "62.5k")
    cap(f"C{ladder}", 3000, rail + 60, out, "VSS", "100f",
        "holds the trim gate against kickback, 6 ns with the ladder" if ladder == "A" else None)

PORT_PLACES = {
    "VDD": (-400, -100), "VSS": (-400, -60), "REF": (1300, 1000), "SEL1": (-300, 1820),
    "SEL0": (-300, 1900), "CHOP": (900, 1040), "ZERO": (500, 1600), "EN": (1800, 1100),
    "CMP": (3300, 160),
}
for index in range(7):
    PORT_PLACES[f"TRIM{index}"] = (1080 + 220 * index, 2000)
port_at.update(PORT_PLACES)


def pin_points():
    points = []
    for device in devices:
        offsets = MOS_PINS if "mos" in device["sym"] else TWO_PINS
        for pin, net in device["pins"].items():
            dx, dy = offsets[pin]
            points.append((device["x"] + dx, device["y"] + dy, net, device["name"], pin))
    return points


def on_segment(point, segment):
    (x, y), ((x1, y1), (x2, y2)) = point, segment
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


def overlap(a, b):
    (ax1, ay1), (ax2, ay2) = a
    (bx1, by1), (bx2, by2) = b
    if ax1 == ax2 == bx1 == bx2:
        return max(min(ay1, ay2), min(by1, by2)) <= min(max(ay1, ay2), max(by1, by2))
    if ay1 == ay2 == by1 == by2:
        return max(min(ax1, ax2), min(bx1, bx2)) <= min(max(ax1, ax2), max(bx1, bx2))
    return False


def route(seed):
    rng = random.Random(seed)
    points = pin_points()
    wired = {}
    for x, y, net, name, pin in points:
        if net not in LABELLED:
            wired.setdefault(net, []).append((x, y, pin))
    for port, _ in PORTS:
        if port not in LABELLED and port in wired:
            x, y = port_at[port]
            wired[port].append((x, y, "port"))
    fixed = [((x, y), net) for x, y, net, _, _ in points]
    fixed += [(port_at[port], port) for port, _ in PORTS if port in port_at]
    segments = []

    def clear(net, candidate):
        for segment in candidate:
            for point, other in fixed:
                if other != net and on_segment(point, segment):
                    return False
            for placed, other in segments:
                if other == net:
                    continue
                if overlap(segment, placed):
                    return False
                if on_segment(segment[0], placed) or on_segment(segment[1], placed):
                    return False
                if on_segment(placed[0], segment) or on_segment(placed[1], segment):
                    return False
        return True

    order = sorted(wired, key=lambda net: -len(wired[net]))
    for net in order:
        pins = wired[net]
        ys = sorted(y for _, y, _ in pins)
        middle = ys[len(ys) // 2]
        for attempt in range(400):
            spread = 40 + attempt * 2
            trunk = middle + rng.randrange(-spread, spread + 1, 10) + 5
            candidate = []
            xs = []
            for x, y, pin in pins:
                side = -1 if pin == "g" else 1
                stub = side * rng.choice([5, 15, 25, 35, 45, 55]) if pin != "port" else rng.choice([-5, 5, 15])
                candidate.append(((x, y), (x + stub, y)))
                candidate.append(((x + stub, y), (x + stub, trunk)))
                xs.append(x + stub)
            candidate.append(((min(xs), trunk), (max(xs), trunk)))
            candidate = [s for s in candidate if s[0] != s[1]]
            if clear(net, candidate):
                segments.extend((s, net) for s in candidate)
                break
        else:
            return None
    return segments


def write(path, segments):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (port, kind) in enumerate(PORTS):
        x, y = port_at[port]
        lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    named = set()
    for device in devices:
        lines.append(f"C {{{device['sym']}}} {device['x']} {device['y']} 0 0 "
                     f"{{name={device['name']} {device['attrs']}}}")
        offsets = MOS_PINS if "mos" in device["sym"] else TWO_PINS
        for pin, net in device["pins"].items():
            dx, dy = offsets[pin]
            if net in LABELLED or (net in NAMED and net not in named):
                named.add(net)
                label += 1
                flip = 1 if pin == "g" else 0
                lines.append(f"C {{lab_pin.sym}} {device['x'] + dx} {device['y'] + dy} 0 {flip} "
                             f"{{name=l{label} lab={net}}}")
    for text, x, y in notes:
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.15 0.15 {{}}")
    lines.append("T {generated by cells/draw_ddet.py} -400 -200 0 0 0.2 0.2 {}")
    for ((x1, y1), (x2, y2)), net in segments:
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    for seed in range(200):
        segments = route(seed)
        if segments is not None:
            write(Path(__file__).with_name("ddet.sch"), segments)
            return 0
    print("no routing found", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

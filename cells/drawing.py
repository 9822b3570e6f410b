"""Places devices on an xschem sheet and joins each net with wires; used by the draw_*.py scripts."""
import sys
from pathlib import Path

MOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}
# xschem's rotation 3 turns a two-pin symbol so that p faces left
TURNED_PINS = {"p": (-30, 0), "m": (30, 0)}
RAILS = {"VDD", "VSS"}


class RoutingError(RuntimeError):
    pass


class Sheet:
    def __init__(self, script, ports, labelled=(), named=()):
        self.script = script
        self.ports = []
        self.labelled = RAILS | set(labelled)
        self.named = set(named)
        self.devices = []
        self.notes = []
        for net, kind, x, y in ports:
            self.ports.append((net, kind, x, y))

    # devices

    def mos(self, kind, name, x, y, d, g, s, nfin, note=None):
        body = "VSS" if kind == "n" else "VDD"
        self.devices.append(dict(sym=f"sym/{kind}mos_lvt.sym", name=name, x=x, y=y,
                                 pins=dict(d=d, g=g, s=s, b=body), attrs=f"l=20n nfin={nfin}"))
        if note:
            self.notes.append((note, x + 30, y + 38))

    def res(self, name, x, y, p, m, value, note=None, turned=False):
        self.devices.append(dict(sym="res.sym", name=name, x=x, y=y, pins=dict(p=p, m=m), turned=turned,
                                 attrs=f'value="\\{{{value}*rscale\\}}" m=1'))
        if note:
            self.notes.append((note, x + 15, y + 35))

    def cap(self, name, x, y, p, m, value, note=None):
        self.devices.append(dict(sym="capa.sym", name=name, x=x, y=y, pins=dict(p=p, m=m),
                                 attrs=f'value="\\{{{value}*cscale\\}}" m=1'))
        if note:
            self.notes.append((note, x + 15, y + 35))

    def inverter(self, name, x, y, a, z, rail="VDD", nfin=2, note=None):
        self.mos("p", f"{name}P", x, y, rail, a, z, nfin)
        self.mos("n", f"{name}N", x, y + 100, z, a, "VSS", nfin, note)

    def nand2(self, name, x, y, a, b, z, nfin=2, note=None):
        self.mos("p", f"{name}PA", x, y, "VDD", a, z, nfin)
        self.mos("p", f"{name}PB", x + 100, y, "VDD", b, z, nfin)
        self.mos("n", f"{name}NA", x, y + 100, z, a, f"{name.lower()}_x", nfin)
        self.mos("n", f"{name}NB", x, y + 180, f"{name.lower()}_x", b, "VSS", nfin, note)

    def nor(self, name, x, y, inputs, z, nfin=2, note=None):
        above = "VDD"
        for index, a in enumerate(inputs):
            below = z if index == len(inputs) - 1 else f"{name.lower()}_{index}"
            self.mos("p", f"{name}P{index}", x, y + 80 * index, above, a, below, nfin)
            above = below
        base = y + 80 * len(inputs) + 40
        for index, a in enumerate(inputs):
            self.mos("n", f"{name}N{index}", x + 100 * index, base, z, a, "VSS", nfin,
                     note if index == 0 else None)

    # wiring

    def pin_points(self):
        points = []
        for device in self.devices:
            for pin, net in device["pins"].items():
                dx, dy = offsets(device)[pin]
                role = {"p": "west", "m": "east"}[pin] if device.get("turned") else pin
                points.append((device["x"] + dx, device["y"] + dy, net, role))
        return points

    def route(self):
        points = self.pin_points()
        fixed = [((x, y), net) for x, y, net, _ in points]
        fixed += [((x, y), net) for net, _, x, y in self.ports]
        wired = {}
        for x, y, net, pin in points:
            if net not in self.labelled:
                wired.setdefault(net, []).append((x, y, pin))
        for net, kind, x, y in self.ports:
            if net not in self.labelled:
                wired.setdefault(net, []).append((x, y, kind))
        segments = []
        for net in sorted(wired, key=lambda net: (-len(wired[net]), net)):
            wires = wiring(net, wired[net], fixed, segments)
            if wires is None:
                raise RoutingError(f"{self.script}: no route for {net}")
            segments.extend((segment, net) for segment in wires)
        return segments

    def text(self):
        segments = self.route()
        lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, (net, kind, x, y) in enumerate(self.ports):
            lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")
        label = 0
        named = set()
        for device in self.devices:
            rotation = 3 if device.get("turned") else 0
            lines.append(f"C {{{device['sym']}}} {device['x']} {device['y']} {rotation} 0 "
                         f"{{name={device['name']} {device['attrs']}}}")
            for pin, net in device["pins"].items():
                dx, dy = offsets(device)[pin]
                if net in self.labelled or (net in self.named and net not in named):
                    named.add(net)
                    label += 1
                    flip = 1 if pin == "g" else 0
                    lines.append(f"C {{lab_pin.sym}} {device['x'] + dx} {device['y'] + dy} 0 {flip} "
                                 f"{{name=l{label} lab={net}}}")
        for text, x, y in self.notes:
            lines.append(f"T {{{text}}} {x} {y} 0 0 0.15 0.15 {{}}")
        left = min(device["x"] for device in self.devices)
        top = min(device["y"] for device in self.devices)
        lines.append(f"T {{generated by cells/{self.script}}} {left - 100} {top - 160} 0 0 0.2 0.2 {{}}")
        for ((x1, y1), (x2, y2)), net in segments:
            lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())

    def intended(self):
        """each device's nets in netlist order, named as the netlist names the device"""
        devices = {}
        for device in self.devices:
            if "mos" in device["sym"]:
                devices["N" + device["name"]] = [device["pins"][pin] for pin in ("d", "g", "s", "b")]
            else:
                devices[device["name"]] = [device["pins"][pin] for pin in ("p", "m")]
        return devices


def offsets(device):
    if "mos" in device["sym"]:
        return MOS_PINS
    return TURNED_PINS if device.get("turned") else TWO_PINS


def wiring(net, pins, fixed, segments):
    """a straight line if one fits, else a trunk near the pins' middle with a stub from each pin"""
    xs = sorted({x for x, _, _ in pins})
    ys = sorted({y for _, y, _ in pins})
    lines = []
    if len(xs) == 1:
        lines.append([((xs[0], ys[0]), (xs[0], ys[-1]))])
    if len(ys) == 1:
        lines.append([((xs[0], ys[0]), (xs[-1], ys[0]))])
    for line in lines:
        if clear(net, line, fixed, segments):
            return line
    middle_y = sorted(y for _, y, _ in pins)[len(pins) // 2]
    middle_x = sorted(x for x, _, _ in pins)[len(pins) // 2]
    for step in range(200):
        for offset in ((0,) if step == 0 else (10 * step, -10 * step)):
            for build in (horizontal(pins, middle_y + offset + 5), vertical(pins, middle_x + offset + 5)):
                found = trunk(net, build, fixed, segments)
                if found:
                    return found
    return None


def trunk(net, build, fixed, segments):
    options, line = build
    chosen = []
    ends = []
    for choices in options:
        for end, stubs in choices:
            if clear(net, stubs, fixed, segments):
                chosen.extend(stubs)
                ends.append(end)
                break
        else:
            return None
    spine = line(ends)
    wires = [segment for segment in chosen + [spine] if segment[0] != segment[1]]
    if clear(net, [spine], fixed, segments):
        return wires
    return None


def horizontal(pins, level):
    options = []
    for x, y, pin in pins:
        choices = []
        if (pin in ("d", "p") and level < y) or (pin in ("s", "m") and level > y):
            choices.append((x, [((x, y), (x, level))]))
        first = -1 if pin in ("g", "opin", "west") else 1
        for side in (first, -first):
            for stub in (15, 25, 35, 45, 55, 65):
                end = x + side * stub
                choices.append((end, [((x, y), (end, y)), ((end, y), (end, level))]))
        options.append(choices)
    return options, lambda ends: ((min(ends), level), (max(ends), level))


def vertical(pins, level):
    options = [[(y, [((x, y), (level, y))])] for x, y, _ in pins]
    return options, lambda ends: ((level, min(ends)), (level, max(ends)))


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


def clear(net, candidate, fixed, segments):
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


def main(sheet, name):
    try:
        sheet.write(Path(__file__).with_name(name))
    except RoutingError as error:
        print(error, file=sys.stderr)
        return 1
    return 0

import argparse
import ast
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ASAP7 design rule manual (asap7_drm_201207a)
FIN_PITCH_UM = 0.027        # FIN.S.1, Section 3.3
GATE_PITCH_UM = 0.054       # GATE.S.1, Section 3.4, contacted gate pitch
GATE_LENGTH_UM = 0.020      # GATE.W.1, Section 3.4, so a longer l is drawn as gates in series

# layout assumptions
FINS_PER_FINGER = 8
ROW_OVERHEAD_FINS = 4       # ACTIVE.FIN.EX.1 and ACTIVE.S.1 (Section 3.5), gate contact and strap
BREAK_GATES = 1             # one SDT diffusion break (Section 3.8) for each device
# a MOS capacitor needs one plate on a rail, so only large capacitors to a rail are taken as MOS
MOS_CAP_FF_UM2 = 10.0
MOM_CAP_FF_UM2 = 2.0
MOS_CAP_MIN_F = 1e-12
RESISTOR_OHM_SQ = 500.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_PITCH_UM = 0.2
PLACEMENT = 1.5

RAILS = {"VSS", "VDD", "VRING"}
MODELS = {"nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_slvt", "nmos_sram", "pmos_sram"}
SCALES = {"cscale": 1.0, "rscale": 1.0, "divider_mismatch": 0.0}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class NetlistError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    source: str
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    wire_loads: int = 0


@dataclass
class Tally:
    devices: int = 0
    fins: int = 0
    gates: int = 0
    device_um2: float = 0.0
    mos_cap_f: float = 0.0
    mom_cap_f: float = 0.0
    cap_um2: float = 0.0
    resistance_ohm: float = 0.0
    resistor_um2: float = 0.0
    wire_loads: int = 0

    def add(self, other, count=1):
        for name in self.__dataclass_fields__:
            setattr(self, name, getattr(self, name) + count * getattr(other, name))

    @property
    def drawn_um2(self):
        return self.device_um2 + self.cap_um2 + self.resistor_um2

    @property
    def placed_um2(self):
        return PLACEMENT * self.drawn_um2


def value(text, where):
    """a SPICE number or a {expression} of numbers, the corner scales and the nominal divider mismatch"""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)),
                        expression)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: unparsed value {text!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise NetlistError(f"{where}: unparsed value {text!r}")
        if isinstance(node, ast.Name) and node.id not in SCALES:
            raise NetlistError(f"{where}: unknown parameter {node.id} in {text!r}")
    result = eval(compile(tree, "<value>", "eval"), {"__builtins__": {}}, dict(SCALES))
    if not math.isfinite(result) or result <= 0:
        raise NetlistError(f"{where}: value {text!r} is not a positive number")
    return result


def tokens(line):
    """split on blanks outside braces and parentheses"""
    parts, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                parts.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise NetlistError(f"unbalanced braces in {line!r}")
    if current:
        parts.append(current)
    return parts


def split_parameters(parts):
    positional, named = [], {}
    for part in parts:
        if "=" in part:
            key, _, text = part.partition("=")
            named[key.lower()] = text
        else:
            positional.append(part)
    return positional, named


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            continue
        lines.append((number, text.strip()))
    return lines


def read_netlists(paths):
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            try:
                parts = tokens(line)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            head = parts[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                if len(parts) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = parts[1].lower()
                if name in subckts:
                    raise NetlistError(f"{where}: {name} is also defined in {subckts[name].source}")
                current = Subckt(name, where)
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subckt")
                subckts[current.name] = current
                current = None
                continue
            if head in (".param", ".end"):
                continue
            if current is None:
                raise NetlistError(f"{where}: unparsed line outside a subckt: {line!r}")
            read_element(current, parts, where)
        if current is not None:
            raise NetlistError(f"{path}: {current.name} has no .ends")
    return subckts


def read_element(subckt, parts, where):
    kind = parts[0][0].upper()
    positional, named = split_parameters(parts)
    count = value(named["m"], where) if "m" in named else 1
    if count != int(count):
        raise NetlistError(f"{where}: multiplier {named['m']!r} is not a whole number")
    count = int(count)
    if kind in "NM":
        if len(positional) != 6 or positional[5].lower() not in MODELS:
            raise NetlistError(f"{where}: unparsed device line {' '.join(parts[:7])!r}")
        if "nfin" not in named or "l" not in named:
            raise NetlistError(f"{where}: device {positional[0]} has no nfin or no l")
        nfin = value(named["nfin"], where)
        if nfin != int(nfin):
            raise NetlistError(f"{where}: nfin {named['nfin']!r} is not a whole number")
        subckt.devices.append((positional[0], int(nfin), value(named["l"], where) * 1e6, count))
    elif kind in "RC":
        if len(positional) != 4:
            raise NetlistError(f"{where}: unparsed {kind} line {' '.join(parts)!r}")
        if kind == "C" and "cwire" in positional[3]:
            subckt.wire_loads += count
            return
        amount = value(positional[3], where)
        if kind == "C":
            subckt.capacitors.append((positional[0], amount, bool(RAILS & {positional[1], positional[2]}), count))
        else:
            subckt.resistors.append((positional[0], amount, count))
    elif kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"{where}: unparsed instance {' '.join(parts)!r}")
        subckt.instances.append((positional[0], positional[-1].lower(), count))
    else:
        raise NetlistError(f"{where}: unparsed line {' '.join(parts)!r}")


def device_area_um2(nfin, length_um):
    fingers = math.ceil(nfin / FINS_PER_FINGER)
    fins_per_finger = math.ceil(nfin / fingers)
    series = max(1, math.ceil(length_um / GATE_LENGTH_UM - 1e-6))
    gates = fingers * series
    height = (fins_per_finger + ROW_OVERHEAD_FINS) * FIN_PITCH_UM
    width = (gates + BREAK_GATES) * GATE_PITCH_UM
    return height * width, gates


def capacitor_area_um2(farads, to_rail):
    mos = to_rail and farads >= MOS_CAP_MIN_F
    density = MOS_CAP_FF_UM2 if mos else MOM_CAP_FF_UM2
    return farads * 1e15 / density, mos


def resistor_area_um2(ohms):
    return ohms / RESISTOR_OHM_SQ * RESISTOR_WIDTH_UM * RESISTOR_PITCH_UM


def tally(subckts, name, stack=()):
    if name not in subckts:
        raise NetlistError(f"no netlist defines subckt {name}" + (f" (used in {stack[-1]})" if stack else ""))
    if name in stack:
        raise NetlistError(f"subckt {name} instantiates itself through {' > '.join(stack)}")
    subckt = subckts[name]
    total = Tally(wire_loads=subckt.wire_loads)
    for _, nfin, length_um, count in subckt.devices:
        area, gates = device_area_um2(nfin, length_um)
        total.add(Tally(devices=1, fins=nfin, gates=gates, device_um2=area), count)
    for _, farads, to_rail, count in subckt.capacitors:
        area, mos = capacitor_area_um2(farads, to_rail)
        total.add(Tally(mos_cap_f=farads if mos else 0.0, mom_cap_f=0.0 if mos else farads, cap_um2=area), count)
    for _, ohms, count in subckt.resistors:
        total.add(Tally(resistance_ohm=ohms, resistor_um2=resistor_area_um2(ohms)), count)
    for _, child, count in subckt.instances:
        total.add(tally(subckts, child, stack + (name,)), count)
    return total


def blocks(subckts, top):
    """(instance, cell, tally, multiplier) for each instance in the top cell, and a row for its own elements"""
    if top not in subckts:
        raise NetlistError(f"no netlist defines the top cell {top}")
    rows = []
    for instance, child, count in subckts[top].instances:
        rows.append((instance, child, tally(subckts, child, (top,)), count))
    own = Subckt(top, subckts[top].source, subckts[top].devices, subckts[top].capacitors, subckts[top].resistors)
    found = tally({top: own}, top)
    if found.drawn_um2 > 0:
        rows.append(("(top level)", top, found, 1))
    return rows


def table(rows):
    lines = ["| Block | Cell | Devices | Fins | Devices (um2) | MOS cap (pF) | MOM cap (pF) | Capacitors (um2) "
             "| Resistors (kohm) | Resistors (um2) | Placed (um2) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    total = Tally()
    for instance, cell, found, count in rows:
        label = instance if count == 1 else f"{instance} (m={count})"
        lines.append(row_text(label, cell, found, count))
        total.add(found, count)
    lines.append(row_text("total", "", total, 1))
    return "\n".join(lines) + "\n", total


def row_text(label, cell, found, count):
    return (f"| {label} | {cell} | {found.devices * count} | {found.fins * count} | {found.device_um2 * count:.1f} "
            f"| {found.mos_cap_f * count * 1e12:.2f} | {found.mom_cap_f * count * 1e12:.3f} "
            f"| {found.cap_um2 * count:.1f} | {found.resistance_ohm * count / 1e3:.1f} "
            f"| {found.resistor_um2 * count:.1f} | {found.placed_um2 * count:.1f} |")


def assumptions():
    return (f"fin pitch {FIN_PITCH_UM * 1e3:g} nm (FIN.S.1), gate pitch {GATE_PITCH_UM * 1e3:g} nm (GATE.S.1), "
            f"gate {GATE_LENGTH_UM * 1e3:g} nm (GATE.W.1); at most {FINS_PER_FINGER} fins a finger, "
            f"{ROW_OVERHEAD_FINS} fin pitches of row overhead, {BREAK_GATES} gate pitch of diffusion break a device; "
            f"MOS cap {MOS_CAP_FF_UM2:g} fF/um2 (1 pF or more to a rail), MOM cap {MOM_CAP_FF_UM2:g} fF/um2; "
            f"resistor {RESISTOR_OHM_SQ:g} ohm/sq, {RESISTOR_WIDTH_UM:g} um wide on a {RESISTOR_PITCH_UM:g} um pitch; "
            f"placement factor {PLACEMENT:g}; wire-load capacitors ({{cwire}}) take no area")


def default_netlists():
    return sorted((ROOT / "build" / "cells").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))


def main(arguments):
    parser = argparse.ArgumentParser(description="area estimate of the analog blocks from their netlists")
    parser.add_argument("netlists", nargs="*", help="default: build/cells/*.spice and spice/*.spice")
    parser.add_argument("--top", default="aucqua")
    options = parser.parse_args(arguments)
    paths = options.netlists or default_netlists()
    try:
        if not options.netlists and not list((ROOT / "build" / "cells").glob("*.spice")):
            raise NetlistError("no netlists in build/cells (make cells)")
        text, total = table(blocks(read_netlists(paths), options.top.lower()))
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    print(f"\ntotal {total.placed_um2:.0f} um2 placed ({total.drawn_um2:.0f} um2 drawn), an estimate")
    print(assumptions())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

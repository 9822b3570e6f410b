import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LEAVES = ["ddet_filter", "ddet_reference", "ddet_select", "ddet_cmp", "ddet_trim"]


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """ports and body lines of every subcircuit, continuation lines joined"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested subcircuit {fields[1]}")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return found


def flatten(library, top):
    """(ports, devices) of top, each device as (name, kind, [(terminal, net)])"""
    if top not in library:
        raise NetlistError(f"no subcircuit {top}")
    ports, _ = library[top]
    devices = []

    def expand(name, nets, prefix, depth):
        if depth > 10:
            raise NetlistError("instances nest too deep")
        inner_ports, body = library[name]
        if len(inner_ports) != len(nets):
            raise NetlistError(f"{prefix}: {len(nets)} nets on {len(inner_ports)} ports of {name}")
        local = dict(zip(inner_ports, nets))

        def net(label):
            return local.get(label, prefix + label)

        for fields in body:
            letter = fields[0][0].upper()
            if letter == "X":
                connections = [field for field in fields[1:-1] if "=" not in field]
                if fields[-1] not in library:
                    raise NetlistError(f"{fields[0]} instances unknown {fields[-1]}")
                expand(fields[-1], [net(label) for label in connections], f"{prefix}{fields[0]}.",
                       depth + 1)
            elif letter == "N":
                if len(fields) < 7:
                    raise NetlistError(f"short device line: {' '.join(fields)}")
                kind = (fields[5],) + tuple(sorted(fields[6:]))
                terminals = [("ds", net(fields[1])), ("g", net(fields[2])), ("ds", net(fields[3])),
                             ("b", net(fields[4]))]
                devices.append((prefix + fields[0], kind, terminals))
            elif letter in "RC":
                if len(fields) < 4:
                    raise NetlistError(f"short device line: {' '.join(fields)}")
                kind = (letter,) + tuple(sorted(fields[3:]))
                devices.append((prefix + fields[0], kind, [("t", net(fields[1])), ("t", net(fields[2]))]))
            else:
                raise NetlistError(f"unknown line: {' '.join(fields)}")

    expand(top, list(ports), "", 0)
    if not devices:
        raise NetlistError(f"{top} has no devices")
    return ports, devices


def graph(ports, devices, side):
    """colours and neighbours of a circuit's devices and nets, nodes tagged with side"""
    colours, neighbours = {}, {}
    for name, kind, terminals in devices:
        node = (side, "device", name)
        colours[node] = ("device",) + kind
        neighbours[node] = [(terminal, (side, "net", net)) for terminal, net in terminals]
        for terminal, net in terminals:
            other = (side, "net", net)
            colours.setdefault(other, ("port", net) if net in ports else ("net",))
            neighbours.setdefault(other, []).append((terminal, node))
    return colours, neighbours


def refine(colours, neighbours):
    """colour refinement until the partition stops splitting; colours are small integers"""
    while True:
        keys = {node: (colours[node], tuple(sorted((terminal, colours[other])
                                                   for terminal, other in neighbours[node])))
                for node in colours}
        table = {key: index for index, key in enumerate(sorted(set(keys.values()), key=repr))}
        refined = {node: table[key] for node, key in keys.items()}
        if len(set(refined.values())) == len(set(colours.values())):
            return refined
        colours = refined


def matching(colours, neighbours, depth=0):
    """a bijection between side a and side b that keeps every colour, or None"""
    colours = refine(colours, neighbours)
    classes = {}
    for node, colour in colours.items():
        classes.setdefault(colour, ([], []))[0 if node[0] == "a" else 1].append(node)
    if any(len(a) != len(b) for a, b in classes.values()):
        return None
    split = [members for members in classes.values() if len(members[0]) > 1]
    if not split:
        return {a[0]: b[0] for a, b in classes.values()}
    if depth > 400:
        raise NetlistError("no discrete colouring reached")
    a_nodes, b_nodes = min(split, key=lambda members: (len(members[0]), repr(members[0][0])))
    chosen = sorted(a_nodes)[0]
    fresh = max(colours.values()) + 1
    for candidate in sorted(b_nodes):
        trial = dict(colours)
        trial[chosen] = trial[candidate] = fresh
        found = matching(trial, neighbours, depth + 1)
        if found is not None:
            return found
    return None


def compare(old, new):
    """map from old devices and nets onto new ones, or None where the circuits differ"""
    old_ports, old_devices = old
    new_ports, new_devices = new
    if old_ports != new_ports:
        return None
    colours, neighbours = graph(set(old_ports), old_devices, "a")
    more_colours, more_neighbours = graph(set(new_ports), new_devices, "b")
    colours.update(more_colours)
    neighbours.update(more_neighbours)
    mapping = matching(colours, neighbours)
    if mapping is None:
        return None
    new_by_name = {name: (kind, terminals) for name, kind, terminals in new_devices}
    for name, kind, terminals in old_devices:
        target = mapping[("a", "device", name)][2]
        other_kind, other_terminals = new_by_name[target]
        mapped = sorted((terminal, mapping[("a", "net", net)][2]) for terminal, net in terminals)
        if kind != other_kind or mapped != sorted(other_terminals):
            return None
    return mapping


def wire_loads(ports, devices):
    """number of wire-load capacitors on each net that is not a port"""
    counts = Counter(terminals[0][1] for name, kind, terminals in devices
                     if name.split(".")[-1].startswith("Cw_") and kind == ("C", "{cwire*cscale}"))
    inner = {net for _, _, terminals in devices for _, net in terminals} - set(ports)
    return {net: counts.get(net, 0) for net in inner}


MOS = ("l=20n nfin={fins} asej={{ {fins} *7.29e-16 }} adej={{ {fins} *7.29e-16 }} psej={{ {fins} *54e-9 }} "
       "pdej={{ {fins} *54e-9 }} delvtrand={{mm*agauss(0,0.01,1)/sqrt( {fins} )}}")
UNSWAPPED = """RD1 net44 tap {400k*rscale} m=1
RD2 tap net45 {400k*rscale} m=1
"""
SWAPPED = f"""RD1 end1 tap {{400k*(1+divider_mismatch/2)*rscale}} m=1
RD2 end2 tap {{400k*(1-divider_mismatch/2)*rscale}} m=1
NMUP1 net44 CHOP end1 VDD pmos_lvt {MOS.format(fins=16)}
NMDOWN1 end1 CHOP net45 VSS nmos_lvt {MOS.format(fins=12)}
NMUP2 net44 chopr end2 VDD pmos_lvt {MOS.format(fins=16)}
NMDOWN2 end2 chopr net45 VSS nmos_lvt {MOS.format(fins=12)}
NXRP VDD CHOP chopr VDD pmos_lvt {MOS.format(fins=2)}
NXRN chopr CHOP VSS VSS nmos_lvt {MOS.format(fins=2)}
Cw_end1 end1 VSS {{cwire*cscale}}
Cw_end2 end2 VSS {{cwire*cscale}}
Cw_chopr chopr VSS {{cwire*cscale}}
"""


def before_split():
    return (CASES / "ddet_netlist.spice").read_text()


def with_swap(text):
    """the flat netlist before the split with the divider's chop swap added, as the leaves now draw it"""
    if UNSWAPPED not in text:
        raise NetlistError("the divider's lines are not as before the split")
    return text.replace(UNSWAPPED, SWAPPED)


HOLDS = """CINP inp VSS {20f*cscale} m=1
CINN inn VSS {20f*cscale} m=1
"""
TRIM_SIZES = [
    (r"NMA[PN] ", MOS.format(fins=8), MOS.format(fins=12), 2),
    (r"NMH ", MOS.format(fins=4), MOS.format(fins=16), 1),
    (r"NX[TU]\d[PN] ", MOS.format(fins=2), MOS.format(fins=32), 28),
    (r"R[AB][LT]\d* ", "{125k*rscale}", "{250k*rscale}", 24),
    (r"R[AB]S\d ", "{62.5k*rscale}", "{125k*rscale}", 20),
    (r"C[AB] ", "{100f*cscale}", "{50f*cscale}", 2),
]


def with_holds(text):
    """a hold capacitor on each of the chopper's outputs, the latch's inputs"""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith("NMC4 refs CHOP inp ")]
    if len(found) != 1:
        raise NetlistError("the chopper's lines are not as before the split")
    lines.insert(found[0] + 1, HOLDS)
    return "".join(lines)


def with_trim_sizes(text):
    """the trim pair, and the trim's rail switch, bit drivers, ladders and hold capacitors, at their
    present sizes"""
    lines = text.splitlines(keepends=True)
    for pattern, old, new, count in TRIM_SIZES:
        found = [index for index, line in enumerate(lines) if re.match(pattern, line) and old in line]
        if len(found) != count:
            raise NetlistError(f"{len(found)} lines of {pattern.strip()} at {old}, not {count}")
        for index in found:
            lines[index] = lines[index].replace(old, new)
    return "".join(lines)


def with_changes():
    return with_trim_sizes(with_holds(with_swap(before_split())))


def reference():
    return flatten(subcircuits(with_changes()), "ddet")


def hierarchy():
    text = (ROOT / "spice" / "ddet.spice").read_text()
    for leaf in LEAVES:
        built = ROOT / "build" / "cells" / f"{leaf}.spice"
        assert built.is_file(), f"{built} is missing: run make cells"
        text += "\n" + built.read_text()
    return flatten(subcircuits(text), "ddet")


def test_leaves_are_the_flat_cell_with_the_written_changes():
    old, new = reference(), hierarchy()
    assert len(old[1]) == len(new[1]) == 268 + 9 + 2
    assert compare(old, new) is not None


@pytest.mark.parametrize("partial", [
    lambda text: text,
    lambda text: with_holds(with_trim_sizes(text)),
    lambda text: with_trim_sizes(with_swap(text)),
    lambda text: with_holds(with_swap(text)),
])
def test_every_change_is_needed(partial):
    assert compare(flatten(subcircuits(partial(before_split())), "ddet"), hierarchy()) is None
    unchanged = flatten(subcircuits(before_split()), "ddet")
    assert compare(unchanged, flatten(subcircuits(before_split()), "ddet")) is not None


def test_changes_refuse_a_netlist_not_as_before():
    with pytest.raises(NetlistError):
        with_holds(before_split().replace("NMC4 ", "NMC5 "))
    with pytest.raises(NetlistError):
        with_trim_sizes(before_split().replace("RBS4 ", "RBX4 "))
    with pytest.raises(NetlistError):
        with_trim_sizes(with_trim_sizes(before_split()))


def test_every_inner_net_has_one_wire_load():
    for ports, devices in (flatten(subcircuits(before_split()), "ddet"), reference(), hierarchy()):
        counts = wire_loads(ports, devices)
        assert len(counts) in (85, 85 + 3)
        assert set(counts.values()) == {1}


def test_renaming_is_the_same_circuit():
    text = with_changes()
    renamed = re.sub(r"\bnet7\b", "clock_bar", re.sub(r"\bNMIP\b", "Ninput_plus", text))
    assert renamed != text
    assert compare(reference(), flatten(subcircuits(renamed), "ddet")) is not None


@pytest.mark.parametrize("old, new", [
    ("NMIP dp inp tail", "NMIP dp inn tail"),
    ("NMIN dn inn tail VSS nmos_lvt l=20n nfin=16", "NMIN dn inn tail VSS nmos_lvt l=20n nfin=12"),
    ("RD2 end2 tap {400k*(1-divider_mismatch/2)*rscale}", "RD2 end2 tap {400k*(1+divider_mismatch/2)*rscale}"),
    ("NMDN net45 EN VSS VSS", "NMDN net45 EN VSS VDD"),
    ("NMUP2 net44 chopr end2", "NMUP2 net44 CHOP end2"),
    ("Cw_sig sig VSS {cwire*cscale}\n", ""),
    ("Cw_xo xo VSS {cwire*cscale}", "Cw_xo xp VSS {cwire*cscale}"),
    ("delvtrand={mm*agauss(0,0.01,1)/sqrt( 24 )}", "delvtrand={mm*agauss(0,0.02,1)/sqrt( 24 )}"),
    ("CINP inp VSS", "CINP sig VSS"),
    ("CINN inn VSS {20f*cscale}", "CINN inn VSS {10f*cscale}"),
    ("CB vmid VSS {50f*cscale}", "CB vmid VSS {100f*cscale}"),
    ("NMH VDD ENB VDDT VDD pmos_lvt l=20n nfin=16", "NMH VDD ENB VDDT VDD pmos_lvt l=20n nfin=4"),
])
def test_a_change_is_caught(old, new):
    text = with_changes()
    changed = text.replace(old, new, 1)
    assert changed != text
    assert compare(reference(), flatten(subcircuits(changed), "ddet")) is None


def test_swapped_ports_are_caught():
    text = with_changes()
    swapped = text.replace("CKQ CKQB REF", "CKQB CKQ REF", 1)
    assert compare(reference(), flatten(subcircuits(swapped), "ddet")) is None


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        flatten(subcircuits(".subckt x A B\nQ1 A B\n.ends\n"), "x")
    with pytest.raises(NetlistError):
        flatten(subcircuits(".subckt x A B\nX1 A y\n.ends\n"), "x")
    with pytest.raises(NetlistError):
        flatten(subcircuits(".subckt x A B\n.ends\n"), "x")
    with pytest.raises(NetlistError):
        flatten(subcircuits(".subckt x A B\nNM1 A B A\n.ends\n"), "x")
    with pytest.raises(NetlistError):
        subcircuits(".subckt x A B\nR1 A B 1k\n")

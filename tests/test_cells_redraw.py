import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SUPPLIES = {"VDD", "VSS", "VRING", "0", "GND"}


class NetlistError(ValueError):
    pass


def parse(text):
    """ports and devices of the one subcircuit in a netlist"""
    ports = None
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetlistError("more than one subcircuit")
            ports = fields[2:]
        elif keyword == ".ends":
            break
        elif ports is None:
            continue
        elif fields[0][0] in "Nn":
            if len(fields) < 7:
                raise NetlistError(f"short device line: {line}")
            sizes = tuple(sorted(field for field in fields[6:] if re.match(r"(l|nfin)=", field)))
            devices[fields[0]] = (fields[5], tuple(fields[1:5]), sizes)
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"garbled capacitor line: {line}")
            devices[fields[0]] = ("c", tuple(fields[1:3]), (fields[3],))
        else:
            raise NetlistError(f"unknown line: {line}")
    if ports is None:
        raise NetlistError("no subcircuit")
    if not devices:
        raise NetlistError("no devices")
    return ports, devices


def signatures(ports, devices, wire_names):
    """each internal net by the devices that touch it, with wire caps named after their net"""
    fixed = set(ports) | SUPPLIES
    touches = {}
    for name, (_, nets, _) in devices.items():
        if name in wire_names:
            continue
        for net in nets:
            if net not in fixed:
                touches.setdefault(net, Counter())[name] += 1
    return {net: tuple(sorted(count.items())) for net, count in touches.items()}


def wire_caps(devices):
    return {name for name, (model, nets, _) in devices.items()
            if model == "c" and name.lower() == f"cw_{nets[0]}".lower()}


def renaming(old, new):
    """map from the internal nets of new onto those of old, or None"""
    old_ports, old_devices = old
    new_ports, new_devices = new
    old_nets = signatures(old_ports, old_devices, wire_caps(old_devices))
    new_nets = signatures(new_ports, new_devices, wire_caps(new_devices))
    by_signature = {}
    for net, signature in old_nets.items():
        by_signature.setdefault(signature, []).append(net)
    mapping = {}
    for net, signature in new_nets.items():
        matches = by_signature.get(signature, [])
        if len(matches) != 1:
            return None
        mapping[net] = matches[0]
    if len(set(mapping.values())) != len(mapping) or len(mapping) != len(old_nets):
        return None
    return mapping


def canonical(devices, mapping):
    caps = wire_caps(devices)
    entries = set()
    for name, (model, nets, sizes) in devices.items():
        nets = tuple(mapping.get(net, net) for net in nets)
        if name in caps:
            name = f"Cw_{nets[0]}"
        if model != "c":
            # drain and source may trade places, gate and body may not
            nets = (nets[1], nets[3]) + tuple(sorted((nets[0], nets[2])))
        else:
            nets = tuple(sorted(nets))
        entries.add((name, model, nets, sizes))
    return entries


def same_circuit(old_text, new_text):
    old = parse(old_text)
    new = parse(new_text)
    if old[0] != new[0]:
        return False
    mapping = renaming(old, new)
    if mapping is None:
        return False
    return canonical(old[1], {}) == canonical(new[1], mapping)


def reference():
    return (CASES / "lvlup_netlist.spice").read_text()


def test_redrawn_lvlup_keeps_the_netlist():
    built = ROOT / "build" / "cells" / "lvlup.spice"
    assert built.is_file(), "build/cells/lvlup.spice is missing: run make cells"
    assert same_circuit(reference(), built.read_text())


def test_a_consistent_renaming_is_the_same_circuit():
    text = reference()
    renamed = re.sub(r"(?<![A-Za-z0-9])AB\b", "net9", re.sub(r"(?<![A-Za-z0-9])BAL\b", "net1", text))
    assert renamed != text
    assert same_circuit(text, renamed)


def test_a_moved_connection_is_caught():
    text = reference()
    moved = text.replace("NM6 OUT AB VSS", "NM6 OUT A VSS")
    assert moved != text
    assert not same_circuit(text, moved)
    swapped = text.replace("NM3 AB A VDD", "NM3 A AB VDD").replace("NM4 A AB VDD", "NM4 AB A VDD")
    assert swapped != text
    assert not same_circuit(text, swapped)


def test_a_changed_size_or_port_is_caught():
    text = reference()
    assert not same_circuit(text, text.replace("NM5 OUT AB VDD VDD pmos_lvt l=20n nfin=20",
                                               "NM5 OUT AB VDD VDD pmos_lvt l=20n nfin=16"))
    assert not same_circuit(text, text.replace("IN INB OUT", "INB IN OUT", 1))
    assert not same_circuit(text, text.replace("NM8 BAL A VSS VSS", "NM8 BAL A VDD VSS"))


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        parse("NM1 A B C D nmos_lvt l=20n\n")
    with pytest.raises(NetlistError):
        parse(".subckt x A B\nQ1 A B\n.ends\n")
    with pytest.raises(NetlistError):
        parse(".subckt x A B\n.ends\n")


def test_lvlup_dcc_schematic_is_its_generator_output():
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    written = subprocess.run([sys.executable, str(root / "cells" / "draw_lvlup_dcc.py")],
                             capture_output=True, text=True, check=True).stdout
    assert written == (root / "cells" / "lvlup_dcc.sch").read_text()

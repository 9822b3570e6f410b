import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def load_drawing():
    spec = importlib.util.spec_from_file_location("draw_ddet", CELLS / "draw_ddet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def intended(drawing):
    devices = {}
    for device in drawing.devices:
        if "mos" in device["sym"]:
            devices["N" + device["name"]] = [device["pins"][pin] for pin in ("d", "g", "s", "b")]
        else:
            devices[device["name"]] = [device["pins"][pin] for pin in ("p", "m")]
    return devices


def netlisted(text):
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        count = 4 if fields[0][0] == "N" else 2
        devices[fields[0]] = fields[1:1 + count]
    return devices


def same_connectivity(want, got):
    if set(want) != set(got):
        return False
    forward, backward = {}, {}
    for name, nets in want.items():
        for mine, theirs in zip(nets, got[name]):
            if forward.setdefault(mine, theirs) != theirs or backward.setdefault(theirs, mine) != mine:
                return False
    return True


@pytest.fixture(scope="module")
def drawing():
    return load_drawing()


def test_generator_writes_the_committed_sheet(drawing, tmp_path, monkeypatch):
    committed = (CELLS / "ddet.sch").read_text()
    for seed in range(200):
        segments = drawing.route(seed)
        if segments is not None:
            break
    drawing.write(tmp_path / "ddet.sch", segments)
    assert (tmp_path / "ddet.sch").read_text() == committed


def test_wires_join_what_the_generator_meant(drawing, tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(CELLS / "xschemrc"),
         "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path),
         str(CELLS / "ddet.sch")],
        capture_output=True, text=True, env={**os.environ, "HOME": str(home)}, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "ddet.spice").read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[2:] == [port for port, _ in drawing.PORTS]
    assert same_connectivity(intended(drawing), netlisted(text))


def test_connectivity_check_catches_a_swap_and_a_merge(drawing):
    want = intended(drawing)
    swapped = {name: list(nets) for name, nets in want.items()}
    swapped["NMIP"][1], swapped["NMIN"][1] = swapped["NMIN"][1], swapped["NMIP"][1]
    assert not same_connectivity(want, swapped)
    merged = {name: list(nets) for name, nets in want.items()}
    merged["R1B"] = [merged["R1B"][0], merged["R1A"][0]]
    assert not same_connectivity(want, merged)
    assert not same_connectivity(want, {})

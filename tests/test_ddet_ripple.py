import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ddet_ripple  # noqa: E402

DECK = (ROOT / "benches" / "ddet.sp").read_text()


def periodic_by_steps(rise_at, rscale=1.0, cscale=1.0, steps=5000):
    """the same network's periodic state at t = 0, by exact steps of a piecewise-constant source"""
    r1, c1 = ddet_ripple.FIRST_R * rscale, ddet_ripple.FIRST_C * cscale
    r2, c2 = ddet_ripple.SECOND_R * rscale, ddet_ripple.SECOND_C * cscale
    rd, cl = ddet_ripple.DRIVER, ddet_ripple.LOAD
    a = np.array([[-(1 / rd + 1 / r1) / cl, 1 / (r1 * cl), 0],
                  [1 / (r1 * c1), -(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1)],
                  [0, 1 / (r2 * c2), -1 / (r2 * c2)]])
    b = np.array([1 / (rd * cl), 0, 0])
    dt = ddet_ripple.PERIOD / steps
    step = expm(a * dt)
    drive = np.linalg.solve(a, (step - np.eye(3)) @ b)
    times = (np.arange(steps) + 0.5) * dt
    inputs = ddet_ripple.source(times, rise_at)
    whole, forced = np.eye(3), np.zeros(3)
    for u in inputs:
        forced = step @ forced + drive * u
        whole = step @ whole
    state = np.linalg.solve(np.eye(3) - whole, forced)
    return dict(zip(("driver", "first", "second"), state - 0.5))


@pytest.mark.parametrize("name", ["cki", "ckib", "ckq", "ckqb"])
def test_start_agrees_with_stepping(name):
    rise_at = ddet_ripple.OUTPUTS[name]
    spectral = ddet_ripple.start(rise_at)
    stepped = periodic_by_steps(rise_at)
    assert spectral["driver"] == pytest.approx(stepped["driver"], abs=2e-3)
    assert spectral["first"] == pytest.approx(stepped["first"], rel=0.01)
    assert spectral["second"] == pytest.approx(stepped["second"], rel=0.05)


def test_start_sides():
    # cki is 50 ps before its rise, near the bottom of its ripple; ckq has just been high for 220 ps
    cki = ddet_ripple.start(ddet_ripple.OUTPUTS["cki"])
    ckq = ddet_ripple.start(ddet_ripple.OUTPUTS["ckq"])
    assert cki["first"] < -1e-4
    assert ckq["first"] > 4e-4
    # about a quarter period of half swing into 73 ns
    assert abs(ckq["first"]) == pytest.approx(0.5 * 125e-12 / 73e-9 * 0.68, rel=0.25)


def test_start_scales_with_the_time_constant():
    # the deck divides the first node's deviation by rscale * cscale
    plain = ddet_ripple.start(ddet_ripple.OUTPUTS["ckq"])
    slow = ddet_ripple.start(ddet_ripple.OUTPUTS["ckq"], rscale=1.2, cscale=1.1)
    assert slow["first"] * 1.32 == pytest.approx(plain["first"], rel=0.01)


@pytest.mark.parametrize("name,driver,first", [("cki", "cki", "fi1"), ("ckib", "ckib", "fib1"),
                                               ("ckq", "ckq", "fq1"), ("ckqb", "ckqb", "fqb1")])
def test_deck_starts_where_the_generator_says(name, driver, first):
    written = ddet_ripple.deck_values(DECK)
    values = ddet_ripple.start(ddet_ripple.OUTPUTS[name])
    assert written[driver] == pytest.approx(values["driver"], abs=1e-6)
    assert written[first] == pytest.approx(values["first"], rel=1e-4)


def test_deck_values_missing_output():
    text = DECK.replace("v(xd.fq1)", "v(xd.fq9)")
    with pytest.raises(KeyError):
        ddet_ripple.deck_values(text)["fq1"]


def kick_run(tmp_path, high, low, missing_reference=False):
    """the deck's kickback measure on a second node that sits at high while REF is low"""
    block = re.search(r"^(\* kickback of the REF edges.*?)^alterparam", DECK, re.MULTILINE | re.DOTALL)
    assert block, "kickback measure not found in benches/ddet.sp"
    lines = [line for line in block.group(1).splitlines() if not line.startswith("alterparam")]
    # REF rises at 1.1 ns and stays high for 2 ns, every 4 ns
    reference = "" if missing_reference else f"Vfr2 fr2 0 PULSE({0.35 + high} {0.35 + low} 1.1n 1p 1p 2n 4n)"
    deck = "\n".join([
        "kick measure",
        ".subckt probe",
        f"Vfi2 fi2 0 PULSE({0.35 + high} {0.35 + low} 1.1n 1p 1p 2n 4n)",
        reference,
        "Vtap tap 0 0.34995",
        ".ends",
        "xd probe",
        ".control",
        *lines,
        'echo "kickramp = $&kickramp"',
        'echo "kickclocks = $&kickclocks"',
        'echo "kickref = $&kickref"',
        'echo "tapdc = $&tapdc"',
        ".endc", ".end", ""])
    path = tmp_path / "kick.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    text = result.stdout + result.stderr
    found = dict(re.findall(r"^(kick\w+|tapdc) = (\S+)$", text, re.MULTILINE))
    return {k: float(v) for k, v in found.items()}


def test_kick_of_a_square_wave(tmp_path):
    # 1 mV above and below the mean, high while REF is low
    kick = kick_run(tmp_path, 1e-3, -1e-3)
    assert kick["kickramp"] == pytest.approx(1e-3, rel=0.02)
    assert kick["kickclocks"] == pytest.approx(1e-3, rel=0.02)
    assert kick["kickref"] == pytest.approx(1e-3, rel=0.02)
    assert kick["tapdc"] == pytest.approx(0.34995, abs=1e-7)


def test_kick_sign_and_mean(tmp_path):
    # low while REF is low, on a mean of 0.5 mV
    kick = kick_run(tmp_path, -0.5e-3, 1.5e-3)
    assert kick["kickramp"] == pytest.approx(-1e-3, rel=0.02)
    assert kick["kickref"] == pytest.approx(-1e-3, rel=0.02)


def test_kick_without_the_reference_node(tmp_path):
    kick = kick_run(tmp_path, 1e-3, -1e-3, missing_reference=True)
    assert "kickref" not in kick

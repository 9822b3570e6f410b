import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ring_noise  # noqa: E402
from model.ring_noise_measure import (device_names, flicker_corner, internal_nodes, jitter_coefficients,  # noqa: E402
                                      kappa, kick_phases, kick_shifts, merged_isf, periodic_interp,
                                      phase_noise_dbc, read_raw, signed_pair, vector_name)
from ngspice import SimulationError  # noqa: E402
from waveform import MeasurementError  # noqa: E402

PERIOD = 300e-12
SCALE = 3 / (2 * math.pi) ** 2

STAGE = """* stage
.subckt ring_stage VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 INP INN OUTP OUTN
NM1 OUTN INP VRING VRING pmos_lvt l=20n nfin=60
NM5 SN VCTRL VSS VSS nmos_lvt l=40n nfin=12
R1 SN VSS {200*rscale} m=1
C1 OUTP BP0 {2.14f*cscale} m=1
NM11 BP0 BAND0 VRING VRING pmos_lvt l=20n nfin=5
Cw_SN SN VSS {cwire*cscale}
.ends
.subckt dlatch VRING VSS CK D DB Q QB
NM5 X VRING CK VSS nmos_lvt l=20n nfin=20
.ends
"""


def ring_crossings(kicks, shifts, disturbance=0.0, cycles=40):
    """crossings of a ring with a slow drift and a rise-fall offset, each kick a step in timing"""
    count = np.arange(2 * cycles)
    times = 1e-9 + count * PERIOD / 2 + 2e-18 * count ** 2 + np.where(count % 2 == 0, 0.3e-12, 0.0)
    for kick, shift in zip(kicks, shifts):
        after = times > kick
        times = times + np.where(after, shift, 0.0)
        first = np.argmax(after)
        times[first] += disturbance
    return times, count % 2 == 0


# kicks
def test_kick_steps_are_recovered_with_their_signs():
    kicks = 1e-9 + PERIOD * np.array([4.3, 6.6, 8.9, 11.2, 13.5])
    shifts = np.array([40e-15, -25e-15, 5e-15, 0.0, -60e-15])
    times, rising = ring_crossings(kicks, shifts, disturbance=8e-15)
    fit = kick_shifts(times, rising, kicks, PERIOD, 0.75)
    assert fit["shift_s"] == pytest.approx(shifts, abs=1e-18)
    assert fit["period_s"] == pytest.approx(PERIOD, rel=1e-3)
    assert fit["residual_s"] < 1e-18


def test_a_crossing_inside_the_settling_time_is_left_out():
    kicks = 1e-9 + PERIOD * np.array([4.3, 6.6])
    times, rising = ring_crossings(kicks, [30e-15, 30e-15], disturbance=20e-15)
    assert kick_shifts(times, rising, kicks, PERIOD, 0.75)["shift_s"] == pytest.approx([30e-15, 30e-15], abs=1e-18)
    # with no settling time the disturbance leaks into the steps
    leaked = kick_shifts(times, rising, kicks, PERIOD, 0.01)["shift_s"]
    assert abs(leaked[0] - 30e-15) > 2e-15


def test_kick_fit_rejects_garbled_input():
    kicks = 1e-9 + PERIOD * np.array([4.3, 6.6])
    times, rising = ring_crossings(kicks, [30e-15, 30e-15])
    with pytest.raises(MeasurementError):
        kick_shifts(times, rising, kicks[::-1], PERIOD, 0.75)
    with pytest.raises(MeasurementError):
        kick_shifts(np.delete(times, 20), np.delete(rising, 20), kicks, PERIOD, 0.75)
    with pytest.raises(MeasurementError):
        kick_shifts(times, np.ones_like(rising), kicks, PERIOD, 0.75)
    with pytest.raises(MeasurementError):
        kick_shifts(times, rising, 1e-9 + PERIOD * np.array([4.3, 4.5]), PERIOD, 0.75)
    with pytest.raises(MeasurementError):
        kick_shifts(np.where(np.arange(times.size) == 5, np.nan, times), rising, kicks, PERIOD, 0.75)


def test_kick_phase_counts_from_the_rising_crossing():
    assert kick_phases([1.075e-9, 1.6e-9], 1e-9, PERIOD) == pytest.approx([0.25, 0.0], abs=1e-9)


# impulse sensitivity
def test_negative_output_samples_move_half_a_cycle():
    phases, values = merged_isf([0.1, 0.6], [1.0, 2.0], [0.2], [3.0])
    assert phases == pytest.approx([0.1, 0.6, 0.7])
    assert values == pytest.approx([1.0, 2.0, 3.0])


def test_interpolation_wraps_at_the_cycle():
    assert periodic_interp([0.1, 0.9], [1.0, 3.0], [0.0, 1.0, 0.5]) == pytest.approx([2.0, 2.0, 2.0])
    assert periodic_interp([0.1, 0.9], [1.0, 3.0], [0.95]) == pytest.approx([2.5])
    with pytest.raises(MeasurementError):
        periodic_interp([0.1, 0.1], [1.0, 3.0], [0.5])
    with pytest.raises(MeasurementError):
        periodic_interp([0.1, 0.5], [1.0, np.nan], [0.5])


# white and flicker terms
def one_device(p, n, total):
    return {"M": tuple(np.full(8, value) for value in (p, n, total))}


def test_constant_sensitivity_and_white_source_give_the_hand_value():
    h, white = 1000.0, 1e-24
    result = jitter_coefficients(np.full(8, h), np.zeros(8), one_device(white, 0.0, white),
                                 one_device(0.0, 0.0, 0.0))
    assert result["white_s2"] == pytest.approx(SCALE * h ** 2 * white, rel=1e-12)
    assert result["flicker_s3"] == 0.0
    assert result["white_share"] == {"M": 1.0}


def test_one_source_into_both_outputs_adds_in_amplitude():
    h, white = 1000.0, 1e-24
    h_p = np.full(8, h)
    same = jitter_coefficients(h_p, h_p, one_device(white, white, 4 * white), one_device(0.0, 0.0, 0.0))
    assert same["white_s2"] == pytest.approx(SCALE * 4 * h ** 2 * white, rel=1e-12)
    crossed = jitter_coefficients(h_p, -h_p, one_device(white, white, 0.0), one_device(0.0, 0.0, 0.0))
    assert crossed["white_s2"] == pytest.approx(SCALE * 4 * h ** 2 * white, rel=1e-12)

    # opposite currents into two equally sensitive outputs cancel
    powers = {"cancel": (white, white, 0.0), "plain": (white, 0.0, white)}
    devices = {name: tuple(np.full(8, value) for value in values) for name, values in powers.items()}
    quiet = {name: tuple(np.zeros(8) for _ in range(3)) for name in powers}
    result = jitter_coefficients(h_p, h_p, devices, quiet)
    assert result["white_share"]["cancel"] == pytest.approx(0.0, abs=1e-12)
    assert result["white_s2"] == pytest.approx(SCALE * h ** 2 * white, rel=1e-12)


def test_flicker_adds_over_the_cycle_before_squaring():
    h, coefficient = 1000.0, 1e-15
    steady = jitter_coefficients(np.full(8, h), np.zeros(8), one_device(1e-24, 0.0, 1e-24),
                                 one_device(coefficient, 0.0, coefficient))
    assert steady["flicker_s3"] == pytest.approx(SCALE * h ** 2 * coefficient, rel=1e-12)

    # a sensitivity that changes sign cancels a slow source but not a white one
    alternating = np.tile([h, -h], 4)
    cancelled = jitter_coefficients(alternating, np.zeros(8), one_device(1e-24, 0.0, 1e-24),
                                    one_device(coefficient, 0.0, coefficient))
    assert cancelled["flicker_s3"] == pytest.approx(0.0, abs=1e-40)
    assert cancelled["white_s2"] == pytest.approx(steady["white_s2"], rel=1e-12)


def test_devices_are_independent_and_shares_add_to_one():
    h = np.full(8, 1000.0)
    white = {"A": tuple(np.full(8, v) for v in (3e-24, 0.0, 3e-24)),
             "B": tuple(np.full(8, v) for v in (1e-24, 0.0, 1e-24))}
    flicker = {"A": tuple(np.full(8, v) for v in (1e-15, 0.0, 1e-15)),
               "B": tuple(np.full(8, v) for v in (1e-15, 0.0, 1e-15))}
    result = jitter_coefficients(h, np.zeros(8), white, flicker)
    assert result["white_share"] == pytest.approx({"A": 0.75, "B": 0.25})
    assert result["flicker_s3"] == pytest.approx(SCALE * 2 * 1000.0 ** 2 * 1e-15, rel=1e-12)


def test_the_larger_output_fixes_each_source_sign():
    p, n = signed_pair([4.0, 1.0, 1.0, 4.0], [1.0, 4.0, 4.0, 1.0], [1.0, 1.0, 9.0, 9.0])
    assert p == pytest.approx([2.0, -1.0, 1.0, 2.0])
    assert n == pytest.approx([-1.0, 2.0, 2.0, 1.0])


def test_garbled_noise_inputs_raise():
    h = np.full(8, 1000.0)
    good = one_device(1e-24, 0.0, 1e-24)
    with pytest.raises(MeasurementError):
        jitter_coefficients(h, np.zeros(8), good, {"other": good["M"]})
    with pytest.raises(MeasurementError):
        jitter_coefficients(h, np.zeros(8), {"M": good["M"][:2]}, good)
    with pytest.raises(MeasurementError):
        jitter_coefficients(h, np.zeros(8), one_device(np.nan, 0.0, 1e-24), good)
    with pytest.raises(MeasurementError):
        jitter_coefficients(h, np.zeros(7), good, good)
    with pytest.raises(MeasurementError):
        jitter_coefficients(np.zeros(8), np.zeros(8), good, good)
    with pytest.raises(MeasurementError):
        signed_pair([-1.0], [1.0], [1.0])


# figures
def test_phase_noise_of_a_hand_case():
    # (2 pi 3.5 GHz)^2 x 1e-17 s^2/Hz / (1 MHz)^2 / 2 = 2.418e-9, or -86.17 dBc/Hz
    assert phase_noise_dbc(1e-17, 0.0, 3.5e9, 1e6) == pytest.approx(-86.165, abs=0.005)
    assert phase_noise_dbc(1e-17, 0.0, 3.5e9, 1e7) == pytest.approx(-106.165, abs=0.005)
    # at the corner the flicker term doubles the density
    assert phase_noise_dbc(1e-17, 1e-12, 3.5e9, 1e5) - phase_noise_dbc(1e-17, 0.0, 3.5e9, 1e5) == \
        pytest.approx(10 * math.log10(2), abs=1e-9)
    assert flicker_corner(1e-17, 1e-12) == pytest.approx(1e5)
    assert kappa(1e-17) == pytest.approx(math.pi * math.sqrt(2e-17))
    with pytest.raises(MeasurementError):
        phase_noise_dbc(-1e-17, 0.0, 3.5e9, 1e6)
    with pytest.raises(MeasurementError):
        flicker_corner(0.0, 1e-12)


# ngspice output and netlist
RAW = """Title: * ring stage noise
Date: Mon Dec 21 03:12:53  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xs0.nm2\tvoltage-density
\t2\tonoise_n.xs0.nm2_1overf\tvoltage-density
\t3\tonoise_n.xs0.nm2_id\tvoltage-density
Values:
 0\t1.000000000000000e+06
\t6.0e-13
\t2.6e-13
\t5.5e-13

 1\t1.000000000000000e+07
\t5.6e-13
\t8.3e-14
\t5.5e-13

"""


def test_rawfile_is_read_by_name():
    table = read_raw(RAW)
    assert table["frequency"] == pytest.approx([1e6, 1e7])
    assert table[vector_name("xs0", "nm2", "_1overf")] == pytest.approx([2.6e-13, 8.3e-14])


def test_garbled_rawfile_raises():
    with pytest.raises(MeasurementError):
        read_raw(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasurementError):
        read_raw(RAW.replace("\t5.6e-13", "\tfive"))
    with pytest.raises(MeasurementError):
        read_raw(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasurementError):
        read_raw(RAW.replace("Values:", ""))


def test_devices_and_floating_nodes_come_from_the_subckt():
    assert device_names(STAGE, "ring_stage") == ["nm1", "nm5", "r1", "nm11"]
    assert device_names(STAGE, "dlatch") == ["nm5"]
    assert internal_nodes(STAGE, "ring_stage") == ["sn", "bp0"]
    with pytest.raises(MeasurementError):
        device_names(STAGE, "nokit_stage")
    with pytest.raises(MeasurementError):
        internal_nodes(STAGE, "nokit_stage")


def test_noise_deck_sums_every_frozen_copy(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(STAGE)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    count = ring_noise.BIAS_POINTS
    nodes = ring_noise.OUTPUTS + ring_noise.INPUTS + ring_noise.LOADS + ring_noise.INTERNAL
    points = {"voltage": {node: np.linspace(0.1, 0.4, count) for node in nodes}}
    deck = ring_noise.noise_deck({"corner": "tt", "vdd": 0.7}, 22, 0.333, points).splitlines()
    assert sum(line.startswith("XS") for line in deck) == count
    assert sum(line.startswith("XD") for line in deck) == count
    assert "HP0 OP0 0 VCKP0 1" in deck
    assert f"HN{count - 1} ON{count - 1} ON{count - 2} VCKN{count - 1} 1" in deck
    assert f"HSN{count - 1} OS{count - 1} OSP{count - 1} VCKN{count - 1} 1" in deck
    assert any(line.startswith(f"noise v(os{count - 1}) VC") for line in deck)
    assert "VCKP3 CKP3 0 0.160000" in deck
    assert any("v(xs3.bp0)=0.55" in line for line in deck)


def test_without_the_signoff_environment_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        ring_noise.ring_noise({"corner": "tt", "vdd": 0.7}, 22, 0.333, tmp_path)

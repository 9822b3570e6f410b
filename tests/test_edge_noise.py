import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model.edge_noise import (crossing_slope, edge_sigma, flatten, free_nodes, held_deck, integrate,  # noqa: E402
                              library, node_noise, pick_crossings, worst_edge)
from waveform import MeasurementError  # noqa: E402

CELL = """.subckt cell VDD VSS IN OUT
Nmp OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nma OUT IN mid VSS nmos_lvt l=20n nfin=2
Nmb mid IN VSS VSS nmos_lvt l=20n nfin=2
+ delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
Cw_mid mid VSS {cwire*cscale}
.ends
"""
TOP = ["VDD VDD 0 0.7", "XA VDD 0 A Y cell", "XB VDD 0 Y Z cell", "CL Z 0 2f"]

FREQUENCY = np.logspace(4, 12, 81)
CORNER_HZ = 10e9
WHITE = 20e-9


def single_pole(frequency=FREQUENCY, corner=CORNER_HZ, white=WHITE):
    return white / np.sqrt(1 + (frequency / corner) ** 2)


def pole_variance(corner=CORNER_HZ, white=WHITE):
    return white ** 2 * corner * math.pi / 2


def noise_log(total, generators):
    lines = ["No. of Data Rows : 1", f"onoise_total = {total:.6e}"]
    lines += [f"onoise_total_{name} = {value}" for name, value in generators]
    return "\n".join(lines) + "\n"


def node(noise, slope, shares=None):
    return {"node": "x", "noise_v": noise, "slope_v_per_s": slope, "by_device": shares or {"m1": 1.0}}


def edge_wave(slope, at=50e-12, swing=0.55, step=0.25e-12):
    time = np.arange(0.0, 100e-12, step)
    tau = swing / (2 * slope)
    return time, swing / 2 * (1 + np.tanh((time - at) / tau))


# sigma from noise and slope
def test_known_noise_and_slope_give_known_sigma():
    sigma, shares = edge_sigma([node(2e-3, 2e10)])
    assert sigma == pytest.approx(100e-15, rel=1e-9)
    assert shares == {"m1": pytest.approx(1.0)}


def test_nodes_add_in_quadrature_with_weighted_shares():
    sigma, shares = edge_sigma([node(1e-3, 1e10, {"m1": 1.0}), node(3e-3, -1e10, {"m2": 0.5, "m3": 0.5})])
    assert sigma == pytest.approx(math.sqrt(100e-15 ** 2 + 300e-15 ** 2), rel=1e-9)
    assert shares == {"m2": pytest.approx(0.45), "m3": pytest.approx(0.45), "m1": pytest.approx(0.1)}


def test_double_slope_halves_sigma():
    assert edge_sigma([node(2e-3, 1e10)])[0] == pytest.approx(2 * edge_sigma([node(2e-3, 2e10)])[0], rel=1e-9)


def test_silent_or_flat_node_raises():
    with pytest.raises(MeasurementError):
        edge_sigma([node(1e-3, 0.0)])
    with pytest.raises(MeasurementError):
        edge_sigma([node(float("nan"), 1e10)])
    with pytest.raises(MeasurementError):
        edge_sigma([])


# crossing slope
@pytest.mark.parametrize("slope", [2e10, 4e10, -3e10])
def test_slope_of_a_known_edge(slope):
    time, value = edge_wave(abs(slope))
    if slope < 0:
        value = 0.55 - value
    assert crossing_slope(time, value, 50e-12) == pytest.approx(slope, rel=0.02)


def test_a_factor_of_two_in_slope_is_seen():
    slow = crossing_slope(*edge_wave(2e10), 50e-12)
    fast = crossing_slope(*edge_wave(4e10), 50e-12)
    assert fast / slow == pytest.approx(2.0, rel=0.02)


def test_slope_needs_points_near_the_crossing():
    time, value = edge_wave(2e10, step=5e-12)
    with pytest.raises(MeasurementError):
        crossing_slope(time, value, 50e-12)


# noise integral and output
def test_integral_of_a_single_pole():
    band, tail = integrate(FREQUENCY, single_pole())
    assert band + tail == pytest.approx(pole_variance(), rel=0.005)
    assert tail < 0.02 * band


def test_integral_of_a_flicker_segment():
    frequency = np.logspace(4, 6, 21)
    band, _ = integrate(frequency, np.sqrt(1e-12 / frequency))
    assert band == pytest.approx(1e-12 * math.log(100), rel=1e-6)


def test_integral_of_twice_the_bandwidth_is_twice():
    first = sum(integrate(FREQUENCY, single_pole()))
    second = sum(integrate(FREQUENCY, single_pole(corner=2 * CORNER_HZ)))
    assert second / first == pytest.approx(2.0, rel=0.01)


def test_node_noise_from_spectrum_and_generators():
    total = math.sqrt(pole_variance())
    log = noise_log(total, [("ne0_id", f"{0.8 * total:.6e}"), ("ne0_id", "0.000000e+00"),
                            ("ne0", "1.874625e+05"), ("ne1_1overf", f"{0.6 * total:.6e}")])
    spectrum = {"frequency": FREQUENCY, "onoise_spectrum": single_pole()}
    noise, shares, bandwidth = node_noise(spectrum, log, {"ne0": "xa.mp", "ne1": "xa.ma"})
    assert noise == pytest.approx(total, rel=0.005)
    assert shares == {"xa.mp": pytest.approx(0.64, rel=1e-3), "xa.ma": pytest.approx(0.36, rel=1e-3)}
    assert bandwidth == pytest.approx(CORNER_HZ * math.pi / 2, rel=0.01)


def test_resistor_noise_is_read_from_its_total():
    total = math.sqrt(pole_variance())
    log = noise_log(total, [("re0", f"{0.6 * total:.6e}"), ("ne1_id", f"{0.8 * total:.6e}")])
    spectrum = {"frequency": FREQUENCY, "onoise_spectrum": single_pole()}
    _, shares, _ = node_noise(spectrum, log, {"re0": "r1", "ne1": "m1"})
    assert shares["r1"] == pytest.approx(0.36, rel=1e-3)


@pytest.mark.parametrize("case", ["no column", "nan", "zero", "no total", "total off", "garbled generator",
                                  "no devices", "devices short", "open band"])
def test_garbled_or_missing_noise_output_raises(case):
    total = math.sqrt(pole_variance())
    spectrum = {"frequency": FREQUENCY, "onoise_spectrum": single_pole()}
    generators = [("ne0_id", f"{total:.6e}")]
    log_total = total
    if case == "no column":
        spectrum = {"frequency": FREQUENCY, "inoise_spectrum": single_pole()}
    elif case == "nan":
        spectrum["onoise_spectrum"] = np.where(FREQUENCY > 1e9, np.nan, single_pole())
    elif case == "zero":
        spectrum["onoise_spectrum"] = np.where(FREQUENCY > 1e9, 0.0, single_pole())
    elif case == "total off":
        log_total = total / 2
    elif case == "garbled generator":
        generators = [("ne0_id", "1.2.3")]
    elif case == "no devices":
        generators = [("ne7_id", f"{total:.6e}")]
    elif case == "devices short":
        generators = [("ne0_id", f"{total / 2:.6e}")]
    elif case == "open band":
        spectrum["onoise_spectrum"] = np.full(FREQUENCY.shape, WHITE)
    log = noise_log(log_total, generators)
    if case == "no total":
        log = log.replace("onoise_total =", "inoise_total =")
    with pytest.raises(MeasurementError):
        node_noise(spectrum, log, {"ne0": "xa.mp"})


def test_garbled_spectrum_file_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e4 2e-8\n 1e5 garbled\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path)


# worst of two outputs
@pytest.mark.parametrize("order", [("I", "Q"), ("Q", "I")])
def test_worst_output_in_either_order(order):
    sigmas = {"I": 90e-15, "Q": 120e-15}
    edges = {name: {"sigma_s": sigmas[name]} for name in order}
    assert worst_edge(edges)[0] == "Q"


# crossings along a path
def chain_table(delay=8e-12, period=286e-12, cycles=4):
    time = np.arange(0.0, cycles * period, 0.25e-12)
    phase = np.mod(time, period)
    first = 0.275 * (1 - np.tanh((phase - 50e-12) / 5e-12)) * (phase < 143e-12) + \
        0.275 * (1 + np.tanh((phase - 193e-12) / 5e-12)) * (phase >= 143e-12)
    second = 0.55 - np.interp(time - delay, time, first, left=0.55)
    return {"time": time, "v(a)": first, "v(b)": second}


def test_path_crossings_walk_back_from_the_last_output_edge():
    table = chain_table()
    spec = {"path": [("a", "fall", "ring"), ("b", "rise", "ring")], "side": []}
    picked = pick_crossings(table, spec, {"ring": 0.275}, 0.0)
    assert picked["b"][2] == pytest.approx(3 * 286e-12 + 58e-12, abs=0.2e-12)
    assert picked["b"][2] - picked["a"][2] == pytest.approx(8e-12, abs=0.2e-12)


def test_swapped_edge_raises():
    table = chain_table()
    spec = {"path": [("a", "rise", "ring"), ("b", "rise", "ring")], "side": []}
    with pytest.raises(MeasurementError):
        pick_crossings(table, spec, {"ring": 0.275}, 0.0)


def test_missing_node_raises():
    spec = {"path": [("c", "rise", "ring")], "side": []}
    with pytest.raises(MeasurementError):
        pick_crossings(chain_table(), spec, {"ring": 0.275}, 0.0)


# flattening and the held circuit
def elements():
    return flatten(TOP, library([CELL]))


def test_flatten_names_follow_ngspice():
    names = {name: nodes for name, _, nodes, _ in elements()}
    assert names["xa.nma"] == ["y", "a", "xa.mid", "0"]
    assert names["xb.nmp"] == ["z", "y", "vdd", "vdd"]
    assert "delvtrand" in next(line for name, _, _, line in elements() if name == "xa.nmb")


def test_free_nodes_take_the_stack_behind_the_output_only():
    assert free_nodes(elements(), "y") == {"y", "xa.mid"}
    with pytest.raises(MeasurementError):
        free_nodes(elements(), "w")


def test_unknown_cell_raises():
    with pytest.raises(MeasurementError):
        flatten(["XA VDD 0 A Y nocell"], library([CELL]))


def test_held_deck_sets_free_nodes_through_inductors(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    voltages = {"y": 0.3, "xa.mid": 0.05, "xb.mid": 0.0, "a": 0.5, "vdd": 0.7, "z": 0.4}
    lines, devices, source = held_deck("test", elements(), {"y", "xa.mid"}, "y", voltages)
    text = "\n".join(lines)
    assert "Lhold" in text and " y 1000" in text and " xa_mid 1000" in text
    assert any(line.startswith("Vfix") and " a 0 0.5" in line for line in lines)
    assert sorted(devices.values()) == ["xa.nma", "xa.nmb", "xa.nmp", "xb.nma", "xb.nmb", "xb.nmp"]
    assert next(line for line in lines if line.lower().startswith(source)).endswith("AC 1")
    del voltages["a"]
    with pytest.raises(MeasurementError):
        held_deck("test", elements(), {"y", "xa.mid"}, "y", voltages)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise_sources  # noqa: E402
from model.noise_sources import NoiseError  # noqa: E402

ON_S = 50e-12
F_REF = 250e6
DUTY = ON_S * F_REF


def write_table(path, rows, header="frequency       onoise_spectrum inoise_spectrum"):
    lines = [f" {header}"] + [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(start, stop, per_decade=10):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# resistor
def test_resistor_is_4ktr():
    settings = {"temp": 26.85}
    assert noise_sources.resistor_v2hz(settings, 1e3) == pytest.approx(4 * 1.380649e-23 * 300.0 * 1e3, rel=1e-9)
    hot = noise_sources.resistor_v2hz({"temp": 125.0}, 5.9e3)
    cold = noise_sources.resistor_v2hz({"temp": -40.0}, 5.9e3)
    assert hot / cold == pytest.approx(398.15 / 233.15, rel=1e-9)


@pytest.mark.parametrize("resistance", [0.0, -5.9e3, float("nan")])
def test_resistor_refuses_a_bad_value(resistance):
    with pytest.raises(NoiseError):
        noise_sources.resistor_v2hz({"temp": 25.0}, resistance)


# interpolation
def test_interpolation_is_exact_on_a_power_law():
    frequency = sweep(1e3, 1e9)
    density = 1e-20 * (1e6 / frequency) ** 2
    at = np.array([3.3e3, 4.7e5, 2.2e8])
    assert noise_sources.interpolate(frequency, density, at) == pytest.approx(1e-20 * (1e6 / at) ** 2, rel=1e-9)


def test_interpolation_never_reaches_past_the_table():
    frequency = sweep(1e4, 1e8)
    density = np.full(frequency.shape, 1e-16)
    with pytest.raises(NoiseError):
        noise_sources.interpolate(frequency, density, 5e3)
    with pytest.raises(NoiseError):
        noise_sources.interpolate(frequency, density, 2e8)


# switched pump branch
def test_white_branch_noise_scales_with_its_duty():
    frequency = sweep(1e3, 100e9)
    density = np.full(frequency.shape, 1e-21)
    at = np.array([1e4, 1e6, 1e7, 1e8])
    averaged = noise_sources.switched_density(frequency, density, ON_S, F_REF, at)
    assert averaged == pytest.approx(DUTY * 1e-21, rel=1e-3)


def test_slow_branch_noise_scales_with_the_square_of_its_duty():
    frequency = sweep(1e3, 100e9)
    flicker = 1e-16 * 1e3 / frequency
    averaged = noise_sources.switched_density(frequency, flicker, ON_S, F_REF, 1e5)
    assert averaged[0] == pytest.approx(DUTY ** 2 * 1e-16 * 1e3 / 1e5, rel=0.01)


def test_longer_pulses_let_more_noise_through():
    frequency = sweep(1e3, 100e9)
    density = np.full(frequency.shape, 1e-21)
    short = noise_sources.switched_density(frequency, density, 30e-12, F_REF, 1e6)
    long = noise_sources.switched_density(frequency, density, 60e-12, F_REF, 1e6)
    assert long[0] / short[0] == pytest.approx(2.0, rel=1e-3)


def test_the_average_stops_at_half_the_reference():
    frequency = sweep(1e3, 100e9)
    with pytest.raises(NoiseError):
        noise_sources.switched_density(frequency, np.full(frequency.shape, 1e-21), ON_S, F_REF, 200e6)


@pytest.mark.parametrize("on_s", [0.0, 4e-9, -1e-12])
def test_an_on_time_outside_the_period_raises(on_s):
    frequency = sweep(1e3, 1e9)
    with pytest.raises(NoiseError):
        noise_sources.switched_density(frequency, np.full(frequency.shape, 1e-21), on_s, F_REF, 1e6)


# ngspice output
def test_noise_table_squares_the_densities_and_gives_the_gain(tmp_path):
    path = write_table(tmp_path / "noise.txt", [(1e3, 3e-7, 2e-7), (1e4, 2e-7, 1e-7), (1e5, 1e-7, 0.8e-7)])
    table = noise_sources.noise_table(path)
    assert table["freq_hz"] == pytest.approx([1e3, 1e4, 1e5])
    assert table["v2hz"] == pytest.approx([9e-14, 4e-14, 1e-14])
    assert table["gain"] == pytest.approx([1.5, 2.0, 1.25])


def test_missing_noise_output_raises(tmp_path):
    with pytest.raises(NoiseError):
        noise_sources.noise_table(tmp_path / "noise.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency       onoise_spectrum inoise_spectrum\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e3 3.0e-7 x\n 1.0e4 2.0e-7 1.0e-7\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e3 3.0e-7\n 1.0e4 2.0e-7 1.0e-7\n",
    " frequency       onoise_spectrum\n 1.0e3 3.0e-7\n 1.0e4 2.0e-7\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e3 nan 2.0e-7\n 1.0e4 2.0e-7 1.0e-7\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e4 3.0e-7 2.0e-7\n 1.0e3 2.0e-7 1.0e-7\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e3 -3.0e-7 2.0e-7\n 1.0e4 2.0e-7 1.0e-7\n",
    " frequency       onoise_spectrum inoise_spectrum\n 1.0e3 3.0e-7 2.0e-7\n",
])
def test_garbled_noise_output_raises(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise_sources.noise_table(path)


def test_a_deck_that_writes_nothing_raises(tmp_path, monkeypatch):
    write_table(tmp_path / "noise_rail.txt", [(1e3, 3e-7, 2e-7), (1e4, 2e-7, 1e-7)])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(noise_sources.ngspice, "run", lambda *arguments, **options: "DONE")
    with pytest.raises(NoiseError):
        noise_sources.rail_noise({"vdd": 0.7}, {"icp": 24}, 230.0, tmp_path)
    with pytest.raises(NoiseError):
        noise_sources.pump_noise({"vdd": 0.7}, {"vctrl": 0.33, "icp": 24}, tmp_path)


# figures
def test_summary_splits_the_rail_into_its_terms():
    frequency = [1e5, 1e6, 1e7, 1e8]
    own = [4e-16, 4e-16, 1e-16, 1e-16]
    vbg = [3e-16, 3e-16, 1e-16, 1e-16]
    sources = {"pump": {"freq_hz": frequency, "up_a2hz": [4e-22] * 4, "dn_a2hz": [9e-22] * 4},
               "rail": {"freq_hz": frequency, "regulator_v2hz": own, "vbg_v2hz": vbg,
                        "total_v2hz": [a + b for a, b in zip(own, vbg)]},
               "cpu_s": 1.0}
    figures = noise_sources.summary(sources)
    assert figures["noise_vring_nv_rthz_1mhz"] == pytest.approx(math.sqrt(7e-16) * 1e9)
    assert figures["noise_vring_no_vbg_nv_rthz_1mhz"] == pytest.approx(20.0)
    assert figures["noise_vbg_share_pct_1mhz"] == pytest.approx(300 / 7)
    assert figures["noise_vbg_share_pct_10mhz"] == pytest.approx(50.0)
    assert figures["noise_cp_up_pa_rthz_10mhz"] == pytest.approx(20.0)
    assert figures["noise_cp_dn_pa_rthz_10mhz"] == pytest.approx(30.0)

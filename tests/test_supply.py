import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plot_rejection  # noqa: E402
import supply_check  # noqa: E402
from model import supply  # noqa: E402
from model.supply import SupplyError  # noqa: E402
from waveform import MeasurementError  # noqa: E402

SENSITIVITY = 0.4
NATURAL_HZ = 10e6
GRID = list(np.logspace(5, 9, 81))


def second_order(damping=0.5, natural_hz=NATURAL_HZ):
    omega = 2 * math.pi * natural_hz

    def transfer(frequency):
        s = 2j * math.pi * frequency
        return (2 * damping * omega * s + omega ** 2) / (s * s + 2 * damping * omega * s + omega ** 2)

    return transfer


def params(sensitivity=SENSITIVITY):
    grid = [0.15, 0.30, 0.50]
    return {"ring": {"rail_sensitivity": sensitivity},
            "pfd": {"reset_s": 50e-12},
            "pump": {"vctrl_v": grid, "up_unit_a": [5e-6] * 3, "dn_unit_a": [5e-6] * 3}}


def paths(db=30.0, phase=0.0, cki=0.0, div=0.0, detector=0.0, pump=0.0):
    return {"rejection": {"freq_hz": GRID, "db": [db] * len(GRID), "phase_deg": [phase] * len(GRID)},
            "buffer_s_per_v": {"cki_vdd": cki, "cki_vring": 0.0, "div_vdd": div, "div_vring": 0.0},
            "detector_s_per_v": detector,
            "pump_a_per_v": {"vctrl_v": [0.15, 0.50], "per_unit": [pump, pump]}}


LOCK = {"band": 20, "vctrl": 0.33, "icp": 24, "f_ring_hz": 3.5e9}


def at(result, name, frequency):
    curve = result["curve"]
    return curve[name][curve["freq_hz"].index(frequency)]


# ring term
def test_ring_term_matches_the_hand_value_at_the_natural_frequency():
    # flat 30 dB, and |1 - H| = 1 / (2 damping) = 1 at the natural frequency of a second-order loop
    result = supply.supply_jitter(params(), paths(), LOCK, second_order())
    peak = SENSITIVITY * (5e-3 / 0.55) * 10 ** (-30 / 20) / (2 * math.pi * NATURAL_HZ)
    assert peak == pytest.approx(1.8302e-12, rel=1e-4)
    assert at(result, "ring_pp_ps", NATURAL_HZ) == pytest.approx(2 * peak * 1e12, rel=1e-3)
    assert at(result, "total_pp_ps", NATURAL_HZ) == pytest.approx(2 * peak * 1e12, rel=1e-3)


def test_ring_term_follows_the_loop_and_the_rejection():
    loose = supply.supply_jitter(params(), paths(), LOCK, second_order(damping=0.25))
    tight = supply.supply_jitter(params(), paths(db=36.0), LOCK, second_order())
    reference = supply.supply_jitter(params(), paths(), LOCK, second_order())
    base = at(reference, "ring_pp_ps", NATURAL_HZ)
    assert at(loose, "ring_pp_ps", NATURAL_HZ) == pytest.approx(2 * base, rel=1e-3)
    assert at(tight, "ring_pp_ps", NATURAL_HZ) == pytest.approx(base * 10 ** (-6 / 20), rel=1e-3)


def test_loop_tracks_the_ring_far_below_its_bandwidth():
    result = supply.supply_jitter(params(), paths(), LOCK, second_order())
    open_loop = SENSITIVITY * (5e-3 / 0.55) * 10 ** (-1.5) / (2 * math.pi * 1e6) * 2e12
    assert at(result, "ring_pp_ps", 1e6) < 0.02 * open_loop


def test_a_buffer_delay_rising_with_vdd_cancels_the_early_ring_edges():
    # with zero rejection phase, a higher VDD raises VRING and the ring's frequency, so its edges
    # come early; at the natural frequency 1 - H is j, which leaves the ring term in phase with VDD
    ring_peak = SENSITIVITY / 0.55 * 10 ** (-1.5) / (2 * math.pi * NATURAL_HZ)
    result = supply.supply_jitter(params(), paths(cki=ring_peak), LOCK, second_order())
    assert at(result, "total_pp_ps", NATURAL_HZ) < 1e-3 * at(result, "ring_pp_ps", NATURAL_HZ)
    opposed = supply.supply_jitter(params(), paths(cki=-ring_peak), LOCK, second_order())
    assert at(opposed, "total_pp_ps", NATURAL_HZ) == pytest.approx(2 * at(opposed, "ring_pp_ps", NATURAL_HZ),
                                                                   rel=1e-6)
    assert result["sum"] == "phasor"


def test_a_negative_rail_sensitivity_turns_the_ring_path_over():
    # a ring that slows as VRING rises, as at ff devices, -40 C and high R and C, has the same
    # ring term, but adds to the buffer change that cancelled the positive one
    ring_peak = SENSITIVITY / 0.55 * 10 ** (-1.5) / (2 * math.pi * NATURAL_HZ)
    positive = supply.supply_jitter(params(), paths(cki=ring_peak), LOCK, second_order())
    negative = supply.supply_jitter(params(sensitivity=-SENSITIVITY), paths(cki=ring_peak), LOCK, second_order())
    assert at(negative, "ring_pp_ps", NATURAL_HZ) == pytest.approx(2 * ring_peak * 5e-3 * 1e12, rel=1e-3)
    assert at(negative, "ring_pp_ps", NATURAL_HZ) == pytest.approx(at(positive, "ring_pp_ps", NATURAL_HZ), rel=1e-9)
    assert at(positive, "total_pp_ps", NATURAL_HZ) < 1e-3 * at(positive, "ring_pp_ps", NATURAL_HZ)
    assert at(negative, "total_pp_ps", NATURAL_HZ) == pytest.approx(2 * at(negative, "ring_pp_ps", NATURAL_HZ),
                                                                    rel=1e-6)
    assert negative["rail_sensitivity"] == -SENSITIVITY


@pytest.mark.parametrize("own", [-0.72, 0.72])
def test_the_lock_point_takes_its_own_rail_sensitivity_and_sign(own):
    ring_peak = 0.72 / 0.55 * 10 ** (-1.5) / (2 * math.pi * NATURAL_HZ)
    result = supply.supply_jitter(params(), paths(cki=ring_peak), dict(LOCK, rail_sensitivity=own), second_order())
    assert result["rail_sensitivity"] == own
    assert at(result, "ring_pp_ps", NATURAL_HZ) == pytest.approx(2 * ring_peak * 5e-3 * 1e12, rel=1e-3)
    # the buffer change cancels the ring that speeds up with its rail and doubles the one that slows
    expected = 0.0 if own > 0 else 4 * ring_peak * 5e-3 * 1e12
    assert at(result, "total_pp_ps", NATURAL_HZ) == pytest.approx(expected, abs=1e-3 * ring_peak * 1e12)


def test_a_garbled_lock_rail_sensitivity_raises():
    for value in ("fast", float("nan"), None, True):
        with pytest.raises(SupplyError):
            supply.supply_jitter(params(), paths(), dict(LOCK, rail_sensitivity=value), second_order())


def test_buffers_on_both_paths_leave_one_minus_h():
    result = supply.supply_jitter(params(sensitivity=0.0), paths(cki=20e-12, div=20e-12), LOCK, second_order())
    assert at(result, "buffers_pp_ps", NATURAL_HZ) == pytest.approx(2 * 5e-3 * 20e-12 * 1e12, rel=1e-3)
    assert at(result, "buffers_pp_ps", 1e6) < 0.02 * at(result, "buffers_pp_ps", NATURAL_HZ)


def test_detector_and_pump_terms_pass_through_the_loop():
    flat = lambda frequency: 1.0  # noqa: E731
    result = supply.supply_jitter(params(sensitivity=0.0), paths(detector=10e-12, pump=1e-8), LOCK, flat)
    assert at(result, "detector_pp_ps", 1e6) == pytest.approx(2 * 5e-3 * 10e-12 * 1e12, rel=1e-9)
    assert at(result, "pump_pp_ps", 1e6) == pytest.approx(2 * 5e-3 * 50e-12 * 1e-8 / 5e-6 * 1e12, rel=1e-9)
    # the pump's offset opposes a detector skew of the same sign
    both = supply.supply_jitter(params(sensitivity=0.0), paths(detector=1e-12, pump=1e-12 * 5e-6 / 50e-12),
                                LOCK, flat)
    assert at(both, "total_pp_ps", 1e6) < 1e-6


def test_sweep_holds_the_tones_and_forty_log_points():
    frequencies = supply.sweep_frequencies()
    assert frequencies[0] == 1e6 and frequencies[-1] == 100e6
    assert frequencies.size >= 40
    for tone in (1e6, 2e6, 5e6, 10e6, 20e6, 30e6, 50e6, 100e6):
        assert tone in frequencies


# worst frequency
def test_worst_is_picked_in_either_order():
    frequencies = [1e6, 10e6, 30e6, 100e6]
    values = [0.2, 0.9, 0.5, 0.7]
    assert supply.worst(frequencies, values) == (10e6, 0.9)
    assert supply.worst(frequencies[::-1], values[::-1]) == (10e6, 0.9)
    assert supply.worst(frequencies, values[::-1]) == (30e6, 0.9)


def test_worst_frequency_of_the_sweep_moves_with_the_rejection():
    low = supply.supply_jitter(params(), paths(), LOCK, second_order(natural_hz=3e6))
    high = supply.supply_jitter(params(), paths(), LOCK, second_order(natural_hz=40e6))
    assert low["worst_hz"] < 10e6 < high["worst_hz"]
    assert low["sij_pp_ps"] == pytest.approx(max(low["curve"]["total_pp_ps"]))


# garbled input
def test_garbled_input_raises():
    good = paths()
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), dict(good, rejection={"freq_hz": GRID, "db": [30.0]}), LOCK, second_order())
    with pytest.raises(SupplyError):
        narrow = {"freq_hz": [2e6, 50e6], "db": [30.0, 30.0], "phase_deg": [0.0, 0.0]}
        supply.supply_jitter(params(), dict(good, rejection=narrow), LOCK, second_order())
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), {key: value for key, value in good.items() if key != "detector_s_per_v"},
                             LOCK, second_order())
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), good, {"band": 20, "vctrl": 0.33, "f_ring_hz": 3.5e9}, second_order())
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), good, dict(LOCK, vctrl="0.33"), second_order())
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), good, LOCK, lambda frequency: float("nan"))
    with pytest.raises(SupplyError):
        supply.supply_jitter(params(), good, LOCK, 0.5)
    with pytest.raises(SupplyError):
        supply.supply_jitter({"pfd": {"reset_s": 50e-12}}, good, LOCK, second_order())
    with pytest.raises(SupplyError):
        supply.worst([1e6, 2e6], [0.1])


def test_rail_transfer_reads_rejection_and_phase():
    transfer = supply.rail_transfer({"freq_hz": [1e6, 100e6], "db": [40.0, 20.0], "phase_deg": [180.0, 90.0]},
                                    [1e6, 10e6, 100e6])
    assert abs(transfer[0]) == pytest.approx(0.01)
    assert abs(transfer[1]) == pytest.approx(10 ** (-30 / 20))
    assert np.degrees(np.angle(transfer[1])) == pytest.approx(135.0)
    assert transfer[0].real == pytest.approx(-0.01)


# transistor check
def test_edge_shift_pairs_edges_and_keeps_the_sign():
    quiet = np.arange(0, 200e-9, 1 / 1.75e9)
    toned = quiet + 0.3e-12 * np.sin(2 * math.pi * 100e6 * quiet)
    times, shift = supply_check.edge_shift(quiet, toned, 40e-9, 160e-9, 0.1e-9)
    assert times[0] >= 40e-9 and times[-1] <= 160e-9
    assert np.ptp(shift) == pytest.approx(0.6e-12, rel=0.01)
    assert supply_check.tone_amplitude(times, shift, 100e6) == pytest.approx(0.3e-12, rel=1e-3)
    late = supply_check.edge_shift(quiet, quiet + 1e-12, 40e-9, 160e-9, 0.1e-9)[1]
    assert np.all(late > 0)


def test_tone_phasor_is_given_against_a_cosine_ripple():
    times = np.arange(40e-9, 160e-9, 1 / 1.75e9)
    omega = 2 * math.pi * 100e6
    in_phase = supply_check.tone_phasor(times, 0.2e-12 * np.sin(omega * times), 100e6)
    assert in_phase.real == pytest.approx(0.2e-12, rel=1e-6) and abs(in_phase.imag) < 1e-18
    opposed = supply_check.tone_phasor(times, -0.2e-12 * np.sin(omega * times) + 1e-12, 100e6)
    assert opposed.real == pytest.approx(-0.2e-12, rel=1e-6)
    leading = supply_check.tone_phasor(times, 0.2e-12 * np.cos(omega * times), 100e6)
    assert np.degrees(np.angle(leading)) == pytest.approx(90.0)


def test_model_phase_is_read_on_a_log_grid_and_wrapped():
    model = {"curve": {"freq_hz": [1e6, 100e6], "total_pp_ps": [1.0, 3.0], "total_phase_deg": [170.0, 210.0]}}
    pp, phase = supply_check.model_at(model, 10e6)
    assert pp == pytest.approx(2.0)
    assert phase == pytest.approx(-170.0)
    with pytest.raises(supply_check.CheckError):
        supply_check.model_at(model, 200e6)


def test_edge_shift_refuses_edges_that_do_not_pair():
    quiet = np.arange(0, 200e-9, 1 / 1.75e9)
    with pytest.raises(MeasurementError):
        supply_check.edge_shift(quiet, quiet + 0.2e-9, 40e-9, 160e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        supply_check.edge_shift(quiet, quiet, 300e-9, 400e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        supply_check.edge_shift(quiet, np.array([np.nan, 1e-9]), 0, 1e-6, 0.1e-9)


def test_tone_fits_two_periods_after_lock():
    period = 4e-9
    assert supply_check.tone_frequency(100e6, period) == 100e6
    assert supply_check.tone_frequency(1e6, period) == pytest.approx(10e6)
    cycles = supply_check.window_cycles(100e6, period)
    assert cycles * period * 100e6 == pytest.approx(round(cycles * period * 100e6))
    assert cycles * period * 100e6 >= 2
    assert supply_check.window_cycles(17e6, period) * period * 17e6 >= 2
    with pytest.raises(supply_check.CheckError):
        supply_check.tone_frequency(float("nan"), period)


def test_deck_edits_need_their_lines():
    deck = "title\nVdd vdd 0 {vdd}\n.control\nsave v(ref)\ntran 1p 1n\nwrdata x.txt v(ref)\n.endc"
    edited = supply_check.with_tone(supply_check.with_output(deck), 17e6)
    assert "sin({vdd} 0.005 1.700000000e+07" in edited
    assert "save v(ref) v(cki)" in edited and "wrdata x.txt v(ref) v(cki)" in edited
    with pytest.raises(supply_check.CheckError):
        supply_check.with_tone(deck.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 0.7"), 17e6)
    with pytest.raises(supply_check.CheckError):
        supply_check.with_output(deck.replace("save v(ref)\n", ""))


# plot
def test_plot_reads_a_corner_and_refuses_a_short_curve(tmp_path):
    good = tmp_path / "tt.json"
    good.write_text('{"corner": "tt", "rejection": {"freq_hz": [1e6, 1e8], "db": [50, 30], "phase_deg": [0, 0]}}')
    assert plot_rejection.load(good) == ("tt", [1e6, 1e8], [50, 30])
    short = tmp_path / "short.json"
    short.write_text('{"corner": "tt", "rejection": {"freq_hz": [1e6, 3e7], "db": [50, 30]}}')
    with pytest.raises(plot_rejection.PlotError):
        plot_rejection.load(short)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "rejection": ')
    with pytest.raises(plot_rejection.PlotError):
        plot_rejection.load(garbled)
    with pytest.raises(plot_rejection.PlotError):
        plot_rejection.load(tmp_path / "missing.json")


def test_open_loop_ring_edges_lag_a_cosine_ripple_by_a_quarter_period():
    # a rising rail speeds the ring, so its edges are earliest a quarter period after the ripple's peak
    result = supply.supply_jitter(params(), paths(), LOCK, lambda frequency: 0.0)
    assert result["worst_hz"] == 1e6
    assert result["phase_deg"] == pytest.approx(90.0)

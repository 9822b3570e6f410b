import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks_measure import (curves, edge_delays, filter_values, first_order_tau, overlap_widths,  # noqa: E402
                                  parameters, ports, pulse_widths, search_band, settled_value,
                                  settling_time, slowest, spice_value, spread_pct, steady_mean,
                                  time_constant, transition_time, trigger_delays, unit_currents,
                                  with_neighbours)
from model import blocks  # noqa: E402
from waveform import MeasurementError, crossings  # noqa: E402

TIME = np.arange(0.0, 200e-9, 10e-12)

LPF = """* loop filter
.subckt lpf VSS VCTRL VPRE PRE_EN
R1 VCTRL C1N {5.9k*rscale} m=1
C1 C1N VSS {7.6p*cscale} m=1
C2 VCTRL VSS {380f*cscale} m=1
NM1 VCTRL PRE_EN VPRE VSS nmos_lvt l=20n nfin=32
+ delvtrand={mm*agauss(0,0.01,1)/sqrt( 32 )}
Cw_C1N C1N VSS {cwire*cscale}
.ends
"""


def step_response(tau, start, initial, final):
    return np.where(TIME < start, initial, final + (initial - final) * np.exp(-(TIME - start) / tau))


# band search
def test_search_picks_the_nearer_band_of_the_bracket():
    mid = {band: 2.0e9 + 0.1e9 * band for band in range(32)}
    assert search_band(mid, 3.5e9) == 15
    assert search_band(mid, 3.46e9) == 15
    assert search_band(mid, 3.44e9) == 14


def test_search_runs_to_the_ends_of_the_code_range():
    mid = {band: 2.0e9 + 0.1e9 * band for band in range(32)}
    assert search_band(mid, 1.0e9) == 0
    assert search_band(mid, 9.0e9) == 31


def test_search_visits_only_its_own_bands():
    mid = {band: 2.0e9 + 0.1e9 * band for band in (15, 7, 3, 1, 0)}
    assert search_band(mid, 1.0e9) == 0
    with pytest.raises(MeasurementError):
        search_band(mid, 3.7e9)


def test_neighbours_are_added_on_both_sides_and_clipped():
    assert with_neighbours([0, 17, 18, 31]) == [0, 1, 16, 17, 18, 19, 30, 31]
    with pytest.raises(MeasurementError):
        with_neighbours([32])


def test_curves_place_points_on_the_grid_and_leave_gaps():
    grid = [0.15, 0.20, 0.25]
    table = curves([(1, 0.25), (1, 0.15), (0, 0.15), (0, 0.2), (0, 0.25)], [3.3e9, 3.1e9, 2.0e9, 2.1e9, 2.2e9],
                   grid, bands=2)
    assert table[1] == [3.1e9, None, 3.3e9]
    assert table[0] == [2.0e9, 2.1e9, 2.2e9]


def test_curves_refuse_off_grid_levels_falling_curves_and_lone_points():
    with pytest.raises(MeasurementError):
        curves([(0, 0.16), (0, 0.2)], [1e9, 2e9], [0.15, 0.2], bands=1)
    with pytest.raises(MeasurementError):
        curves([(0, 0.15), (0, 0.2)], [2e9, 1e9], [0.15, 0.2], bands=1)
    with pytest.raises(MeasurementError):
        curves([(0, 0.15)], [2e9], [0.15, 0.2], bands=1)
    with pytest.raises(MeasurementError):
        curves([(0, 0.15), (0, 0.2)], [1e9, float("nan")], [0.15, 0.2], bands=1)


# edges and delays
def test_delay_between_known_edges():
    trigger = np.array([1.0, 2.0, 3.0]) * 1e-9
    output = trigger + 35e-12
    assert edge_delays(trigger, output) == pytest.approx([35e-12] * 3)


def test_delay_is_taken_from_the_latest_trigger_before_the_output():
    trigger = np.array([1.0, 1.2, 2.0, 2.2]) * 1e-9
    output = np.array([1.25, 2.25]) * 1e-9
    assert edge_delays(trigger, output) == pytest.approx([50e-12, 50e-12])
    with pytest.raises(MeasurementError):
        edge_delays(trigger, np.array([0.5e-9]))
    with pytest.raises(MeasurementError):
        edge_delays(np.array([]), output)


def test_delay_of_two_crossing_waveforms():
    time = np.arange(0.0, 2e-9, 1e-12)
    first = 0.7 / (1 + np.exp(-(time - 0.5e-9) / 5e-12))
    second = 0.7 / (1 + np.exp(-(time - 0.58e-9) / 5e-12))
    delay = edge_delays(crossings(time, first, 0.35), crossings(time, second, 0.35))
    assert delay == pytest.approx([80e-12], abs=0.5e-12)


def test_steady_mean_refuses_a_spread():
    assert steady_mean([40e-12, 40.5e-12], 1e-12) == pytest.approx(40.25e-12)
    with pytest.raises(MeasurementError):
        steady_mean([40e-12, 42e-12], 1e-12)
    with pytest.raises(MeasurementError):
        steady_mean([], 1e-12)


# pulses
def test_pulse_of_known_width():
    time = np.arange(0.0, 1e-9, 1e-12)
    value = np.where((time > 0.2e-9) & (time < 0.241e-9), 0.7, 0.0)
    assert pulse_widths(time, value, 0.35) == pytest.approx([41e-12], abs=1.5e-12)


def test_overlap_is_the_time_both_are_high():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    up = np.where((time > 0.20e-9) & (time < 0.26e-9), 0.7, 0.0)
    down = np.where((time > 0.22e-9) & (time < 0.27e-9), 0.7, 0.0)
    assert overlap_widths(time, up, down, 0.35) == pytest.approx([40e-12], abs=1e-12)
    assert overlap_widths(time, down, up, 0.35) == pytest.approx([40e-12], abs=1e-12)


def test_a_pulse_that_never_falls_is_refused():
    time = np.arange(0.0, 1e-9, 1e-12)
    value = np.where(time > 0.8e-9, 0.7, 0.0)
    with pytest.raises(MeasurementError):
        pulse_widths(time, value, 0.35)


def test_transition_time_of_a_ramp():
    time = np.arange(0.0, 1e-9, 0.5e-12)
    value = np.clip((time - 0.3e-9) / 50e-12, 0.0, 1.0) * 0.55
    assert transition_time(time, value, 0.055, 0.495, 0.0, 1e-9) == pytest.approx(40e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        transition_time(time, value, 0.055, 0.495, 0.0, 1e-9, "fall")


# settling
def test_time_constant_of_a_known_exponential_both_ways():
    rising = step_response(7.5e-9, 20e-9, 0.20, 0.45)
    falling = step_response(4.0e-9, 20e-9, 0.45, 0.20)
    assert time_constant(TIME, rising, 20e-9, 0.20, 0.45) == pytest.approx(7.5e-9, rel=0.01)
    assert time_constant(TIME, falling, 20e-9, 0.45, 0.20) == pytest.approx(4.0e-9, rel=0.01)


def test_time_constant_refuses_a_flat_or_unfinished_step():
    with pytest.raises(MeasurementError):
        time_constant(TIME, np.full(TIME.size, 0.3), 20e-9, 0.3, 0.3)
    with pytest.raises(MeasurementError):
        time_constant(TIME, step_response(1e-6, 20e-9, 0.2, 0.45), 20e-9, 0.2, 0.45)


def test_slowest_in_both_orders():
    assert slowest([3e-9, 5e-9]) == 5e-9
    assert slowest([5e-9, 3e-9]) == 5e-9
    with pytest.raises(MeasurementError):
        slowest([])
    with pytest.raises(MeasurementError):
        slowest([3e-9, -1e-9])


def test_settling_into_ten_and_one_percent():
    tau = 6e-9
    value = step_response(tau, 10e-9, 0.0, 0.55)
    coarse = settling_time(TIME, value, 10e-9, 0.55, 0.055)
    fine = settling_time(TIME, value, 10e-9, 0.55, 0.0055)
    assert coarse == pytest.approx(tau * math.log(10), rel=0.01)
    assert fine == pytest.approx(tau * math.log(100), rel=0.01)
    assert first_order_tau(coarse, fine, 0.1, 0.01) == pytest.approx(tau, rel=0.02)


def test_settling_counts_the_last_exit_of_a_ringing_start():
    value = 0.55 * (1 - np.exp(-TIME / 5e-9) * np.cos(2 * np.pi * 300e6 * TIME))
    time = settling_time(TIME, value, 0.0, 0.55, 0.0055)
    assert time > 20e-9
    assert np.all(np.abs(value[TIME > time + 1e-11] - 0.55) <= 0.0055)


def test_settling_refuses_a_wave_still_outside_its_band():
    value = step_response(100e-9, 10e-9, 0.0, 0.55)
    with pytest.raises(MeasurementError):
        settling_time(TIME, value, 10e-9, 0.55, 0.0055)
    with pytest.raises(MeasurementError):
        first_order_tau(5e-9, 4e-9, 0.1, 0.01)


def test_settled_value_refuses_a_moving_window():
    value = step_response(6e-9, 10e-9, 0.0, 0.55)
    assert settled_value(TIME, value, 180e-9, 199e-9, 1e-3) == pytest.approx(0.55, abs=1e-4)
    with pytest.raises(MeasurementError):
        settled_value(TIME, value, 10e-9, 30e-9, 1e-3)
    with pytest.raises(MeasurementError):
        settled_value(TIME, value, 300e-9, 400e-9, 1e-3)


# pump
def test_unit_currents_and_their_spread_both_ways():
    sweep = np.linspace(0.1, 0.55, 19)
    low = unit_currents(sweep, 8 * 6.0e-6 * np.ones(19), 8)
    high = unit_currents(sweep, 63 * 6.3e-6 * np.ones(19), 63)
    assert low == pytest.approx(6.0e-6)
    assert spread_pct(low, high) == pytest.approx(100 * 0.3 / 6.15, rel=1e-6)
    assert spread_pct(high, low) == pytest.approx(100 * 0.3 / 6.15, rel=1e-6)


def test_unit_currents_refuse_a_wrong_sign():
    sweep = np.linspace(0.1, 0.55, 19)
    current = np.full(19, 48e-6)
    current[-1] = -1e-6
    with pytest.raises(MeasurementError):
        unit_currents(sweep, current, 8)
    with pytest.raises(MeasurementError):
        spread_pct([1.0, 2.0], [1.0])


# netlist values
def test_spice_values_with_suffixes_and_parameters():
    params = {"rscale": 1.2, "cscale": 0.85, "cwire": 0.15e-15}
    assert spice_value("{5.9k*rscale}", params) == pytest.approx(7080.0)
    assert spice_value("{7.6p*cscale}", params) == pytest.approx(6.46e-12)
    assert spice_value("380f", params) == pytest.approx(3.8e-13)
    assert spice_value("2meg", params) == pytest.approx(2e6)
    assert spice_value("{2*7.29e-16}", params) == pytest.approx(1.458e-15)
    with pytest.raises(MeasurementError):
        spice_value("{5.9k*nokit}", params)
    with pytest.raises(MeasurementError):
        spice_value("{5.9k*}", params)
    with pytest.raises(MeasurementError):
        spice_value("{5.9k*rscale", params)
    with pytest.raises(MeasurementError):
        parameters(".param cwire=0.15f\n.param broken={cwire*}\n")


def test_parameters_follow_earlier_lines():
    params = parameters(".param vdd=0.7\n.param rscale=1.2\n* note\n.param cwire=0.15f\n.param twice={2*rscale}\n")
    assert params == pytest.approx({"vdd": 0.7, "rscale": 1.2, "cwire": 0.15e-15, "twice": 2.4})


def test_filter_values_from_the_cell_with_corner_scales():
    params = {"rscale": 1.2, "cscale": 0.85, "cwire": 0.15e-15, "mm": 0}
    values = filter_values(LPF, params)
    assert values["r_ohm"] == pytest.approx(5900 * 1.2)
    assert values["c1_f"] == pytest.approx((7.6e-12 + 0.15e-15) * 0.85)
    assert values["c2_f"] == pytest.approx(380e-15 * 0.85)
    assert ports(LPF, "lpf") == ["VSS", "VCTRL", "VPRE", "PRE_EN"]


def test_filter_values_refuse_a_missing_or_garbled_cell():
    params = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
    with pytest.raises(MeasurementError):
        filter_values(LPF.replace("lpf", "nolpf"), params)
    with pytest.raises(MeasurementError):
        filter_values(LPF.replace("{5.9k*rscale}", "{5.9k*}"), params)
    with pytest.raises(MeasurementError):
        filter_values(LPF.replace("C2 VCTRL VSS", "C2 VCTRL C1N"), params)
    with pytest.raises(MeasurementError):
        filter_values(LPF.replace("R1 VCTRL C1N", "R1 VCTRL VSS"), params)
    with pytest.raises(MeasurementError):
        filter_values(LPF.replace("VSS VCTRL VPRE", "VCTRL VSS VPRE"), params)


def test_trigger_is_the_latest_edge_of_either_sense():
    rises = np.array([1.0, 2.0, 3.0]) * 1e-9
    falls = rises + 0.5e-9
    late_after_fall = falls[:2] + 40e-12
    late_after_rise = rises + 30e-12
    sense, delays = trigger_delays(rises, falls, late_after_fall)
    assert sense == "fall" and delays == pytest.approx([40e-12] * 2)
    sense, delays = trigger_delays(falls, rises, late_after_fall)
    assert sense == "rise" and delays == pytest.approx([40e-12] * 2)
    sense, delays = trigger_delays(rises, falls, late_after_rise)
    assert sense == "rise" and delays == pytest.approx([30e-12] * 3)


def test_trigger_refuses_mixed_senses_and_orphans():
    rises = np.array([1.0, 2.0]) * 1e-9
    falls = rises + 0.5e-9
    with pytest.raises(MeasurementError):
        trigger_delays(rises, falls, np.array([1.03e-9, 1.54e-9]))
    with pytest.raises(MeasurementError):
        trigger_delays(rises, falls, np.array([0.5e-9]))
    with pytest.raises(MeasurementError):
        trigger_delays(rises, falls, np.array([]))


def test_unit_currents_at_the_rails():
    sweep = np.linspace(0.0, 0.7, 29)
    current = 24 * 6e-6 * np.ones(29)
    current[0] = -1e-12
    unit = unit_currents(sweep, current, 24, (0.15, 0.5))
    assert unit[0] == 0.0 and unit[10] == pytest.approx(6e-6)
    current[0] = -1e-5
    with pytest.raises(MeasurementError):
        unit_currents(sweep, current, 24, (0.15, 0.5))
    current[0] = 0.0
    current[10] = 0.0
    with pytest.raises(MeasurementError):
        unit_currents(sweep, current, 24, (0.15, 0.5))
    with pytest.raises(MeasurementError):
        unit_currents(sweep, np.ones(29), 24, (0.8, 0.9))


# rail points at the lock points
def ring_frequencies(points, sensitivity):
    """a ring of 3 GHz plus 0.1 GHz a band and 1 GHz/V, moved by its band's rail sensitivity"""
    return np.array([(3e9 + 0.1e9 * band + 1e9 * vctrl) * (1 + sensitivity[band] * (vring / blocks.VRING - 1))
                     for band, vctrl, vring in points])


@pytest.mark.parametrize("locks", [[(26, 0.31), (27, 0.34), (28, 0.33)], [(28, 0.33), (27, 0.34), (26, 0.31)]])
def test_each_lock_point_reads_its_own_rail_sensitivity_with_its_sign(locks):
    sensitivity = {26: 0.3, 27: -0.72, 28: 0.41}
    points, nominal = blocks.rail_plan(locks)
    assert len(points) == 4 * len(locks)
    # a point that is thrown away after every band switch, then the nominal rail, above and below
    for index, (band, vctrl) in zip(nominal, locks):
        assert points[index - 1] == points[index] == (band, vctrl, blocks.VRING)
    result = blocks.rail_sensitivities(points, ring_frequencies(points, sensitivity), nominal)
    assert result == pytest.approx([sensitivity[band] for band, _ in locks], rel=1e-9)


def test_rail_points_out_of_place_are_refused():
    points, nominal = blocks.rail_plan([(26, 0.31), (27, 0.34)])
    frequency = ring_frequencies(points, {26: 0.3, 27: 0.3})
    for moved in (nominal[1] + 1, nominal[1] - 1):
        with pytest.raises(MeasurementError):
            blocks.rail_sensitivities(points, frequency, [nominal[0], moved])

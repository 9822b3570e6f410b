import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402
from model.analysis import closed_loop, sampled_loop  # noqa: E402

KVCO = 1.6e9
ICP = 144e-6
R = 5900.0
C1 = 7.6e-12
C2 = 3.8e-13
RATIO = 14
F_REF = 250e6


def flat(value):
    return lambda f: np.full_like(np.asarray(f, dtype=float), value)


def test_edge_jitter_at_the_output_is_its_share_of_the_band():
    sigma, rate = 100e-15, 4e9
    result = noise.output_jitter(flat(0.5), {"buffer": (noise.edge_source(sigma, rate), noise.AT_OUTPUT)})
    expected = sigma * math.sqrt(2 * (100e6 - 10e3) / rate)
    assert result["rj_s"] == pytest.approx(expected, rel=1e-3)
    assert result["share"]["buffer"] == pytest.approx(1.0)


def test_free_running_ring_integrates_its_white_term():
    white = 1e-20
    result = noise.output_jitter(flat(0.0), {"ring": (noise.ring_source(white, 0.0), noise.IN_LOOP)})
    assert result["rj_s"] == pytest.approx(math.sqrt(white * (1 / 10e3 - 1 / 100e6)), rel=1e-3)


def test_reference_floor_as_timing():
    result = noise.output_jitter(flat(1.0), {"ref": (noise.reference_source(-150, F_REF), noise.AT_INPUT)})
    phase = math.sqrt(2e-15 * (100e6 - 10e3))
    assert result["rj_s"] == pytest.approx(phase / (2 * math.pi * F_REF), rel=1e-3)


def test_the_loop_shapes_input_and_ring_sources_oppositely():
    transfer, _ = closed_loop(KVCO, ICP, R, C1, C2, RATIO, F_REF)
    ring = noise.ring_source(1e-20, 0.0)
    inside = noise.output_jitter(transfer, {"ring": (ring, noise.IN_LOOP)})["rj_s"]
    entering = noise.output_jitter(transfer, {"ring": (ring, noise.AT_INPUT)})["rj_s"]
    free = noise.output_jitter(flat(0.0), {"ring": (ring, noise.IN_LOOP)})["rj_s"]
    assert inside < 0.2 * free
    assert entering > 5 * inside


def test_closed_loop_tracks_below_and_rejects_above_its_bandwidth():
    transfer, open_loop = closed_loop(KVCO, ICP, R, C1, C2, RATIO, F_REF)
    bandwidth = sampled_loop(KVCO, ICP, R, C1, C2, RATIO, F_REF)["bw_hz"]
    assert abs(transfer(bandwidth / 100)) == pytest.approx(1.0, abs=0.01)
    assert abs(1 - transfer(bandwidth / 100)) < 1e-3
    assert abs(transfer(0.45 * F_REF)) < 0.5
    assert abs(open_loop(bandwidth)) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        transfer(0.6 * F_REF)


def test_pump_noise_falls_with_the_square_of_its_current():
    table = ([1e3, 1e9], [1e-22, 1e-22])
    one = noise.pump_source(*table, table[1], 50e-12, ICP, F_REF)(np.array([1e6]))[0]
    two = noise.pump_source(*table, table[1], 50e-12, 2 * ICP, F_REF)(np.array([1e6]))[0]
    assert one == pytest.approx(2e-22 * 50e-12 * F_REF / (ICP * F_REF) ** 2)
    assert one / two == pytest.approx(4.0)
    with pytest.raises(ValueError):
        noise.pump_source(*table, table[1], 5e-9, ICP, F_REF)


def test_resistor_reaches_control_through_the_divider_of_c1_and_c2():
    source = noise.resistor_source(1e3, 9e-12, 1e-12, 25.0, 1e9, 1e9)
    f = 1e3
    at_control = 4 * noise.BOLTZMANN * 298.15 * 1e3 * 0.81
    assert source(f) == pytest.approx(at_control / (2 * math.pi * f) ** 2, rel=1e-4)


def test_rail_noise_through_the_rail_sensitivity():
    source = noise.rail_source([1e3, 1e9], [1e-14, 1e-14], 0.4, 0.55)
    assert source(1e6) == pytest.approx(1e-14 * (0.4 / 0.55 / (2 * math.pi * 1e6)) ** 2)


def test_a_ring_that_slows_with_its_rail_has_the_same_rail_noise():
    slower = noise.rail_source([1e3, 1e9], [1e-14, 1e-14], -0.72, 0.55)
    assert slower(1e6) == pytest.approx(1e-14 * (0.72 / 0.55 / (2 * math.pi * 1e6)) ** 2)
    for garbled in (0.0, float("nan"), "0.4", True):
        with pytest.raises(ValueError):
            noise.rail_source([1e3, 1e9], [1e-14, 1e-14], garbled, 0.55)


def test_shares_add_to_one_and_name_the_larger_source():
    sources = {"small": (noise.edge_source(10e-15, 4e9), noise.AT_OUTPUT),
               "large": (noise.edge_source(30e-15, 4e9), noise.AT_OUTPUT)}
    result = noise.output_jitter(flat(1.0), sources)
    assert sum(result["share"].values()) == pytest.approx(1.0)
    assert result["share"]["large"] == pytest.approx(0.9)
    reversed_order = noise.output_jitter(flat(1.0), dict(reversed(list(sources.items()))))
    assert reversed_order["share"]["large"] == pytest.approx(0.9)


@pytest.mark.parametrize("freq, values", [([1e3], [1e-14]), ([1e3, 1e2], [1e-14, 1e-14]),
                                          ([1e3, 1e6], [1e-14, float("nan")]), ([1e3, 1e6], [1e-14, -1.0]),
                                          ([1e3, 1e6], [1e-14])])
def test_a_garbled_density_table_fails(freq, values):
    with pytest.raises(ValueError):
        noise.rail_source(freq, values, 0.4, 0.55)


def test_missing_or_unknown_entries_fail():
    with pytest.raises(ValueError):
        noise.output_jitter(flat(1.0), {})
    with pytest.raises(ValueError):
        noise.output_jitter(flat(1.0), {"x": (noise.edge_source(1e-15, 1e9), "nowhere")})
    with pytest.raises(ValueError):
        noise.edge_source(None, 1e9)
    with pytest.raises(ValueError):
        noise.ring_source(-1e-20, 0.0)


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s^2/Hz at 2 GHz is (2 pi 2e9)^2 1e-30 / 2 = 7.9e-11, so -101.0 dBc/Hz
    assert noise.phase_noise_dbc([1e-30], 2e9)[0] == pytest.approx(-101.02, abs=0.01)

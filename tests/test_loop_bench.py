import numpy as np
import pytest

import loop
from waveform import MeasurementError


def test_control_levels_follow_band_code_and_ratio():
    levels = loop.control_levels({"vdd": 0.7}, 22, 24, 7)
    assert [levels[f"band{index}"] for index in range(4, -1, -1)] == [0.7, 0, 0.7, 0.7, 0]
    assert [levels[f"icp{index}"] for index in range(5, -1, -1)] == [0, 0.7, 0.7, 0, 0, 0]
    assert (levels["nsel1"], levels["nsel0"]) == (0, 0.7)
    assert levels["pre_en"] == 0


def test_node_values_drop_branches_and_device_nodes():
    values = loop.node_values([("TIME", 1e-9), ("XRING.P1", 0.5), ("vring#branch", 1e-3),
                               ("n.xdiv2.xi.nm1#di", 0.2), ("ckp", 0.55)])
    assert values == {"xring.p1": 0.5, "ckp": 0.55}


def test_reference_is_placed_ahead_of_the_first_late_enough_div_edge():
    period = 1 / loop.F_REF
    edges = np.array([1.1e-9, 5.1e-9, 9.1e-9, 13.1e-9])
    ref_delay, enable, first_ref = loop.place_reference(edges, 70e-12, 3e-9)
    assert first_ref == pytest.approx(5.1e-9 - 70e-12)
    assert enable == pytest.approx(first_ref - period / 2)
    assert enable >= 3e-9
    assert 0 <= ref_delay < period
    crossing = ref_delay + loop.REF_EDGE / 2
    assert (first_ref - crossing) / period == pytest.approx(round((first_ref - crossing) / period))


def test_reference_placement_keeps_the_sign_of_the_step():
    edges = np.array([5.1e-9, 9.1e-9])
    late = loop.place_reference(edges, 70e-12, 0.0)[2]
    early = loop.place_reference(edges, -70e-12, 0.0)[2]
    assert late < 5.1e-9 < early


def test_reference_placement_without_a_late_edge_fails():
    with pytest.raises(MeasurementError):
        loop.place_reference(np.array([1.1e-9, 5.1e-9]), 70e-12, 4e-9)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.cosim import CosimError, lock_time, unknown_bits  # noqa: E402

T_REF = 4e-9
RELEASE = 10e-9


def history(errors, locks):
    return [{"t": (k + 1) * T_REF, "phase_error_s": error, "lock": lock}
            for k, (error, lock) in enumerate(zip(errors, locks))]


def ramp(count, outside_until, rise_at, sign=1.0):
    errors = [sign * 300e-12 if k <= outside_until else sign * 5e-12 for k in range(count)]
    locks = [1 if k >= rise_at else 0 for k in range(count)]
    return history(errors, locks)


def test_lock_rise_later_than_settling():
    result = lock_time(ramp(400, 99, 250), RELEASE)
    assert result["settle_s"] == pytest.approx(101 * T_REF - RELEASE)
    assert result["lock_rise_s"] == pytest.approx(251 * T_REF - RELEASE)
    assert result["lock_time_s"] == pytest.approx(251 * T_REF - RELEASE)


def test_settling_later_than_lock_rise():
    result = lock_time(ramp(400, 299, 250, sign=-1.0), RELEASE)
    assert result["settle_s"] == pytest.approx(301 * T_REF - RELEASE)
    assert result["lock_time_s"] == pytest.approx(301 * T_REF - RELEASE)


def test_window_edges_and_sign():
    errors = [0.0] * 10 + [-20.5e-12] + [20e-12, -19.9e-12] * 10
    result = lock_time(history(errors, [1] * len(errors)), 0.0)
    assert result["settle_s"] == pytest.approx(12 * T_REF)

    errors = [0.0] * 10 + [20.5e-12] + [-20e-12, 19.9e-12] * 10
    result = lock_time(history(errors, [1] * len(errors)), 0.0)
    assert result["settle_s"] == pytest.approx(12 * T_REF)


def test_measured_from_release():
    early = lock_time(ramp(400, 99, 250), RELEASE)
    late = lock_time(ramp(400, 99, 250), RELEASE + 100e-9)
    assert early["lock_time_s"] - late["lock_time_s"] == pytest.approx(100e-9)


def test_last_rise_counts():
    locks = [0] * 100 + [1] * 50 + [0] * 30 + [1] * 100
    result = lock_time(history([1e-12] * len(locks), locks), 0.0)
    assert result["lock_rise_s"] == pytest.approx(181 * T_REF)


def test_never_locks():
    result = lock_time(ramp(400, 99, 1000), RELEASE)
    assert result["lock_rise_s"] is None
    assert result["lock_time_s"] is None

    locks = [0] * 100 + [1] * 200 + [0] * 5
    result = lock_time(history([1e-12] * len(locks), locks), 0.0)
    assert result["lock_rise_s"] is None
    assert result["lock_time_s"] is None


def test_never_settles():
    errors = [1e-12] * 300 + [25e-12]
    result = lock_time(history(errors, [1] * len(errors)), 0.0)
    assert result["settle_s"] is None
    assert result["lock_time_s"] is None


def test_missing_phase_error_is_outside():
    errors = [1e-12] * 100 + [None] + [1e-12] * 100
    result = lock_time(history(errors, [1] * len(errors)), 0.0)
    assert result["settle_s"] == pytest.approx(102 * T_REF)


@pytest.mark.parametrize("records", [
    [],
    [{"t": 4e-9, "lock": 0}],
    [{"t": 4e-9, "phase_error_s": 0.0, "lock": "high"}],
    [{"t": 4e-9, "phase_error_s": 0.0, "lock": 2}],
    [{"t": 8e-9, "phase_error_s": 0.0, "lock": 0}, {"t": 4e-9, "phase_error_s": 0.0, "lock": 1}],
    [{"t": "soon", "phase_error_s": 0.0, "lock": 0}],
])
def test_garbled_history_raises(records):
    with pytest.raises(CosimError):
        lock_time(records, 0.0)


def test_release_after_last_record_raises():
    with pytest.raises(CosimError):
        lock_time(ramp(10, 2, 5), 1e-6)


def test_unknown_bits():
    assert unknown_bits("0110") == 0
    assert unknown_bits("0X1Z") == 2
    assert unknown_bits("xzUW") == 4


# plant with a stoppable REF
def gated(**start):
    from model.cosim import GatedPlant
    from model.plant import load_params

    params = load_params(Path(__file__).resolve().parent / "cases" / "logic" / "nominal.json")
    return GatedPlant(params, nsel=1, start={"vctrl": 0.325, "band": 18, "icp": 31, **start})


def test_running_ref_holds_vctrl():
    plant = gated()
    plant.advance(200e-9)
    assert 0.2 < plant.vctrl < 0.45


def test_stopped_ref_holds_dn():
    plant = gated()
    plant.advance(20e-9)
    plant.stop_ref(22e-9)
    plant.advance(200e-9)
    assert plant.vctrl < 0.05
    assert plant.dn and not plant.up


def test_ref_started_again_pulls_up():
    plant = gated()
    plant.stop_ref(22e-9)
    plant.advance(200e-9)
    low = plant.vctrl
    plant.start_ref(204e-9)
    plant.advance(400e-9)
    assert plant.vctrl > low + 0.05


def test_start_without_stop_raises():
    with pytest.raises(CosimError):
        gated().start_ref(10e-9)


def test_stopped_ref_no_dn_with_pump_off():
    plant = gated(cp_en=0)
    plant.stop_ref(2e-9)
    plant.advance(100e-9)
    assert not plant.dn

import copy

import numpy as np
import pytest

from divider_measure import calibrated_codes, calibrated_runs, detector_figures, duty_error, end_steps_ps
from model.duty_detector import DutyDetector
from waveform import MeasurementError

PERIOD = 0.5e-9
CODES = (0, 32, 63)
OUTPUTS = ("cki", "ckib", "ckq", "ckqb")


def model_duties(duty0, first, last, period=PERIOD):
    """duty cycles in percent at CODES of the logic bench's detector model"""
    outputs = {name: {"duty0_pct": duty0, "step_first_ps": first, "step_last_ps": last} for name in OUTPUTS}
    figures = {"vdd_v": 0.7, "f_out_hz": 1 / period, "tau_s": 91e-9, "ref_tau_s": 260e-9, "ref_period_s": 4e-9,
               "outputs": outputs,
               "comparator": {"offset_mv": 0.0, "offset_chop_mv": 0.0, "trim_step_mv": 0.4, "noise_mv": 0.2}}
    detector = DutyDetector(figures)
    return [100 * detector.duty("cki", code) for code in CODES]


def corner():
    return {"noise_mv": 0.2, "vdd_v": 0.7, "tau_s": 91e-9, "ref_tau_s": 260e-9, "ref_period_s": 4e-9,
            "signal_uv": {"cki": 59, "ckib": 14, "ckq": 14, "ckqb": 9}}


def seed(offset=1.33, chop=-0.95, step=0.41):
    return {"seed": 7, "offset_mv": offset, "offset_chop_mv": chop, "trim_step_mv": step, "null_trim": 61}


# end steps
def test_end_steps_give_back_the_model_steps():
    duties = model_duties(53.5, 0.3, 0.5)
    assert end_steps_ps(duties, CODES, PERIOD) == pytest.approx((0.3, 0.5), abs=1e-9)
    duties = model_duties(53.5, 0.45, 0.25)
    assert end_steps_ps(duties, CODES, PERIOD) == pytest.approx((0.45, 0.25), abs=1e-9)


def test_end_steps_scale_with_the_period():
    duties = model_duties(53.5, 0.3, 0.5)
    assert end_steps_ps(duties, CODES, 2 * PERIOD) == pytest.approx((0.6, 1.0), abs=1e-9)


def test_end_steps_of_a_known_drop():
    # 3.2% of 500 ps over 32 equal steps and 3.1% over 31
    first, last = end_steps_ps([53.0, 49.8, 46.7], CODES, PERIOD)
    assert first == pytest.approx(0.5)
    assert last == pytest.approx(0.5)


def test_end_steps_refuse_a_rising_duty_or_garbled_input():
    with pytest.raises(MeasurementError, match="does not fall"):
        end_steps_ps(model_duties(53.5, 0.3, 0.5)[::-1], CODES, PERIOD)
    with pytest.raises(MeasurementError):
        end_steps_ps([53.5, 50.0], CODES, PERIOD)
    with pytest.raises(MeasurementError, match="not finite"):
        end_steps_ps([53.5, np.nan, 48.0], CODES, PERIOD)
    with pytest.raises(MeasurementError):
        end_steps_ps([53.5, 50.0, 48.0], (0, 63, 32), PERIOD)
    with pytest.raises(MeasurementError):
        end_steps_ps([53.5, 50.0, 48.0], (1, 32, 63), PERIOD)
    with pytest.raises(MeasurementError):
        end_steps_ps([53.5, 50.0, 48.0], CODES, 0.0)


# detector figures
def test_detector_figures_reproduce_the_measured_duties():
    duties = {name: model_duties(53.0 + index / 10, 0.3 + index / 100, 0.5) for index, name in enumerate(OUTPUTS)}
    figures = detector_figures(duties, CODES, PERIOD, corner(), seed())
    assert figures["comparator"] == pytest.approx({"offset_mv": 1.33, "offset_chop_mv": -0.95,
                                                   "trim_step_mv": 0.41, "noise_mv": 0.2})
    assert figures["f_out_hz"] == pytest.approx(2e9)
    assert figures["outputs"]["ckq"]["offset_uv"] == 14
    assert figures["outputs"]["cki"]["offset_uv"] == 59
    detector = DutyDetector(figures)
    for name in OUTPUTS:
        assert [100 * detector.duty(name, code) for code in CODES] == pytest.approx(duties[name], abs=1e-9)


def test_each_chop_state_keeps_its_own_threshold():
    duties = {name: model_duties(53.5, 0.3, 0.5) for name in OUTPUTS}
    for low, high in ((2.0, 0.5), (0.5, 2.0), (-1.2, -1.9)):
        comparator = detector_figures(duties, CODES, PERIOD, corner(), seed(low, high))["comparator"]
        assert (comparator["offset_mv"], comparator["offset_chop_mv"]) == pytest.approx((low, high))


def test_detector_figures_refuse_missing_or_garbled_input():
    duties = {name: model_duties(53.5, 0.3, 0.5) for name in OUTPUTS}
    missing = corner()
    del missing["signal_uv"]["ckqb"]
    with pytest.raises(MeasurementError, match="missing"):
        detector_figures(duties, CODES, PERIOD, missing, seed())
    unchopped = seed()
    del unchopped["offset_chop_mv"]
    with pytest.raises(MeasurementError, match="missing"):
        detector_figures(duties, CODES, PERIOD, corner(), unchopped)
    garbled = seed()
    garbled["trim_step_mv"] = "0.4l"
    with pytest.raises(MeasurementError):
        detector_figures(duties, CODES, PERIOD, corner(), garbled)
    with pytest.raises(MeasurementError):
        detector_figures(duties, CODES, PERIOD, corner(), seed(offset=np.nan))
    with pytest.raises(MeasurementError):
        detector_figures(duties, CODES, PERIOD, corner(), seed(step=0.0))
    with pytest.raises(MeasurementError):
        detector_figures(dict(duties, ckq=[53.5, 50.0]), CODES, PERIOD, corner(), seed())


# codes read back
RESULT = {"checks": [{"name": "dcc_done rises", "ok": True, "detail": ""},
                     {"name": "dcc_fail low", "ok": True, "detail": "DCC_FAIL 0"}],
          "info": {"codes": {"cki": 31, "ckib": 27, "ckq": 34, "ckqb": 0}, "trim": 60}, "error": None}


def test_calibrated_codes_read_every_output():
    codes, trim = calibrated_codes(RESULT, OUTPUTS)
    assert codes == {"cki": 31, "ckib": 27, "ckq": 34, "ckqb": 0}
    assert trim == 60


def test_calibrated_codes_refuse_a_failed_or_garbled_run():
    failed = copy.deepcopy(RESULT)
    failed["checks"][1] = {"name": "dcc_fail low", "ok": False, "detail": "DCC_FAIL 1"}
    with pytest.raises(MeasurementError, match="DCC_FAIL 1"):
        calibrated_codes(failed, OUTPUTS)
    with pytest.raises(MeasurementError, match="stopped"):
        calibrated_codes(dict(RESULT, error="AttributeError: x"), OUTPUTS)
    with pytest.raises(MeasurementError, match="no checks"):
        calibrated_codes(dict(RESULT, checks=[]), OUTPUTS)
    for code in (None, 64, -1, "31", True, 31.0):
        garbled = copy.deepcopy(RESULT)
        garbled["info"]["codes"]["ckq"] = code
        with pytest.raises(MeasurementError, match="ckq"):
            calibrated_codes(garbled, OUTPUTS)
    missing = copy.deepcopy(RESULT)
    del missing["info"]["codes"]["ckib"]
    with pytest.raises(MeasurementError, match="ckib"):
        calibrated_codes(missing, OUTPUTS)
    for trim in (None, 128):
        garbled = copy.deepcopy(RESULT)
        garbled["info"]["trim"] = trim
        with pytest.raises(MeasurementError, match="trim"):
            calibrated_codes(garbled, OUTPUTS)
    with pytest.raises(MeasurementError):
        calibrated_codes(None, OUTPUTS)


def seed_runs(seeds):
    runs = []
    for index, seed in enumerate(seeds):
        run = copy.deepcopy(RESULT)
        run["info"]["codes"]["cki"] = 31 + index
        runs.append({"seed": seed, **run})
    return {"checks": [{"name": "every seed run", "ok": True, "detail": ""}], "info": {"runs": runs},
            "error": None}


def test_calibrated_runs_keep_each_seed_in_order():
    picked = calibrated_runs(seed_runs([1, 2, 3]), [1, 2, 3], OUTPUTS)
    assert [codes["cki"] for codes, _ in picked] == [31, 32, 33]
    assert [trim for _, trim in picked] == [60, 60, 60]


def test_calibrated_runs_refuse_a_missing_extra_or_reordered_seed():
    for seeds in ([1, 2], [1, 2, 3, 4], [2, 1, 3], [1, 1, 3]):
        with pytest.raises(MeasurementError, match="ran seeds"):
            calibrated_runs(seed_runs(seeds), [1, 2, 3], OUTPUTS)


def test_calibrated_runs_refuse_a_failed_or_garbled_seed():
    failed = seed_runs([1, 2, 3])
    failed["info"]["runs"][1]["checks"][0] = {"name": "dcc_done rises", "ok": False, "detail": "no DCC_DONE"}
    with pytest.raises(MeasurementError, match="seed 2: .*no DCC_DONE"):
        calibrated_runs(failed, [1, 2, 3], OUTPUTS)
    garbled = seed_runs([1, 2, 3])
    garbled["info"]["runs"][2]["info"]["codes"]["ckqb"] = 64
    with pytest.raises(MeasurementError, match="seed 3: .*ckqb"):
        calibrated_runs(garbled, [1, 2, 3], OUTPUTS)
    with pytest.raises(MeasurementError, match="stopped"):
        calibrated_runs(dict(seed_runs([1]), error="KeyError: 'runs'"), [1], OUTPUTS)
    for broken in (None, {"info": {}}, {"info": {"runs": "1 2 3"}}):
        with pytest.raises(MeasurementError):
            calibrated_runs(broken, [1, 2, 3], OUTPUTS)


# duty error
@pytest.mark.parametrize("order", [0, 1])
def test_duty_error_takes_the_farthest_from_half_in_either_order(order):
    duties = [[50.2, 49.7, 50.1, 50.0], [49.9, 50.4, 49.2, 50.3]]
    if order:
        duties = [row[::-1] for row in duties[::-1]]
    error, index = duty_error(duties)
    assert error == pytest.approx(0.8)
    assert np.ravel(duties)[index] == pytest.approx(49.2)


def test_duty_error_counts_high_and_low_alike():
    assert duty_error([50.6, 49.5])[0] == pytest.approx(0.6)
    assert duty_error([50.5, 49.4])[0] == pytest.approx(0.6)


def test_duty_error_refuses_missing_or_garbled_duties():
    with pytest.raises(MeasurementError):
        duty_error([])
    with pytest.raises(MeasurementError, match="not finite"):
        duty_error([[50.1, np.nan]])

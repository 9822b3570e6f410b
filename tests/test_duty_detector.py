import copy
import importlib.util
import json
import math
from pathlib import Path

import pytest

from model.duty_detector import OUTPUTS, DetectorError, DutyDetector, load_figures

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def figures(duty0=50.0, offset_mv=0.0, noise_mv=0.0, offset_chop_mv=None):
    chopped = -offset_mv if offset_chop_mv is None else offset_chop_mv
    return {
        "vdd_v": 0.7, "f_out_hz": 2.0e9, "tau_s": 91e-9, "ref_tau_s": 260e-9, "ref_period_s": 4e-9,
        "outputs": {output: {"duty0_pct": duty0, "step_first_ps": 0.3, "step_last_ps": 0.5} for output in OUTPUTS},
        "comparator": {"offset_mv": offset_mv, "offset_chop_mv": chopped, "trim_step_mv": 0.4, "noise_mv": noise_mv},
    }


def settled(detector, codes=None, cycles=2000, enabled=True):
    codes = codes or {output: 0 for output in OUTPUTS}
    for _ in range(cycles):
        detector.step(codes, enabled)
    return detector


def test_fifty_percent_output_flips_at_the_reference():
    above = settled(DutyDetector(figures(duty0=50.01)))
    below = settled(DutyDetector(figures(duty0=49.99)))
    assert above.decide(0, chop=0, zero=0, trim=64) == 1
    assert below.decide(0, chop=0, zero=0, trim=64) == 0
    assert above.decide(0, chop=1, zero=0, trim=64) == 1
    assert below.decide(0, chop=1, zero=0, trim=64) == 0


def test_offset_changes_sign_under_chop():
    # 2 mV of offset against an output 0.7 mV above the reference
    detector = settled(DutyDetector(figures(duty0=50.1, offset_mv=2.0)))
    assert detector.decide(0, chop=0, zero=0, trim=64) == 0
    assert detector.decide(0, chop=1, zero=0, trim=64) == 1
    # ten trim steps down (4 mV) lower the threshold below the output in CHOP low
    assert detector.decide(0, chop=0, zero=0, trim=54) == 1
    assert detector.decide(0, chop=1, zero=0, trim=54) == 0


def test_chop_high_threshold_is_its_own_figure():
    # sig minus refs is +0.7 mV; CHOP low at 0.5 mV, CHOP high at 0.9 mV, neither the other's negative
    detector = settled(DutyDetector(figures(duty0=50.1, offset_mv=0.5, offset_chop_mv=0.9)))
    assert detector.threshold(64, chop=0) == pytest.approx(0.5e-3)
    assert detector.threshold(64, chop=1) == pytest.approx(0.9e-3)
    assert detector.decide(0, chop=0, zero=0, trim=64) == 1
    assert detector.decide(0, chop=1, zero=0, trim=64) == 0
    # a trim above 64 raises the CHOP-low threshold and lowers the CHOP-high one by 0.4 mV a code
    assert detector.threshold(66, chop=0) == pytest.approx(1.3e-3)
    assert detector.threshold(66, chop=1) == pytest.approx(0.1e-3)
    assert detector.decide(0, chop=0, zero=0, trim=66) == 0
    assert detector.decide(0, chop=1, zero=0, trim=66) == 1
    # swapped figures swap the answers
    swapped = settled(DutyDetector(figures(duty0=50.1, offset_mv=0.9, offset_chop_mv=0.5)))
    assert swapped.decide(0, chop=0, zero=0, trim=64) == 0
    assert swapped.decide(0, chop=1, zero=0, trim=64) == 1


def test_core_offset_moves_the_two_thresholds_apart():
    detector = DutyDetector(figures(offset_mv=1.0))
    assert detector.threshold(64, chop=1) == pytest.approx(-1.0e-3)
    detector.shift_core_offset(0.5e-3)
    assert detector.threshold(64, chop=0) == pytest.approx(1.5e-3)
    assert detector.threshold(64, chop=1) == pytest.approx(-1.5e-3)


def test_zero_compares_the_reference_with_itself():
    positive = settled(DutyDetector(figures(duty0=60.0, offset_mv=1.0)))
    negative = settled(DutyDetector(figures(duty0=40.0, offset_mv=-1.0)))
    assert positive.decide(0, chop=0, zero=1, trim=64) == 0
    assert negative.decide(0, chop=0, zero=1, trim=64) == 1
    assert positive.decide(0, chop=1, zero=1, trim=64) == 1
    assert negative.decide(0, chop=1, zero=1, trim=64) == 0
    # three steps up take the 1 mV threshold above zero
    assert negative.decide(0, chop=0, zero=1, trim=67) == 0


def test_filter_reaches_63_percent_in_one_time_constant():
    detector = settled(DutyDetector(figures(duty0=50.0)), {output: 63 for output in OUTPUTS})
    start = detector.filtered["cki"]
    final = detector.mean("cki", 0)
    settled(detector, cycles=round(91e-9 / 4e-9) + 0)
    moved = (detector.filtered["cki"] - start) / (final - start)
    expected = 1 - math.exp(-round(91e-9 / 4e-9) * 4e-9 / 91e-9)
    assert moved == pytest.approx(expected, rel=1e-9)
    assert moved == pytest.approx(0.632, abs=0.01)


def test_duty_falls_by_the_steps():
    detector = DutyDetector(figures(duty0=53.0))
    # 63 steps from 0.3 to 0.5 ps average 0.4 ps, 0.08% of duty each at 2 GHz
    assert detector.duty("cki", 0) == pytest.approx(0.53)
    assert detector.duty("cki", 63) == pytest.approx(0.53 - 63 * 0.4e-12 * 2e9)
    assert detector.duty("cki", 1) - detector.duty("cki", 2) < detector.duty("cki", 61) - detector.duty("cki", 62)
    # 3% of a 500 ps period is 15 ps, reached where 0.3 n + 0.1 n (n - 1) / 62 = 15
    crossing = detector.crossing("cki")
    assert crossing == pytest.approx(41.13, abs=0.01)
    assert detector.duty("cki", math.floor(crossing)) > 0.5 > detector.duty("cki", math.ceil(crossing))


def test_crossing_outside_the_range_is_none():
    assert DutyDetector(figures(duty0=58.0)).crossing("ckq") is None
    assert DutyDetector(figures(duty0=49.0)).crossing("ckq") is None


def test_detector_off_answers_low():
    detector = settled(DutyDetector(figures(duty0=60.0)), enabled=False)
    assert detector.reference == pytest.approx(0.0, abs=1e-9)
    assert detector.decide(0, chop=0, zero=0, trim=64) == 0


def test_noise_is_fixed_by_the_seed():
    one = settled(DutyDetector(figures(duty0=50.0, noise_mv=0.5), seed=3))
    two = settled(DutyDetector(figures(duty0=50.0, noise_mv=0.5), seed=3))
    decisions = [(one.decide(0, 0, 0, 64), two.decide(0, 0, 0, 64)) for _ in range(200)]
    assert all(a == b for a, b in decisions)
    assert 40 < sum(a for a, _ in decisions) < 160


def test_missing_or_garbled_figure_fails():
    for path in (("comparator", "trim_step_mv"), ("comparator", "offset_chop_mv"), ("outputs", "ckqb", "duty0_pct"),
                 ("tau_s",)):
        broken = copy.deepcopy(figures())
        table = broken
        for key in path[:-1]:
            table = table[key]
        del table[path[-1]]
        with pytest.raises(DetectorError, match=path[-1]):
            DutyDetector(broken)
    garbled = figures()
    garbled["outputs"]["cki"]["step_last_ps"] = "half"
    with pytest.raises(DetectorError):
        DutyDetector(garbled)
    for value in ("-4.4x", None, float("nan")):
        garbled = figures()
        garbled["comparator"]["offset_chop_mv"] = value
        with pytest.raises(DetectorError, match="offset_chop_mv"):
            DutyDetector(garbled)
    missing = figures()
    del missing["outputs"]["ckib"]
    with pytest.raises(DetectorError, match="ckib"):
        DutyDetector(missing)
    with pytest.raises(DetectorError):
        DutyDetector(figures()).duty("cki", 64)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DetectorError):
        load_figures(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(DetectorError):
        load_figures(tmp_path / "bad.json")


FIGURE_FILES = ("dcc_typical", "dcc_slow", "dcc_beyond", "dcc_coarse", "dcc_idle_2", "dcc_idle_5", "dcc_idle_8")


def test_committed_figures_load_and_say_they_are_generated():
    for name in FIGURE_FILES:
        data = json.loads((CASES / f"{name}.json").read_text())
        assert "generate_dcc.py" in data["generated_by"]
        DutyDetector(CASES / f"{name}.json")
    assert DutyDetector(CASES / "dcc_beyond.json").crossing("ckqb") is None


def test_committed_figures_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("generate_dcc", CASES / "generate_dcc.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(f"{name}.json" for name in FIGURE_FILES)
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_idle_crossings_lie_at_their_fractions():
    for tenths in (2, 5, 8):
        detector = DutyDetector(CASES / f"dcc_idle_{tenths}.json")
        for output in OUTPUTS:
            crossing = detector.crossing(output)
            assert crossing - math.floor(crossing) == pytest.approx(tenths / 10, abs=1e-3)

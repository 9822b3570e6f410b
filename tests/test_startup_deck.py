import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import startup_deck  # noqa: E402

STEADY_VRING = 0.55
# IBL reaches the measure as 0.1 V a microampere
STEADY_IBL = 0.6


def settle_run(tmp_path, vring, ibl, vectors="v(vring) v(iblf)"):
    """the bench's settling measure on two made-up waveforms, with EN taken at 20 ns"""
    deck = "\n".join([
        "settling measure",
        f"Vvring vring 0 pwl({vring})",
        f"Viblf iblf 0 pwl({ibl})",
        ".control",
        f"save {vectors}",
        "tran 1n 470n 0 1n",
        f"set steady_vring = {STEADY_VRING}",
        startup_deck.SETTLE.format(case="a", reference="20n"),
        ".endc",
        ".end", ""])
    path = tmp_path / "settle.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    text = result.stdout + result.stderr
    match = re.search(r"^a_time_ns = (\S+)", text, re.MULTILINE)
    return float(match.group(1)) if match else None, text


def decay(steady, offset, start, end):
    """steady + offset until start, then a straight line to steady at end"""
    high = steady * (1 + offset)
    return f"0 0 {start} {high} {end} {steady} 470n {steady}"


def test_vring_later(tmp_path):
    # VRING leaves the 1% band 0.8 of the way down its 5% line, at 20 + 0.8 * 200 ns
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "220n"),
                         decay(STEADY_IBL, 0.05, "20n", "70n"))
    assert time == pytest.approx(160, abs=2)


def test_ibl_later(tmp_path):
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "70n"),
                         decay(STEADY_IBL, 0.05, "20n", "320n"))
    assert time == pytest.approx(240, abs=2)


def test_below_the_band(tmp_path):
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, -0.05, "20n", "220n"),
                         decay(STEADY_IBL, 0.0, "20n", "70n"))
    assert time == pytest.approx(160, abs=2)


def test_settled_at_reference(tmp_path):
    time, _ = settle_run(tmp_path, f"0 0 19n 0 20n {STEADY_VRING}", f"0 0 19n 0 20n {STEADY_IBL}")
    assert 0 <= time < 2


def test_unsettled_reads_the_window(tmp_path):
    time, _ = settle_run(tmp_path, f"0 0 20n {STEADY_VRING * 0.95} 470n {STEADY_VRING * 0.95}",
                         decay(STEADY_IBL, 0.05, "20n", "70n"))
    assert time == pytest.approx(450, abs=2)


def test_missing_vector_fails(tmp_path):
    time, text = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "220n"),
                            decay(STEADY_IBL, 0.05, "20n", "70n"), vectors="v(vring)")
    assert time is None
    assert re.search(r"error", text, re.IGNORECASE)


def test_committed_decks_are_current():
    names = startup_deck.nets()
    assert len(names) > 60
    assert (ROOT / "benches" / "startup.sp").read_text() == startup_deck.deck(names)
    assert (ROOT / "benches" / "startup_slow.sp").read_text() == startup_deck.deck(names, slow=True)


def test_ibl_held_to_its_own_final_value(tmp_path):
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "70n"),
                         decay(0.62, 0.05, "20n", "320n"))
    assert time == pytest.approx(240, abs=2)

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import startup_deck  # noqa: E402

STEADY_VRING = 0.55
# IBL reaches the measure as 0.1 V a microampere
STEADY_IBL = 0.6


def seconds(text):
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def split(points, at):
    """a pwl list cut at time at into the fine stage's list and the tail's list, which starts at 0"""
    pairs = list(zip(*[iter(seconds(item) for item in points.split())] * 2))
    times, values = zip(*pairs)
    middle = float(np.interp(at, times, values))
    edge = [(time, value) for time, value in pairs if time < at] + [(at, middle)]
    tail = [(0.0, middle)] + [(time - at, value) for time, value in pairs if time > at]
    return (" ".join(f"{time:g} {value:g}" for time, value in edge),
            " ".join(f"{time:g} {value:g}" for time, value in tail))


def settle_run(tmp_path, vring, ibl, vectors="v(vring) v(iblf)"):
    """the bench's settling measure on two made-up waveforms, with EN taken at 20 ns"""
    edge = 20e-9 + startup_deck.EDGE_SPAN
    tail = startup_deck.WINDOW + 20e-9 - edge
    vring_edge, vring_tail = split(vring, edge)
    ibl_edge, ibl_tail = split(ibl, edge)
    deck = "\n".join([
        "settling measure",
        ".param stage=0",
        ".if (stage == 0)",
        f"Vvring vring 0 pwl({vring_edge})",
        f"Viblf iblf 0 pwl({ibl_edge})",
        ".else",
        f"Vvring vring 0 pwl({vring_tail})",
        f"Viblf iblf 0 pwl({ibl_tail})",
        ".endif",
        ".control",
        f"save {vectors}",
        f"tran 1n {edge:g} 0 1n",
        "set edge_plot = $curplot",
        "delete all",
        "alterparam stage = 1",
        "reset",
        f"save {vectors}",
        f"tran 1n {tail:g} 0 1n",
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


def test_both_in_the_fine_stage(tmp_path):
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "70n"),
                         decay(STEADY_IBL, 0.05, "20n", "95n"))
    assert time == pytest.approx(60, abs=2)
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "95n"),
                         decay(STEADY_IBL, 0.05, "20n", "70n"))
    assert time == pytest.approx(60, abs=2)


def test_late_in_the_fine_stage(tmp_path):
    # VRING leaves the band at 96 ns, 4 ns before the tail starts
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "115n"),
                         decay(STEADY_IBL, 0.05, "20n", "70n"))
    assert time == pytest.approx(76, abs=2)


def test_early_in_the_tail(tmp_path):
    # VRING leaves the band at 120 ns, 20 ns into the tail
    time, _ = settle_run(tmp_path, decay(STEADY_VRING, 0.05, "20n", "145n"),
                         decay(STEADY_IBL, 0.05, "20n", "70n"))
    assert time == pytest.approx(100, abs=2)


def test_excursion_in_the_tail(tmp_path):
    # settled at 40 ns, then 2% high from 300 to 310 ns
    high = STEADY_VRING * 1.02
    vring = f"0 0 20n {STEADY_VRING * 1.05} 45n {STEADY_VRING} 300n {STEADY_VRING} 300.1n {high} " \
            f"310n {high} 310.1n {STEADY_VRING} 470n {STEADY_VRING}"
    time, _ = settle_run(tmp_path, vring, decay(STEADY_IBL, 0.05, "20n", "45n"))
    assert time == pytest.approx(290, abs=2)

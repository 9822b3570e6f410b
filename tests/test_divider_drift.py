from pathlib import Path

import pytest

from divider_measure import logged_codes
from waveform import MeasurementError

LOG = (Path(__file__).resolve().parent / "cases" / "divider" / "codes.log").read_text()
SEEDS = range(1, 4)


def line(seed):
    return next(text for text in LOG.splitlines() if text.startswith(f"dcc calibrated at ss_cold, seed {seed}:"))


def test_known_codes():
    corner, codes = logged_codes(LOG, SEEDS)
    assert corner == "ss_cold"
    assert codes == {1: (41, 36, 44, 39), 2: (33, 47, 0, 63), 3: (38, 40, 35, 42)}


def test_order_of_lines_does_not_matter():
    lines = LOG.splitlines()
    assert logged_codes("\n".join(reversed(lines)), SEEDS) == logged_codes(LOG, SEEDS)


def test_missing_seed_fails():
    with pytest.raises(MeasurementError, match="seed 2"):
        logged_codes(LOG.replace(line(2) + "\n", ""), SEEDS)
    with pytest.raises(MeasurementError, match="seed 4"):
        logged_codes(LOG, range(1, 5))


def test_repeated_seed_fails():
    with pytest.raises(MeasurementError, match="two calibration lines of seed 3"):
        logged_codes(LOG + line(3) + "\n", SEEDS)


def test_seed_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="seed 7"):
        logged_codes(LOG + line(3).replace("seed 3", "seed 7") + "\n", SEEDS)


@pytest.mark.parametrize("garbled", [
    line(1).replace("codes 41 36 44 39", "codes 41 36 44"),
    line(1).replace("codes 41 36 44 39", "codes 41 36 4x 39"),
    line(1).replace("codes 41 36 44 39", "codes 41 -36 44 39"),
    line(1)[:-20],
    line(1).replace("seed 1:", "seed :"),
])
def test_garbled_line_fails(garbled):
    with pytest.raises(MeasurementError, match="garbled"):
        logged_codes(LOG.replace(line(1), garbled), SEEDS)


def test_code_out_of_range_fails():
    with pytest.raises(MeasurementError, match="not all of 0 to 63"):
        logged_codes(LOG.replace("codes 33 47 0 63", "codes 33 47 0 64"), SEEDS)


def test_lines_of_two_corners_fail():
    with pytest.raises(MeasurementError, match="corners ss_cold, ss_hot"):
        logged_codes(LOG.replace(line(2), line(2).replace("ss_cold", "ss_hot")), SEEDS)


def test_log_without_lines_fails():
    with pytest.raises(MeasurementError, match="seed 1, 2, 3"):
        logged_codes("duty_err_pct = 0.061\n", SEEDS)

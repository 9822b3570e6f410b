import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_tuning  # noqa: E402

LOG = "band table at tt, GHz at VCTRL 0.15, 0.325, 0.5 V\n" + "".join(
    f"  band {band:02d}: {2 + band * 0.1:.3f}  {2.1 + band * 0.1:.3f}  {2.2 + band * 0.1:.3f}\n"
    for band in range(32)) + "f_low_ghz = 2\n"


def test_band_table_reads_every_band():
    corner, levels, bands = plot_tuning.band_table(LOG)
    assert corner == "tt"
    assert levels == [0.15, 0.325, 0.5]
    assert bands[0] == pytest.approx([2.0, 2.1, 2.2])
    assert bands[31] == pytest.approx([5.1, 5.2, 5.3])


def test_band_table_missing_band_fails():
    with pytest.raises(ValueError):
        plot_tuning.band_table(LOG.replace("  band 17:", "  bend 17:"))


def test_band_table_garbled_row_fails():
    with pytest.raises(ValueError):
        plot_tuning.band_table(LOG.replace("  band 05: 2.500  2.600  2.700", "  band 05: 2.500  2.600"))
    with pytest.raises(ValueError):
        plot_tuning.band_table("")


def test_noise_plot_takes_the_worst_ratio_in_either_order():
    import plot_noise
    first = {"ratios": {"6": {"rj_s": 1.7e-12}, "7": {"rj_s": 2.1e-12}, "8": {"rj_s": 1.9e-12}}}
    second = {"ratios": dict(reversed(list(first["ratios"].items())))}
    assert plot_noise.worst_ratio(first) == "7"
    assert plot_noise.worst_ratio(second) == "7"
    with pytest.raises(ValueError):
        plot_noise.worst_ratio({"ratios": {}})
    with pytest.raises(ValueError):
        plot_noise.worst_ratio({})


def sweep_log(corner="ss_hot", count=64):
    duties = " ".join(f"{55.0 - 0.1 * code:.2f}" for code in range(count))
    return f"dcc_step_ps = 0.5\ndcc sweep at {corner}, duty % at codes 0 to 63: {duties}\n"


def test_dcc_sweep_reads_every_code():
    import plot_dcc
    corner, duties = plot_dcc.sweep(sweep_log())
    assert corner == "ss_hot"
    assert len(duties) == 64
    assert duties[0] == pytest.approx(55.0)
    assert duties[63] == pytest.approx(48.7)


def test_dcc_sweep_short_missing_or_doubled_fails():
    import plot_dcc
    with pytest.raises(ValueError):
        plot_dcc.sweep(sweep_log(count=63))
    with pytest.raises(ValueError):
        plot_dcc.sweep("dcc_step_ps = 0.5\n")
    with pytest.raises(ValueError):
        plot_dcc.sweep(sweep_log() + sweep_log("tt"))


def calibrated_log(corner="tt", seeds=range(1, 21), after="50.102"):
    return "".join(
        f"dcc calibrated at {corner}, seed {seed}: offset -1.25 mV, trim 61, codes 31 27 34 30, "
        f"duty % at code 0 53.500 53.200 53.900 53.300, at the codes {after} 49.950 49.700 50.010, "
        f"quadrature error 1.234 deg\n" for seed in seeds) + "duty_err_pct = 0.300\n"


def test_dcc_calibrated_reads_before_and_after_in_output_order():
    import plot_dcc_calibrated
    corner, seeds, before, after = plot_dcc_calibrated.calibrated(calibrated_log("ff_cold"))
    assert corner == "ff_cold"
    assert seeds == list(range(1, 21))
    assert before[0] == pytest.approx([53.5, 53.2, 53.9, 53.3])
    assert after[19] == pytest.approx([50.102, 49.95, 49.7, 50.01])


def test_dcc_calibrated_missing_doubled_or_garbled_fails():
    import plot_dcc_calibrated
    with pytest.raises(ValueError):
        plot_dcc_calibrated.calibrated(calibrated_log(seeds=range(1, 20)))
    with pytest.raises(ValueError):
        plot_dcc_calibrated.calibrated(calibrated_log() + calibrated_log(seeds=[3]))
    with pytest.raises(ValueError):
        plot_dcc_calibrated.calibrated(calibrated_log(after="50.1x"))
    with pytest.raises(ValueError):
        plot_dcc_calibrated.calibrated(calibrated_log(seeds=range(1, 11)) + calibrated_log("ss_hot", range(11, 21)))
    with pytest.raises(ValueError):
        plot_dcc_calibrated.calibrated("duty_err_pct = 0.3\n")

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

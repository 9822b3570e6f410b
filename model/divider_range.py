import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the pulse clock's edges take a sixth of the period at the top of the range
EDGE_SHARE = 1 / 6

# cheap search of the model bench, which tries its ceiling as soon as it is within a factor of 4
# and its floor straight after the start, since the floor divides at every corner
CHEAP_FLOOR_GHZ = 0.25
CHEAP_RESOLUTION = 0.05
CHEAP_NEAR = 4.0
CHEAP_LOW_NEAR = 16.0


class RangeError(ValueError):
    pass


def positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise RangeError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def predicted_range(tau_sample_rise, tau_sample_fall, tau_hold, edge_share=EDGE_SHARE):
    """lowest and highest input frequency in Hz from the sampling and holding time constants

    After *A novel wideband low phase noise 2:1 frequency divider*, Section 3. A latch samples while its clock is low, so the slower output edge, 10 to 90% in ln 9 time
    constants, must fit the flat low part of the clock, T (1/2 - edge_share). It holds for half
    a period, and the held output must not decay to half its level, which takes ln 2 time
    constants.
    """
    rise = positive("tau_sample_rise", tau_sample_rise)
    fall = positive("tau_sample_fall", tau_sample_fall)
    hold = positive("tau_hold", tau_hold)
    if not 0 <= edge_share < 0.5:
        raise RangeError(f"edge_share must lie in [0, 0.5), not {edge_share!r}")
    sample = math.log(9) * max(rise, fall)
    low = 1 / (2 * math.log(2) * hold)
    high = (0.5 - edge_share) / sample
    if low >= high:
        raise RangeError(f"the hold allows {low:.3g} Hz and the sampling {high:.3g} Hz, so no range is left")
    return low, high


def end_error(predicted, bench, bound, side):
    """error in % of the bench value at one end, or None where a bound cannot judge it

    Where the bench value is a bound (the divider still divides at the search limit), the
    prediction can only be shown wrong: a low end predicted above the floor, or a high end
    below the ceiling, is at least that far off.
    """
    predicted = positive("predicted", predicted)
    bench = positive("bench", bench)
    if side not in ("low", "high"):
        raise RangeError(f"side must be low or high, not {side!r}")
    error = 100 * abs(predicted - bench) / bench
    if not bound:
        return error
    beyond = predicted > bench if side == "low" else predicted < bench
    return error if beyond else None


def range_error(predicted_low, predicted_high, bench_low, bench_high, low_bound=False, high_bound=False):
    """worse end error in %, and each end's error (None where a bound leaves it open)"""
    low = end_error(predicted_low, bench_low, low_bound, "low")
    high = end_error(predicted_high, bench_high, high_bound, "high")
    judged = [error for error in (low, high) if error is not None]
    if not judged:
        raise RangeError("both ends of the bench range are bounds that the prediction lies within")
    return max(judged), low, high


def divider_range(settings, folder):
    """time constants and a cheap range search at the corner of settings, with the prediction"""
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    import divider
    from model.blocks import child_cpu

    began = child_cpu()
    folder = Path(folder) / "divider_range"
    folder.mkdir(parents=True, exist_ok=True)
    taus = divider.time_constants(settings, folder)
    found = divider.divider_range(settings, folder, light=True, floor=CHEAP_FLOOR_GHZ,
                                  resolution=CHEAP_RESOLUTION, near=CHEAP_NEAR, low_near=CHEAP_LOW_NEAR)
    low, high = predicted_range(taus["tau_sample_rise"], taus["tau_sample_fall"], taus["tau_hold_loop"])
    error, low_error, high_error = range_error(low / 1e9, high / 1e9, found["low"], found["high"],
                                               found["low_bound"], found["high_bound"])
    return {
        "predicted_low_ghz": low / 1e9,
        "predicted_high_ghz": high / 1e9,
        "bench_low_ghz": found["low"],
        "bench_high_ghz": found["high"],
        "bench_low_bound": found["low_bound"],
        "bench_high_bound": found["high_bound"],
        "low_err_pct": low_error,
        "high_err_pct": high_error,
        "err_pct": error,
        "runs": found["runs"],
        "cpu_s": child_cpu() - began,
    }

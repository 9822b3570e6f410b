import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
import ring_measure as measure  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VRING = 0.55
RAIL_STEP = 0.01
BANDS = range(32)

# control points
ENDS = (0.15, 0.325, 0.50)
VPRE_LO = 0.20
VPRE_HI = 0.45
CHORD_BANDS = (0, 15, 31)
CHORD_LEVELS = (0.15, 0.20, 0.25, 0.30, 0.325, 0.35, 0.40, 0.45, 0.50)
CHORD_POINTS = (0.175, 0.225, 0.275, 0.325, 0.375, 0.425, 0.475)
CHORD_HALF = 0.025

# staircase timing
START = 0.3e-9
SETTLE = 0.08e-9
EDGE = 20e-12
PERIODS_PER_POINT = 1.15
# the bench's own points allow a band to run up to 30% slower than the line from band 0 to band 31,
# as a band capacitor of the wrong weight makes it, and still hold one whole period
BENCH_PERIODS_PER_POINT = 1.3
SCALE_RUN = 1.5e-9
STEP = "2p"

# loads on the divider outputs
PHASE_LOAD_FF = 2.0
STUB_FF = 20.0
LOGIC_LOAD_FF = 2.0


def plan():
    """points in run order as (band, vctrl, vring); vctrl snakes so that it never jumps far"""
    points = []
    for band in BANDS:
        levels = CHORD_LEVELS if band in CHORD_BANDS else ENDS
        if band % 2:
            levels = levels[::-1]
        for level in levels:
            points.append((band, level, VRING))
            if band in CHORD_BANDS and np.isclose(level, ENDS[1]):
                points.append((band, level, VRING * (1 + RAIL_STEP)))
                points.append((band, level, VRING * (1 - RAIL_STEP)))
    return points


def pwl(times, values, start_value):
    pairs = [(0.0, start_value)]
    for moment, value in zip(times, values):
        pairs.append((moment, pairs[-1][1]))
        pairs.append((moment + EDGE, value))
    return "PWL(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in pairs) + ")"


def next_stage(vdd):
    """output buffers and dummy loads on the divider outputs, on the divider's rail"""
    # I carries the ckload gate model of the divn clock input, not divn itself, and the DIV buffer
    # is held still. At tt the whole divn on I gave the same band table to within 1 MHz for about
    # half again the CPU.
    lines = [
        f"VD VDD 0 {vdd:g}",
        f"XO VRD VDD 0 I IB Q QB 0 VRD CKI CKIB CKQ CKQB CNT DIV {ngspice.code_nets()} outputs",
        "XCKLOADI VRD 0 I ckload",
    ]
    lines += [f"CS{name} {name} 0 {{{STUB_FF:g}f*cscale}}" for name in ("CKI", "CKIB", "CKQ", "CKQB")]
    lines += [f"CS{name} {name} 0 {{{LOGIC_LOAD_FF:g}f*cscale}}" for name in ("CNT", "DIV")]
    return lines


def bench_circuit(band_sources, vctrl_source, vring_source, vdd=None):
    """ring and div2 with the next stage at supply vdd, or with PHASE_LOAD_FF on each phase when vdd is None"""
    levels = ["div2", "ring"] if vdd is None else ["div2", "ring", "outputs"]
    lines = [
        ngspice.preamble(levels=levels),
        f"VR VRING 0 {vring_source}",
        f"VRD VRD 0 {vring_source}",
        f"VC VCTRL 0 {vctrl_source}",
    ]
    lines += [f"VB{bit} BAND{bit} 0 {source}" for bit, source in band_sources.items()]
    lines += [
        "X VRING 0 VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKP CKN ring",
        "",
        "* divide-by-two on the ring outputs, on its own copy of the rail",
        "XD VRD 0 CKP CKN I IB Q QB div2",
    ]
    if vdd is None:
        lines += [f"CL{name} {name} 0 {{{PHASE_LOAD_FF:g}f*cscale}}" for name in ("I", "IB", "Q", "QB")]
    else:
        lines += next_stage(vdd)
    lines += [f"Cw_{name} {name} 0 {{cwire*cscale}}" for name in ("CKP", "CKN", "I", "IB", "Q", "QB")]
    lines.append(".ic v(CKP)=0.55 v(CKN)=0 v(I)=0.55 v(IB)=0 v(Q)=0 v(QB)=0.55")
    return "\n".join(lines)


def band_levels(band, vdd):
    return {bit: vdd if (band >> bit) & 1 else 0.0 for bit in range(5)}


def scale_run(settings):
    """lowest frequency of bands 0 and 31, which sets the time spent on each point"""
    lowest = min(ENDS)
    deck = [f"* ring period scale at {settings['corner']}",
            bench_circuit({bit: "0" for bit in range(5)}, f"{lowest:g}", f"{VRING:g}", settings["vdd"]),
            ".control", "set wr_singlescale", "set wr_vecnames"]
    for band in (0, 31):
        for bit, level in band_levels(band, settings["vdd"]).items():
            deck.append(f"alter VB{bit} dc = {level:g}")
        deck += [f"tran {STEP} {SCALE_RUN:.4e} 0 {STEP} uic",
                 f"wrdata scale{band}.txt v(ckp) v(ckn)",
                 "destroy all"]
    deck += ["echo DONE", ".endc", ".end", ""]
    ngspice.run("\n".join(deck), "ring_scale")
    folder = ngspice.workdir()
    result = {}
    for band in (0, 31):
        table = ngspice.read_table(folder / f"scale{band}.txt")
        result[band] = measure.window_frequencies(table["time"], table["v(ckp)"], table["v(ckn)"],
                                                  [SCALE_RUN / 2], [SCALE_RUN])[0]
    return result


def dwell(band, scale, periods=PERIODS_PER_POINT):
    """time on one point of a band: settling plus a little over one period at its lowest frequency"""
    slow = 1 / scale[0]
    fast = 1 / scale[31]
    period = slow + (fast - slow) * band / 31
    return SETTLE + periods * period


def staircase_run(settings, points, scale):
    starts = []
    moment = START
    for band, _, _ in points:
        starts.append(moment)
        moment += dwell(band, scale, BENCH_PERIODS_PER_POINT)
    stop = moment
    starts = np.array(starts)
    ends = np.append(starts[1:], stop)

    bands = [point[0] for point in points]
    band_sources = {}
    for bit in range(5):
        values = [band_levels(band, settings["vdd"])[bit] for band in bands]
        band_sources[bit] = pwl(starts[1:], values[1:], values[0])
    vctrl = pwl(starts[1:], [point[1] for point in points[1:]], points[0][1])
    vring = pwl(starts[1:], [point[2] for point in points[1:]], points[0][2])

    deck = "\n".join([
        f"* ring bands and control staircase at {settings['corner']}",
        bench_circuit(band_sources, vctrl, vring, settings["vdd"]),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop + 5 * EDGE:.6e} 0 {STEP} uic",
        "wrdata staircase.txt v(ckp) v(ckn) i(vr)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, "ring_staircase")
    table = ngspice.read_table(ngspice.workdir() / "staircase.txt")
    windows = (starts + SETTLE, ends)
    frequency = measure.window_frequencies(table["time"], table["v(ckp)"], table["v(ckn)"], *windows)
    current = -measure.window_means(table["time"], table["i(vr)"], *windows)
    return frequency, current


def figures(points, frequency, current):
    nominal = {}
    rail = {}
    for (band, level, supply), value, amps in zip(points, frequency, current):
        if np.isclose(supply, VRING):
            nominal[(band, round(level, 4))] = (value, amps)
        else:
            rail[(band, supply > VRING)] = value

    def at(band, level):
        return nominal[(band, round(level, 4))][0]

    low = np.array([at(band, ENDS[0]) for band in BANDS])
    mid = np.array([at(band, ENDS[1]) for band in BANDS])
    high = np.array([at(band, ENDS[2]) for band in BANDS])
    kvco = (high - low) / (ENDS[2] - ENDS[0])
    spans = measure.span_steps(low, high, mid)

    ratios = []
    sensitivity = []
    for band in CHORD_BANDS:
        values = [at(band, level) for level in CHORD_LEVELS]
        ratios.extend(measure.chord_ratios(CHORD_LEVELS, values, CHORD_POINTS, VPRE_LO, VPRE_HI,
                                           CHORD_HALF))
        sensitivity.append(measure.rail_sensitivity(at(band, ENDS[1]), rail[(band, True)],
                                                    rail[(band, False)], VRING,
                                                    VRING * (1 + RAIL_STEP), VRING * (1 - RAIL_STEP)))

    everything = [value for value, _ in nominal.values()]
    order = np.argsort(mid)
    if not mid[order[0]] <= 3e9 <= mid[order[-1]]:
        raise MeasurementError("3 GHz lies outside the middle frequencies of the bands")
    result = {
        "f_low_ghz": min(everything) / 1e9,
        "f_high_ghz": max(everything) / 1e9,
        "overlap_pct": measure.overlaps(low, high, mid).min(),
    }
    for band in BANDS:
        result[f"kvco_ghz_per_v_band{band:02d}"] = kvco[band] / 1e9
    for band in BANDS:
        result[f"span_steps_band{band:02d}"] = spans[band]
    result.update({
        "kvco_min": kvco.min() / 1e9,
        "kvco_max": kvco.max() / 1e9,
        "kvco_at_3ghz": np.interp(3e9, mid[order], kvco[order]) / 1e9,
        "chord_ratio_min": min(ratios),
        "chord_ratio_max": max(ratios),
        "rail_sensitivity": measure.worst_magnitude(sensitivity),
        "ring_current_ma": max(amps for _, amps in nominal.values()) * 1e3,
    })
    table = np.array([[at(band, level) for level in ENDS] for band in BANDS]) / 1e9
    return result, table


def main():
    began = ngspice.cpu_seconds()
    settings = ngspice.corner()
    try:
        scale = scale_run(settings)
        points = plan()
        frequency, current = staircase_run(settings, points, scale)
        result, table = figures(points, frequency, current)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        print(f"cpu time: {ngspice.cpu_seconds() - began:.0f} s")
        return 1

    print(f"band table at {settings['corner']}, GHz at VCTRL {ENDS[0]:g}, {ENDS[1]:g}, {ENDS[2]:g} V")
    for band, row in zip(BANDS, table):
        print(f"  band {band:02d}: " + "  ".join(f"{value:.3f}" for value in row))
    for target in (3.0, 3.5, 4.0):
        found = measure.settings_for(target, ENDS, table)
        where = f"band {found[0]:02d} at VCTRL {found[1]:.3f} V" if found else "no band"
        print(f"  {target:.1f} GHz from {where}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu time: {ngspice.cpu_seconds() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import ngspice  # noqa: E402
import regulator_measure  # noqa: E402
import waveform  # noqa: E402
from model import analysis, blocks, supply  # noqa: E402
from ngspice import SimulationError  # noqa: E402
from waveform import MeasurementError  # noqa: E402

RATIO = 7
ICP_CODE = 24
PHASE_STEP = 0.0
SETTLE_CYCLES = 10
LEAST_CYCLES = 10
LONGEST_CYCLES = 60
LEAST_PERIODS = 2

QUIET_SUPPLY = "Vdd vdd 0 {vdd}"
SAVE_MARK = "save "
WRDATA_MARK = "wrdata "


class CheckError(ValueError):
    pass


# deck edits
def _replace_once(deck, old, new):
    count = deck.count(old)
    if count != 1:
        raise CheckError(f"the loop deck holds {count} copies of {old!r}, one expected")
    return deck.replace(old, new)


def with_output(deck):
    """the loop deck with CKI saved and written beside its own vectors"""
    lines = deck.split("\n")
    changed = 0
    for index, line in enumerate(lines):
        if line.startswith(SAVE_MARK) or line.startswith(WRDATA_MARK):
            lines[index] = line + " v(cki)"
            changed += 1
    if changed != 2:
        raise CheckError(f"the loop deck has {changed} save and wrdata lines, two expected")
    return "\n".join(lines)


def with_tone(deck, frequency, ripple=supply.RIPPLE):
    tone = f"Vdd vdd 0 dc {{vdd}} sin({{vdd}} {ripple:g} {frequency:.9e} 0 0 0)"
    return _replace_once(deck, QUIET_SUPPLY, tone)


# measurement
def tone_frequency(worst_hz, period, settle_cycles=SETTLE_CYCLES, longest=LONGEST_CYCLES):
    """the worst frequency, or the lowest one that fits LEAST_PERIODS after lock in the longest run"""
    if not (math.isfinite(worst_hz) and worst_hz > 0):
        raise CheckError(f"worst frequency {worst_hz!r} is not a positive number")
    room = (longest - settle_cycles) * period
    return max(worst_hz, LEAST_PERIODS / room)


def window_cycles(frequency, period):
    """REF cycles after lock that hold whole tone periods, LEAST_PERIODS or more"""
    periods = max(LEAST_PERIODS, math.ceil(LEAST_CYCLES * period * frequency))
    return math.ceil(periods / (frequency * period) - 1e-9)


def edge_shift(quiet, toned, start, stop, tolerance):
    """times and shifts of the toned run's edges against the quiet run's, inside [start, stop]"""
    quiet = np.asarray(quiet, dtype=float)
    toned = np.asarray(toned, dtype=float)
    if quiet.ndim != 1 or toned.ndim != 1 or quiet.size < 2 or toned.size < 2:
        raise MeasurementError("each run needs two edges or more")
    if not (np.all(np.isfinite(quiet)) and np.all(np.isfinite(toned))):
        raise MeasurementError("an edge time is not finite")
    toned = toned[(toned >= start) & (toned <= stop)]
    if toned.size < 2:
        raise MeasurementError(f"{toned.size} edges in the window after lock")
    index = np.clip(np.searchsorted(quiet, toned), 1, quiet.size - 1)
    nearer = np.where(np.abs(quiet[index - 1] - toned) < np.abs(quiet[index] - toned), index - 1, index)
    shift = toned - quiet[nearer]
    if np.any(np.abs(shift) > tolerance) or np.unique(nearer).size != nearer.size:
        raise MeasurementError(f"edges of the two runs do not pair within {tolerance:.3g} s")
    return toned, shift


def tone_phasor(times, shift, frequency):
    """phasor of the shift at the tone for a ripple of sin(2 pi f t), given against cos(2 pi f t)
    as the model gives it, by a least-squares fit with an offset"""
    times = np.asarray(times, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if times.size < 4 or times.shape != shift.shape:
        raise MeasurementError("four or more paired edges are needed for the fit")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(times), np.cos(omega * times), np.sin(omega * times)])
    solution, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    # a sine ripple lags the cosine by 90 degrees, and so does the response to it
    return 1j * complex(solution[1], -solution[2])


def tone_amplitude(times, shift, frequency):
    """peak amplitude of the shift at the tone"""
    return abs(tone_phasor(times, shift, frequency))


# model
def model_prediction(settings, folder):
    params = blocks.measure(settings, (RATIO,))
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    paths = supply.supply_paths(settings, params, folder / "supply")
    (folder / "supply_paths.json").write_text(json.dumps(paths, indent=1) + "\n")
    band = int(params["figures"][f"model_ring_band_n{RATIO}"])
    vctrl = analysis.lock_vctrl(params, band, RATIO - 6)
    lock = {"band": band, "vctrl": vctrl, "icp": ICP_CODE, "f_ring_hz": 2 * RATIO * params["f_ref_hz"]}
    transfer, _ = analysis.lock_point_loop(params, band, vctrl, ICP_CODE, RATIO - 6)
    result = supply.supply_jitter(params, paths, lock, transfer)
    (folder / "supply_jitter.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# transistor loop
def loop_start(settings, band, icp, vctrl):
    """start state, REF delay and enable of the loop, as the loop bench makes them"""
    ring_state, ring_current, _ = loop.ring_start(settings, band, vctrl, RATIO)
    start = dict(ring_state)
    start.update(loop.static_point(settings, vctrl, icp, loop.VRING / ring_current))
    period = 1 / loop.F_REF
    probe_stop = loop.EARLIEST_ENABLE + period / 2 + abs(PHASE_STEP) + 1.2 * period
    for nudge in loop.START_NUDGES:
        start["vctrl"] = start[loop.FILTER_NODE] = vctrl + nudge
        try:
            probe = loop.run_loop(settings, band, icp, RATIO, start, None, None, probe_stop, "loop_probe")
            break
        except SimulationError as error:
            print(f"probe from VCTRL {vctrl + nudge:.4f} V failed ({error}), moving the start")
    else:
        raise SimulationError(f"no probe converged from VCTRL {vctrl:.4f} V")
    edges = waveform.crossings(probe["time"], probe["v(div)"], settings["vdd"] / 2)
    ref_delay, enable, first_ref = loop.place_reference(edges, PHASE_STEP, loop.EARLIEST_ENABLE)
    return start, ref_delay, enable, first_ref


def run_pair(settings, band, icp, start, ref_delay, enable, stop, frequency):
    decks = {}
    for title in ("supply_quiet", "supply_tone"):
        deck = with_output(loop.loop_deck(settings, band, icp, RATIO, start, ref_delay, enable, stop, title))
        decks[title] = with_tone(deck, frequency) if title == "supply_tone" else deck
    folder = ngspice.workdir()
    # quiet and toned runs at once, one ngspice process each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngspice.run, deck, title, folder, 4 * 3600) for title, deck in decks.items()]
        for job in jobs:
            job.result()
    return {title: ngspice.read_table(folder / f"{title}.txt") for title in decks}


def model_at(model, frequency):
    """the model's peak-to-peak (ps) and phase (degrees) at a frequency of its sweep's span"""
    curve = model["curve"]
    grid = np.log(curve["freq_hz"])
    if not grid[0] - 1e-9 <= math.log(frequency) <= grid[-1] + 1e-9:
        raise CheckError(f"{frequency:.4g} Hz lies outside the model's sweep")
    phase = float(np.interp(math.log(frequency), grid, curve["total_phase_deg"]))
    return float(np.interp(math.log(frequency), grid, curve["total_pp_ps"])), (phase + 180) % 360 - 180


def main(arguments):
    settings = ngspice.corner()
    folder = ngspice.workdir()
    began = ngspice.cpu_seconds()

    model = model_prediction(settings, folder)
    period = 1 / loop.F_REF
    if arguments[:1] == ["--tone"] and len(arguments) == 2:
        frequency = float(arguments[1])
    elif not arguments:
        frequency = tone_frequency(model["worst_hz"], period)
    else:
        raise CheckError(f"unknown arguments {arguments}, expected nothing or --tone HZ")
    model_pp, model_phase = model_at(model, frequency)
    print(f"model_sij_pp_ps = {model['sij_pp_ps']:.4g}")
    print(f"model_worst_mhz = {model['worst_hz'] / 1e6:.4g}")
    print(f"supply_check_mhz = {frequency / 1e6:.4g}")
    print(f"supply_check_model_pp_ps = {model_pp:.4g}")
    print(f"supply_check_model_phase_deg = {model_phase:.4g}")
    model_cpu = ngspice.cpu_seconds() - began

    target = 2 * RATIO * loop.F_REF
    band, vlock, kvco = loop.choose_band(settings, target)
    _, _, ring_frequency = loop.ring_start(settings, band, vlock, RATIO)
    vlock -= (ring_frequency - target) / kvco
    start, ref_delay, enable, first_ref = loop_start(settings, band, ICP_CODE, vlock)
    cycles = window_cycles(frequency, period)
    stop = first_ref + (SETTLE_CYCLES + cycles + 0.5) * period
    print(f"transistor loop at band {band}, code {ICP_CODE}, VCTRL from {vlock:.4f} V, "
          f"{SETTLE_CYCLES} cycles to lock and {cycles} cycles compared")
    runs = run_pair(settings, band, ICP_CODE, start, ref_delay, enable, stop, frequency)

    level = settings["vdd"] / 2
    quiet = waveform.crossings(runs["supply_quiet"]["time"], runs["supply_quiet"]["v(cki)"], level)
    toned = waveform.crossings(runs["supply_tone"]["time"], runs["supply_tone"]["v(cki)"], level)
    window_start = first_ref + SETTLE_CYCLES * period
    times, shift = edge_shift(quiet, toned, window_start, stop, 0.25 / target)
    measured = float(np.ptp(shift))
    phasor = tone_phasor(times, shift, frequency)
    amplitude = abs(phasor)
    print(f"supply_check_edges = {times.size}")
    print(f"supply_check_pp_ps = {measured * 1e12:.4g}")
    print(f"supply_check_tone_pp_ps = {2 * amplitude * 1e12:.4g}")
    print(f"supply_check_phase_deg = {math.degrees(np.angle(phasor)):.4g}")

    # the quiet run's rail is taken off the toned run's, which leaves the tone without the ring's ripple
    time = runs["supply_tone"]["time"]
    ripple = runs["supply_tone"]["v(xip.vring)"] - np.interp(time, runs["supply_quiet"]["time"],
                                                               runs["supply_quiet"]["v(xip.vring)"])
    whole = math.floor((stop - window_start) * frequency)
    low, high = regulator_measure.whole_periods(time, frequency, whole)
    rail = regulator_measure.amplitude(time, ripple, frequency, low, high)
    print(f"supply_check_rejection_db = {regulator_measure.rejection_db(supply.RIPPLE, rail):.4g}")
    record = {"frequency_hz": frequency, "band": band, "vctrl_start_v": vlock, "enable_s": enable,
              "window_s": [window_start, stop], "edge_times_s": list(map(float, times)),
              "shift_s": list(map(float, shift)), "pp_s": measured, "tone_pp_s": 2 * amplitude,
              "phase_deg": math.degrees(np.angle(phasor)), "model_phase_deg": model_phase, "model_pp_ps": model_pp,
              "model_worst_hz": model["worst_hz"], "model_sij_pp_ps": model["sij_pp_ps"]}
    (folder / "supply_check.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"cpu time: model {model_cpu:.0f} s, whole check {ngspice.cpu_seconds() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, MeasurementError, CheckError, ValueError) as error:
        print(f"supply check failed: {error}", file=sys.stderr)
        sys.exit(1)

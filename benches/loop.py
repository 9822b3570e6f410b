import json
import os
import sys

import numpy as np

import loop_measure
import ngspice
import waveform
from ngspice import SimulationError
from waveform import MeasurementError

F_REF = 250e6
REF_EDGE = 20e-12
RATIO = 7
ICP_CODE = 24
PHASE_STEP = 70e-12
VPRE_MID = 0.325
SETTLE_CYCLES = 20
WINDOW_CYCLES = 20
FILTER_NODE = "xip.xlpf.c1n"
LEVELS = ["ring", "div2", "divn", "outputs", "aucqua"]
TMAX = float(os.environ.get("LOOP_TMAX", "2e-12"))

# start state of the ring and dividers
VRING = 0.55
RING_RUN = 6e-9

# pump enable
EARLIEST_ENABLE = 3e-9
START_NUDGES = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)
ENABLE_EDGE = 50e-12

# nets named as inside aucqua
RING_NETS = ("ckp", "ckn", "i", "ib", "q", "qb", "divr", "divrb")
OUTPUT_PORTS = ("cki", "ckib", "ckq", "ckqb", "cnt", "div")
BIAS_NETS = ("ibl", "vbp", "vbn", "vpre", "vring")

# the regulator's pass gate sets the loaded rail, and the VBG filter node hangs on 4.7 Mohm, without
# which the probe's operating point fails at ff_cold. Other internal nodes are left to the operating
# point, because holding two nodes joined by a switch that is on makes the matrix singular.
HELD_NODES = ("xldo.gate", "xldo.vbgf", "xlpf.c1n")


def ring_sweep(points, settings):
    """frequency of the ring with its divide-by-two load at each (band, vctrl)"""
    lines = ["ring band sweep", ngspice.preamble(["ring", "div2"]),
             ".param vc=0.3 b4=0 b3=0 b2=0 b1=0 b0=0",
             "Vring vring 0 0.55",
             "Vc vc 0 {vc}"]
    for index in range(5):
        lines.append(f"Vb{index} b{index} 0 {{b{index}*vdd}}")
    lines += ["xring vring 0 vc b4 b3 b2 b1 b0 ckp ckn ring",
              "xdiv vring 0 ckp ckn i ib q qb div2",
              ".ic v(ckp)=0.55 v(ckn)=0",
              ".control", "set num_threads=1"]
    for number, (band, vctrl) in enumerate(points):
        for index, bit in zip(range(4, -1, -1), ngspice.bits(band, 5)):
            lines.append(f"alterparam b{index}={bit}")
        lines += [f"alterparam vc={vctrl}", "reset",
                  "tran 2p 4n 0 2p uic",
                  "meas tran ta when v(ckp)=0.275 rise=3",
                  "meas tran tb when v(ckp)=0.275 rise=9",
                  f'echo "sweep {number} $&ta $&tb"']
    lines += ["echo DONE", ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), "ring_sweep")
    result = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "sweep":
            number, start, stop = int(fields[1]), float(fields[2]), float(fields[3])
            if stop <= start:
                raise SimulationError(f"ring sweep point {number} gave no period")
            result[points[number]] = 6 / (stop - start)
    if len(result) != len(points):
        raise SimulationError(f"ring sweep gave {len(result)} of {len(points)} points")
    return result


def choose_band(settings, target):
    """binary search over BAND at VPRE_MID, keeping the nearer of the bracketing bands"""
    low, high = 0, 31
    tried = {}
    while high - low > 1:
        middle = (low + high) // 2
        tried.update(ring_sweep([(middle, VPRE_MID)], settings))
        if tried[(middle, VPRE_MID)] < target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if (band, VPRE_MID) not in tried:
            tried.update(ring_sweep([(band, VPRE_MID)], settings))
    band = min((low, high), key=lambda code: abs(tried[(code, VPRE_MID)] - target))
    pair = ring_sweep([(band, VPRE_MID - 0.05), (band, VPRE_MID + 0.05)], settings)
    f_low, f_high = pair[(band, VPRE_MID - 0.05)], pair[(band, VPRE_MID + 0.05)]
    kvco = (f_high - f_low) / 0.1
    if kvco <= 0:
        raise SimulationError(f"band {band}: frequency does not rise with VCTRL")
    vlock = VPRE_MID - 0.05 + (target - f_low) / kvco
    return band, vlock, kvco


def control_levels(settings, band, icp, ratio):
    """static control bits, as the logic will hold them during lock"""
    controls = {"ldo_en": 1, "pre_en": 0, "pre_sel1": 0, "pre_sel0": 1}
    for index, bit in zip(range(4, -1, -1), ngspice.bits(band, 5)):
        controls[f"band{index}"] = bit
    for index, bit in zip(range(5, -1, -1), ngspice.bits(icp, 6)):
        controls[f"icp{index}"] = bit
    for index, bit in zip(range(1, -1, -1), ngspice.bits(ratio - 6, 2)):
        controls[f"nsel{index}"] = bit
    return {name: settings["vdd"] * bit for name, bit in controls.items()}


def node_values(pairs):
    """node voltages by lower-case name, without branch currents and device-internal nodes"""
    values = {}
    for name, value in pairs:
        name = name.lower()
        if "#" in name or name in ("time", "frequency"):
            continue
        values[name] = float(value)
    return values


def ring_start(settings, band, vctrl, ratio):
    """ring, dividers and output buffers running on an ideal rail; returns their last state,
    the rail current and the ring frequency"""
    controls = control_levels(settings, band, ICP_CODE, ratio)
    lines = ["ring and dividers for the start state", ngspice.preamble(LEVELS[:-1]),
             f"Vring vring 0 {VRING:g}",
             "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 {vctrl:.5f}"]
    for name in [f"band{index}" for index in range(5)] + ["nsel1", "nsel0"]:
        lines.append(f"V{name} {name} 0 {controls[name]:.4f}")
    lines += ["xring vring 0 vctrl band4 band3 band2 band1 band0 ckp ckn ring",
              "xdiv2 vring 0 ckp ckn i ib q qb div2",
              "xdivn vring 0 i nsel1 nsel0 divr divrb divn",
              "xout vring vdd 0 i ib q qb divr divrb cki ckib ckq ckqb cnt div outputs"]
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in RING_NETS]
    lines += [f"Cstub_{net} {net} 0 {{20f*cscale}}" for net in OUTPUT_PORTS]
    lines += [f".ic v(ckp)={VRING:g} v(ckn)=0",
              ".options method=trap",
              ".control", "set num_threads=1",
              f"tran {TMAX:.3g} {RING_RUN:.4e} 0 {TMAX:.3g} uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata ring_start_all.txt all",
              "wrdata ring_start.txt v(ckp) v(div) i(vring)",
              "echo DONE", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), "ring_start")
    folder = ngspice.workdir()
    every = ngspice.read_table(folder / "ring_start_all.txt")
    state = node_values(((name, column[-1]) for name, column in every.items()))
    wave = ngspice.read_table(folder / "ring_start.txt")
    t = wave["time"]
    edges = waveform.crossings(t, wave["v(div)"], settings["vdd"] / 2)
    if edges.size < 2:
        raise MeasurementError("the dividers gave fewer than two DIV edges on the start run")
    inside = (t >= edges[-2]) & (t <= edges[-1])
    current = -float(np.trapezoid(wave["i(vring)"][inside], t[inside]) / (edges[-1] - edges[-2]))
    ring_edges = waveform.crossings(t, wave["v(ckp)"], VRING / 2)
    ring_edges = ring_edges[ring_edges > edges[-2]]
    if ring_edges.size < 3 or current <= 0:
        raise MeasurementError("the ring did not run on the start run")
    frequency = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    start = {}
    for name, value in state.items():
        if name in OUTPUT_PORTS:
            start[name] = value
        elif name in RING_NETS or name.startswith(("xring.", "xdiv2.", "xdivn.", "xout.")):
            start[f"xip.{name}"] = value
    return start, current, frequency


def static_point(settings, vctrl, icp, load_ohm):
    """operating point of bias, regulator, detector, pump and filter, the ring as a resistor"""
    controls = control_levels(settings, 0, icp, 7)
    lines = ["static blocks at their operating point", ngspice.preamble(),
             "Vdd vdd 0 {vdd}",
             "Vbg vbgsrc 0 {vbg}",
             "Rbg vbgsrc vbg {2k*rscale}",
             "Vref ref 0 0",
             "Vdiv div 0 0",
             "Vcpen cp_en 0 0",
             f"Vctrl vctrl 0 {vctrl:.5f}"]
    for name in ("ldo_en", "pre_en", "pre_sel1", "pre_sel0") + tuple(f"icp{index}" for index in range(6)):
        lines.append(f"V{name} {name} 0 {controls[name]:.4f}")
    lines += ["xbias vdd 0 vbg ldo_en icp5 icp4 icp3 icp2 icp1 icp0 pre_sel1 pre_sel0 ibl vbp vbn vpre bias",
              "xldo vdd 0 vbg ldo_en ibl vring ldo",
              f"Rring vring 0 {load_ohm:.6g}",
              "xpfd vdd 0 ref div cp_en up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb vbp vbn cp_en vctrl cp",
              "xlpf 0 vctrl vpre pre_en lpf"]
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in BIAS_NETS]
    lines += [".options rshunt=1e12",
              ".control", "set num_threads=1", "op", "print all", "echo DONE", ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), "static_point")
    state = node_values(ngspice.measures(log).items())
    start = {}
    for name, value in state.items():
        if name in BIAS_NETS or name in HELD_NODES:
            start[f"xip.{name}"] = value
    missing = [name for name in BIAS_NETS + HELD_NODES if f"xip.{name}" not in start]
    if missing:
        raise SimulationError(f"the operating point lacks {', '.join(missing)}")
    return start


def loop_deck(settings, band, icp, ratio, start, ref_delay, enable, stop, title):
    """the whole IP from the start state, the pump enabled at enable (no enable when None)"""
    vdd = settings["vdd"]
    device = ngspice.pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_current = f"@n.xip.xldo.{device}[ids]"
    period = 1 / F_REF
    if ref_delay is None:
        reference = "0"
    else:
        reference = (f"PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3g} {REF_EDGE:.3g} {period / 2 - REF_EDGE:.6e} "
                     f"{period:.6e})")
    if enable is None:
        cp_enable = "0"
    else:
        cp_enable = f"PWL(0 0 {enable:.6e} 0 {enable + ENABLE_EDGE:.6e} {{vdd}})"
    lines = [title, ngspice.preamble(LEVELS),
             "Vdd vdd 0 {vdd}",
             "Vbg vbgsrc 0 {vbg}",
             "Rbg vbgsrc vbg {2k*rscale}",
             f"Vref refsrc 0 {reference}",
             "Rref refsrc ref 100",
             f"Vcpen cpen 0 {cp_enable}"]
    for name, value in control_levels(settings, band, icp, ratio).items():
        lines.append(f"V{name} {name} 0 {value:.4f}")
    lines += ["xip vdd 0 vbg ref ldo_en band4 band3 band2 band1 band0",
              "+ icp5 icp4 icp3 icp2 icp1 icp0 nsel1 nsel0 pre_en pre_sel1 pre_sel0 cpen",
              "+ cki ckib ckq ckqb div cnt vctrl aucqua"]
    for name in OUTPUT_PORTS:
        lines.append(f"Cstub_{name} {name} 0 {{20f*cscale}}")

    # the operating point is solved with every start node held, then released at time zero
    pairs = [f"v({name})={value:.6g}" for name, value in sorted(start.items())]
    for first in range(0, len(pairs), 6):
        lines.append(".ic " + " ".join(pairs[first:first + 6]))
    vectors = f"v(ref) v(div) v(vctrl) v({FILTER_NODE}) v(xip.vring) i(vdd) {pass_current}"
    lines += [".options method=trap rshunt=1e12",
              ".control", "set num_threads=1",
              f"save {vectors} v(xip.up) v(xip.dn) v(xip.xpfd.rst)",
              f"tran {TMAX:.3g} {stop:.6e} 0 {TMAX:.3g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {title}.txt {vectors} v(xip.up) v(xip.dn) v(xip.xpfd.rst)",
              "echo DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(settings, band, icp, ratio, start, ref_delay, enable, stop, title):
    ngspice.run(loop_deck(settings, band, icp, ratio, start, ref_delay, enable, stop, title), title)
    return ngspice.read_table(ngspice.workdir() / f"{title}.txt")


def place_reference(div_edges, phase_step, earliest):
    """REF delay and enable time for a first REF edge phase_step ahead of a DIV edge

    Edge times are mid-supply crossings. The enable falls on the REF falling edge half a period
    before that REF edge, at or after earliest, and REF keeps a 50% duty cycle.
    """
    period = 1 / F_REF
    later = div_edges[div_edges - phase_step - period / 2 >= earliest]
    if later.size == 0:
        raise MeasurementError("the probe ended before a DIV edge late enough to place REF")
    first_ref = later[0] - phase_step
    enable = first_ref - period / 2
    # the source's edge starts half its rise time before the mid-supply crossing
    ref_delay = first_ref - REF_EDGE / 2
    ref_delay -= period * np.floor(ref_delay / period)
    return ref_delay, enable, first_ref


def transistor_loop(settings, band, icp, vctrl, ratio, phase_step):
    """closed loop of the whole IP from presets at pump code icp and divide ratio N

    Returns the figures and one entry per REF cycle after the enable. phase_step is DIV minus REF
    at the first REF edge, positive when DIV lags.
    """
    vdd = settings["vdd"]
    period = 1 / F_REF

    ring_state, ring_current, ring_frequency = ring_start(settings, band, vctrl, ratio)
    start = dict(ring_state)
    start.update(static_point(settings, vctrl, icp, VRING / ring_current))

    # the probe starts exactly as the closed loop, so its DIV edges are the loop's until the enable
    probe_stop = EARLIEST_ENABLE + period / 2 + phase_step + 1.2 * period
    for nudge in START_NUDGES:
        start["vctrl"] = start[FILTER_NODE] = vctrl + nudge
        try:
            probe = run_loop(settings, band, icp, ratio, start, None, None, probe_stop, "loop_probe")
            break
        except SimulationError as error:
            # the operating point under .ic fails at a few start values, and 1 mV away it converges
            # (doc/failures/loop-probe-operating-point.md)
            print(f"probe from VCTRL {vctrl + nudge:.4f} V failed ({error}), moving the start")
    else:
        raise SimulationError(f"no probe converged from VCTRL {vctrl:.4f} V within {max(START_NUDGES) * 1e3:g} mV")
    probe_edges = waveform.crossings(probe["time"], probe["v(div)"], vdd / 2)
    if probe_edges.size < 2:
        raise MeasurementError("the probe gave fewer than two DIV edges")
    ref_delay, enable, first_ref = place_reference(probe_edges, phase_step, EARLIEST_ENABLE)

    stop = first_ref + (SETTLE_CYCLES + WINDOW_CYCLES - 0.5) * period
    data = run_loop(settings, band, icp, ratio, start, ref_delay, enable, stop, "loop")

    t = data["time"]
    ref = waveform.crossings(t, data["v(ref)"], vdd / 2)
    div = waveform.crossings(t, data["v(div)"], vdd / 2)
    ref_closed = ref[ref > enable]
    times, offsets = loop_measure.phase_offsets(ref_closed, div)
    if times.size == 0 or abs(times[0] - first_ref) > period / 4:
        raise MeasurementError("the first REF edge after the enable has no DIV edge within half a period")
    # the C1 node integrates the pump's charge, free of the ripple on C2
    integral = np.interp(np.concatenate(([enable], ref_closed[1:4])), t, data[f"v({FILTER_NODE})"])
    window = (ref_closed[-WINDOW_CYCLES - 1], ref_closed[-1])
    inside = (t > window[0]) & (t < window[1])
    device = ngspice.pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_power = loop_measure.mean_power(t, vdd - data["v(xip.vring)"],
                                         np.abs(data[f"@n.xip.xldo.{device}[ids]"]), *window)

    figures = {
        "lock_err_ps": loop_measure.lock_error_ps(ref_closed, div, WINDOW_CYCLES),
        "count_err": loop_measure.count_error(ref_closed, div, 10),
        "sign_ok": loop_measure.correction_sign_ok(offsets, np.diff(integral)),
        "power_mw": loop_measure.mean_power(t, np.full_like(t, vdd), -data["i(vdd)"], *window) * 1e3,
        "pass_share_mw": pass_power * 1e3,
        "loop_vring_v": float(np.mean(data["v(xip.vring)"][inside])),
        "loop_final_offset_ps": offsets[-1] * 1e12,
        "loop_initial_offset_ps": offsets[0] * 1e12,
        "loop_initial_miss_ps": (offsets[0] - phase_step) * 1e12,
    }
    cycles = {
        "ref_edges_s": times,
        "offsets_s": offsets,
        "vctrl_v": np.interp(times, t, data["v(vctrl)"]),
        "c1_v": np.interp(times, t, data[f"v({FILTER_NODE})"]),
    }
    return {"figures": figures, "cycles": cycles, "enable_s": enable,
            "ring_start_ghz": ring_frequency / 1e9, "ring_current_ma": ring_current * 1e3,
            "ring_closed_start_hz": 2 * ratio / (probe_edges[-1] - probe_edges[-2]),
            "vctrl_start_v": start["vctrl"]}


def main():
    settings = ngspice.corner()
    began = ngspice.cpu_seconds()
    target = 2 * RATIO * F_REF

    band, vlock, kvco = choose_band(settings, target)
    print(f"loop_band = {band}")
    print(f"loop_vctrl_preset_v = {vlock:.4f}")

    # the ring sweep leaves out the dividers' load and the buffers, so one start run corrects VCTRL
    _, _, frequency = ring_start(settings, band, vlock, RATIO)
    vlock -= (frequency - target) / kvco
    print(f"loop_vctrl_start_v = {vlock:.4f}")

    result = transistor_loop(settings, band, ICP_CODE, vlock, RATIO, PHASE_STEP)
    print(f"ring at the start {result['ring_start_ghz']:.4f} GHz for {target / 1e9:.4f} GHz, "
          f"pump enabled at {result['enable_s'] * 1e9:.3f} ns")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    record = dict(result["figures"], enable_s=result["enable_s"], band=band, vctrl_start_v=vlock,
                  cycles={name: list(map(float, values)) for name, values in result["cycles"].items()})
    (ngspice.workdir() / "loop_figures.json").write_text(json.dumps(record, indent=1))
    print(f"cpu time: {ngspice.cpu_seconds() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

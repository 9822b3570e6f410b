import json
import os
import resource
import sys

import numpy as np

import loop_measure
import ngspice
import waveform
from ngspice import SimulationError
from waveform import MeasurementError

F_REF = 250e6
RATIO = 7
NSEL = RATIO - 6
ICP_CODE = 24
PHASE_STEP = 60e-12
VPRE_MID = 0.325
SETTLE_CYCLES = 20
WINDOW_CYCLES = 20
FILTER_NODE = "xip.xlpf.c1n"
RAMP = 1e-9
RELEASE = 16e-9
RING_START = 2e-9
LEVELS = ["ring", "div2", "divn", "outputs", "aucqua"]
TMAX = float(os.environ.get("LOOP_TMAX", "2e-12"))


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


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
        for index, bit in zip(range(4, -1, -1), bits(band, 5)):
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


def control_bits(settings, band, cp_enable):
    vdd = settings["vdd"]
    controls = {"ldo_en": 1, "pre_en": 0, "pre_sel1": 0, "pre_sel0": 1, "cpen": cp_enable}
    for index, bit in zip(range(4, -1, -1), bits(band, 5)):
        controls[f"band{index}"] = bit
    for index, bit in zip(range(5, -1, -1), bits(ICP_CODE, 6)):
        controls[f"icp{index}"] = bit
    for index, bit in zip(range(1, -1, -1), bits(NSEL, 2)):
        controls[f"nsel{index}"] = bit
    return {name: vdd * bit for name, bit in controls.items()}


def loop_deck(settings, band, vctrl, ref_delay, stop, release, title):
    vdd = settings["vdd"]
    device = pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_current = f"@n.xip.xldo.{device}[ids]"
    lines = [title, ngspice.preamble(LEVELS),
             f"Vdd vdd 0 PWL(0 0 {RAMP:.3g} {{vdd}})",
             "Vbg vbgsrc 0 {vbg}",
             "Rbg vbgsrc vbg {2k*rscale}",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:.6e} 20p 20p {0.5 / F_REF - 20e-12:.6e} {1 / F_REF:.6e})",
             "Rref refsrc ref 100",
             f"Vcpen cpen 0 PWL(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})"]
    controls = control_bits(settings, band, cp_enable=0)
    del controls["cpen"]
    for name, value in controls.items():
        lines.append(f"V{name} {name} 0 PWL(0 0 {RAMP:.3g} {value:.4f})")
    lines += ["xip vdd 0 vbg ref ldo_en band4 band3 band2 band1 band0",
              "+ icp5 icp4 icp3 icp2 icp1 icp0 nsel1 nsel0 pre_en pre_sel1 pre_sel0 cpen",
              "+ cki ckib ckq ckqb div cnt vctrl aucqua"]
    for name in ("cki", "ckib", "ckq", "ckqb", "cnt", "div"):
        lines.append(f"Cstub_{name} {name} 0 {{20f*cscale}}")
    lines += [f".ic v(vctrl)={vctrl:.5f} v({FILTER_NODE})={vctrl:.5f} v(xip.ckp)=0.1 v(xip.ckn)=0",
              ".options method=trap",
              ".control", "set num_threads=1",
              f"save v(ref) v(div) v(vctrl) v({FILTER_NODE}) v(xip.vring) i(vdd) {pass_current}",
              f"tran {TMAX:.3g} {stop:.6e} 0 {TMAX:.3g} uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {title}.txt v(ref) v(div) v(vctrl) v({FILTER_NODE}) v(xip.vring) i(vdd) {pass_current}",
              "echo DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def run_loop(settings, band, vctrl, ref_delay, stop, release, title):
    ngspice.run(loop_deck(settings, band, vctrl, ref_delay, stop, release, title), title)
    return ngspice.read_table(ngspice.workdir() / f"{title}.txt")


def pass_device(netlist):
    """instance name of the regulator's pass device: the PMOS between VDD and VRING in subckt ldo"""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "ldo"
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and fields[0][0] in "Nn" and len(fields) > 5 and fields[5].lower() == "pmos_lvt":
            if {fields[1].upper(), fields[3].upper()} == {"VDD", "VRING"}:
                return fields[0].lower()
    raise SimulationError("no PMOS between VDD and VRING in subckt ldo")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    settings = ngspice.corner()
    vdd = settings["vdd"]
    target = 2 * RATIO * F_REF
    began = child_cpu()

    band, vlock, kvco = choose_band(settings, target)
    print(f"loop_band = {band}")
    print(f"loop_vctrl_preset_v = {vlock:.4f}")

    release = RELEASE
    probe = run_loop(settings, band, vlock, 1.0, release, release + 1.0, "loop_probe")
    div_edges = waveform.crossings(probe["time"], probe["v(div)"], vdd / 2)
    div_edges = div_edges[div_edges > release / 2]
    if div_edges.size < 2:
        raise MeasurementError("the divided clock did not run before the loop was closed")
    f_div = 1 / np.mean(np.diff(div_edges))
    vlock -= (f_div * 2 * RATIO - target) / kvco

    # the corrected VCTRL runs the ring faster or slower from its start, which moves DIV's phase
    first = div_edges[-1] + 1 / F_REF
    first -= (target / (f_div * 2 * RATIO) - 1) * (first - RING_START)
    ref_delay = first - PHASE_STEP
    while ref_delay - 1 / F_REF > 2e-9:
        ref_delay -= 1 / F_REF

    stop = release + (SETTLE_CYCLES + WINDOW_CYCLES) / F_REF + 0.5 / F_REF
    data = run_loop(settings, band, vlock, ref_delay, stop, release, "loop")
    spent = child_cpu() - began

    t = data["time"]
    ref = waveform.crossings(t, data["v(ref)"], vdd / 2)
    div = waveform.crossings(t, data["v(div)"], vdd / 2)
    ref_closed = ref[ref > release]
    times, offsets = loop_measure.phase_offsets(ref_closed, div)
    # the C1 node integrates the pump's charge, free of the ripple on C2
    integral = np.interp(np.concatenate(([release], ref_closed[:3])), t, data[f"v({FILTER_NODE})"])
    steps = np.diff(integral)
    window = (ref_closed[-WINDOW_CYCLES - 1], ref_closed[-1])
    power = loop_measure.mean_power(t, np.full_like(t, vdd), -data["i(vdd)"], *window)
    vring = np.mean(data["v(xip.vring)"][(t > window[0]) & (t < window[1])])
    device = pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_power = loop_measure.mean_power(t, vdd - data["v(xip.vring)"],
                                         np.abs(data[f"@n.xip.xldo.{device}[ids]"]), *window)

    figures = {
        "lock_err_ps": loop_measure.lock_error_ps(ref_closed, div, WINDOW_CYCLES),
        "count_err": loop_measure.count_error(ref_closed, div, 10),
        "sign_ok": loop_measure.correction_sign_ok(offsets, steps),
        "power_mw": power * 1e3,
        "pass_share_mw": pass_power * 1e3,
        "loop_vring_v": vring,
        "loop_final_offset_ps": offsets[-1] * 1e12,
        "loop_initial_offset_ps": offsets[0] * 1e12,
        "loop_cpu_s": spent,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    record = dict(figures, release_s=release, band=band, vctrl_preset_v=vlock)
    (ngspice.workdir() / "loop_figures.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import os
import re
import subprocess

import numpy as np

import loop_measure
import ngspice
import waveform
from ngspice import SimulationError
from waveform import MeasurementError

F_REF = 250e6
REF_EDGE = 20e-12
ICP_CODE = 24
DDET_TRIM_ZERO = 64
PHASE_STEP = 70e-12
VPRE_MID = 0.325
SETTLE_CYCLES = 45
WINDOW_CYCLES = 20
LOCK_CYCLES = 10
FILTER_NODE = "xip.xlpf.c1n"
SETTLE_FILTER_NODE = "xlpf.c1n"
LEVELS = ["ring", "div2", "divn", "outputs", "ddet", "aucqua"]
# the ring runs 0.11% faster at 3 ps than at 2 ps, which the lock probe measures at the same step
# and the model's start takes over (doc/loop.md)
TMAX = float(os.environ.get("LOOP_TMAX", "3e-12"))
# at ff_hot the closed loop stopped with a time step too small on a CNT edge at 2 ps and ran on at
# 1.5 ps (doc/failures/loop-cnt-edge-step.md), and at ff_cold the Icarus shim stopped on a step that
# ngspice took back after the release (doc/failures/loop-cosim-time-reversal.md), so a run that
# stops either way is repeated at the finer steps
FINE_TMAX = 1.5e-12
LOCK_STEPS = (TMAX, 2e-12, FINE_TMAX)
RETRIED = ("timestep too small", "time reversal")
NO_OPERATING_POINT = "transient op failed"

# behavioural ring and dividers of the settling run
CURVE_STEP = 2.5e-3
PHASE_CAP = 1e-12
DIV_SHARPNESS = 50
CNT_SHARPNESS = 7
SETTLE_STEPS = (5e-12, FINE_TMAX)

# start state of the ring and dividers
VRING = 0.55
RING_RUN = 6e-9
# the lock probe's operating point under the held nodes failed at ss_cold from a ring run at 3 ps
# and converges from this 2 ps run, so the start state keeps its step (doc/failures/loop-probe-ring-step.md)
RING_STEP = 2e-12

# pump enable
EARLIEST_ENABLE = 3e-9

# control logic through d_cosim
HARNESS = ngspice.ROOT / "benches" / "loop_ctrl.sv"
LOGIC_SOURCES = (ngspice.ROOT / "rtl" / "dcc.sv", ngspice.ROOT / "rtl" / "ctrl.sv")
EARLIEST_SWITCH = 0.5e-9
SWITCH_MARGIN = 100e-12
INPUT_DELAY = 1e-12
COSIM_DELAY = 1e-12
ENABLE_EDGE = 30e-12
PWL_EDGE = 50e-12
RELEASE_TOLERANCE = 0.5e-12
RELEASE_LINE = re.compile(r"loop_ctrl released at ([-+0-9.eE]+) ps: band (\d+) icp (\d+) nsel (\d+) "
                          r"pre_sel (\d+) ldo_en (\d+) pre_en (\d+) state (\d+)")

# power-up of the static blocks
STATIC_RAMPS = (1e-9, 5e-9, 20e-9)
STATIC_STEP = 50e-12
STATIC_RUN = 250e-9
STATIC_WINDOW = 20e-9
STATIC_STILL = 0.5e-3

# nets named as inside aucqua
RING_NETS = ("ckp", "ckn", "i", "ib", "q", "qb", "divr", "divrb")
RING_BLOCKS = ("xring.", "xdiv2.", "xdivn.", "xout.")
OUTPUT_PORTS = ("cki", "ckib", "ckq", "ckqb", "cnt", "div")
BIAS_NETS = ("ibl", "vbp", "vbn", "vpre", "vring")
CORE_NETS = BIAS_NETS + ("up", "upb", "dn", "dnb")
CORE_BLOCKS = ("xbias.", "xldo.", "xpfd.", "xcp.", "xlpf.")
CORE_PORTS = ("vbg", "vctrl")

# slow nodes that must be at rest at the end of the power-up
SLOW_NODES = ("xldo.gate", "xldo.vbgf", "xlpf.c1n")


def control_levels(settings, band, icp, ratio):
    """static control bits, as the logic holds them in LOOP"""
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
              f"xout vring vdd 0 i ib q qb divr divrb cki ckib ckq ckqb cnt div {ngspice.code_nets()} outputs"]
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in RING_NETS]
    lines += [f"Cstub_{net} {net} 0 {{20f*cscale}}" for net in OUTPUT_PORTS]
    lines += [f".ic v(ckp)={VRING:g} v(ckn)=0",
              ".options method=trap",
              ".control", "set num_threads=1",
              f"tran {RING_STEP:.3g} {RING_RUN:.4e} 0 {RING_STEP:.3g} uic",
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
    return block_state(state, RING_NETS, RING_BLOCKS, OUTPUT_PORTS, "xip."), current, frequency


def core_lines(enable, load_ohm):
    """bias, regulator, detector, pump and filter as aucqua wires them, the ring's rail load a resistor"""
    return ["xbias vdd 0 vbg ldo_en icp5 icp4 icp3 icp2 icp1 icp0 pre_sel1 pre_sel0 ibl vbp vbn vpre bias",
            "xldo vdd 0 vbg ldo_en ibl vring ldo",
            f"Rring vring 0 {load_ohm:.6g}",
            f"xpfd vdd 0 ref div {enable} up upb dn dnb pfd",
            f"xcp vdd 0 up upb dn dnb vbp vbn {enable} vctrl cp",
            "xlpf 0 vctrl vpre pre_en lpf"] + [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in BIAS_NETS]


def static_point(settings, vctrl, icp, load_ohm):
    """bias, regulator, detector, pump and filter powered up from zero, the ring as a resistor

    With vctrl None the preset is on (PRE_EN high, VPRE_MID) and sets VCTRL, otherwise VCTRL is forced.
    Returns every node voltage at the end of the run, named as in aucqua.
    """
    controls = control_levels(settings, 0, icp, 7)
    controls["pre_en"] = settings["vdd"] if vctrl is None else 0
    lines = ["static blocks powered up", ngspice.preamble(),
             "Vbg vbgsrc 0 {vbg}",
             "Rbg vbgsrc vbg {2k*rscale}",
             "Vref ref 0 0",
             "Vdiv div 0 0",
             "Vcpen cp_en 0 0"]
    if vctrl is not None:
        lines.append(f"Vctrl vctrl 0 {vctrl:.5f}")
    # high control bits follow the supply ramp
    for name in ("ldo_en", "pre_en", "pre_sel1", "pre_sel0") + tuple(f"icp{index}" for index in range(6)):
        lines.append(f"V{name} {name} {'vdd' if controls[name] else '0'} 0")
    lines += core_lines("cp_en", load_ohm)

    # A bare operating point of these blocks fails at ss_cold for some ring loads (trouble with
    # node vbg), so the supply ramps up from zero and the filter charges through its own presets.
    # The VBG filter (4.7 Mohm) starts at VBG, because from zero it would take microseconds, and
    # with VCTRL forced C1 starts at VCTRL, because through R it would take over 250 ns to settle.
    held = ".ic v(xldo.vbgf)={vbg}" + ("" if vctrl is None else f" v(xlpf.c1n)={vctrl:.5f}")
    # every node is kept, but only over the settling window and a little before it
    kept = STATIC_RUN - 1.5 * STATIC_WINDOW
    for ramp in STATIC_RAMPS:
        supply = f"Vdd vdd 0 PWL(0 0 {ramp:.4e} {{vdd}})"
        deck = lines[:2] + [supply] + lines[2:] + [
            held,
            ".options rshunt=1e12",
            ".control", "set num_threads=1", "save all",
            f"tran {STATIC_STEP:.3g} {STATIC_RUN:.4e} {kept:.4e} {STATIC_STEP:.3g} uic",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata static_point.txt all",
            "echo DONE", ".endc", ".end", ""]
        try:
            ngspice.run("\n".join(deck), "static_point")
            break
        except SimulationError as error:
            # the bias start-up kick can let go with too small a step on a fast ramp, and a slower
            # ramp passes (doc/failures/model-presets-operating-point.md, loop-static-point-ramp.md)
            log = (ngspice.workdir() / "static_point.log").read_text().lower()
            if ramp == STATIC_RAMPS[-1] or "timestep too small" not in log:
                raise
            slower = STATIC_RAMPS[STATIC_RAMPS.index(ramp) + 1]
            print(f"static_point: {error}, run again with a {slower * 1e9:g} ns supply ramp")
    return power_up_state(ngspice.read_table(ngspice.workdir() / "static_point.txt"))


def power_up_state(table, nodes=BIAS_NETS + SLOW_NODES + ("vctrl",)):
    """every node voltage at the last point of a run written with save all, where nodes must be at rest"""
    # wrdata names the vectors of save all without v()
    settled_values({name if name == "time" else f"v({name})": column for name, column in table.items()}, nodes)
    return node_values((name, column[-1]) for name, column in table.items())


def block_state(state, nets, blocks, ports, prefix):
    """the start nodes of some blocks from a run's last state, renamed for the deck that starts from it

    nets and blocks (subcircuit prefixes) are named as inside aucqua and take prefix, ports keep their
    name. Every net must be in the state and each block must have at least one node in it.
    """
    start = {}
    for name in nets + ports:
        if name not in state:
            raise MeasurementError(f"the start state lacks {name}")
        start[name if name in ports else prefix + name] = state[name]
    if not all(np.isfinite(value) for value in state.values()):
        raise MeasurementError("the start state holds a voltage that is not finite")
    for block in blocks:
        inside = {prefix + name: value for name, value in state.items() if name.startswith(block)}
        if not inside:
            raise MeasurementError(f"the start state holds no node of {block.rstrip('.')}")
        start.update(inside)
    return start


def settled_values(table, nodes, window=STATIC_WINDOW, still=STATIC_STILL):
    """last value of each node, which must move by no more than still over the last window"""
    time = table.get("time")
    if time is None or time.size < 2 or time[-1] - time[0] < window:
        raise MeasurementError(f"the power-up is shorter than the {window * 1e9:g} ns settling window")
    last = time >= time[-1] - window
    values = {}
    for name in nodes:
        if f"v({name})" not in table:
            raise MeasurementError(f"the power-up lacks v({name})")
        value = table[f"v({name})"]
        if not np.all(np.isfinite(value[last])) or np.ptp(value[last]) > still:
            raise MeasurementError(f"{name} moved by {np.ptp(value[last]) * 1e3:.3f} mV over the last "
                                   f"{window * 1e9:g} ns of the power-up")
        values[name] = float(value[-1])
    return values


def compile_logic(name, band, icp, ratio, settle, switch):
    """the control logic and its harness for d_cosim, compiled in the run folder"""
    folder = ngspice.workdir()
    output = f"{name}.vvp"
    values = {"BAND": band, "ICP": icp, "NSEL": ratio - 6, "PRESET_SETTLE": settle}
    command = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", output]
    for key, value in values.items():
        command += ["-P", f"loop_ctrl.{key}={int(value)}"]
    command += ["-P", f"loop_ctrl.SWITCH_PS={switch * 1e12:.3f}", str(HARNESS)]
    command += [str(source) for source in LOGIC_SOURCES]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"iverilog did not run: {error}") from error
    (folder / f"{name}_iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / output).is_file():
        raise SimulationError(f"iverilog failed on the loop logic: {(result.stdout + result.stderr).strip()}")
    return output


def supply_lines(ref_delay):
    """VDD, VBG through 2 kohm and REF through 100 ohm, REF held low when ref_delay is None"""
    period = 1 / F_REF
    if ref_delay is None:
        reference = "0"
    else:
        reference = (f"PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3g} {REF_EDGE:.3g} {period / 2 - REF_EDGE:.6e} "
                     f"{period:.6e})")
    return ["Vdd vdd 0 {vdd}",
            "Vbg vbgsrc 0 {vbg}",
            "Rbg vbgsrc vbg {2k*rscale}",
            f"Vref refsrc 0 {reference}",
            "Rref refsrc ref 100"]


def detector_lines(vdd):
    """duty detector enabled on the first output with its trim at zero, adjuster codes at 0"""
    levels = {"ddet_en": vdd, "sel1": 0.0, "sel0": 0.0, "chop": 0.0, "zero": 0.0}
    for bit, level in ngspice.bit_levels(DDET_TRIM_ZERO, 7, vdd).items():
        levels[f"trim{bit}"] = level
    return [f"V{name} {name} 0 {level:.4f}" for name, level in levels.items()]


def loop_deck(settings, band, icp, ratio, start, ref_delay, enable, stop, title, logic=None, step=TMAX):
    """the whole IP from the start state

    With logic (a compiled harness) PRE_EN and CP_EN come from the control logic and enable is not
    used. Without it PRE_EN is low and CP_EN rises at enable (never when None).
    """
    vdd = settings["vdd"]
    device = ngspice.pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_current = f"@n.xip.xldo.{device}[ids]"
    lines = [title, ngspice.preamble(LEVELS)] + supply_lines(ref_delay)
    controls = control_levels(settings, band, icp, ratio)
    if logic is None:
        rise = "0" if enable is None else f"PWL(0 0 {enable:.6e} 0 {enable + PWL_EDGE:.6e} {{vdd}})"
        lines.append(f"Vcpen cpen 0 {rise}")
    else:
        del controls["pre_en"]
    for name, value in controls.items():
        lines.append(f"V{name} {name} 0 {value:.4f}")
    lines += detector_lines(vdd)
    lines += ["xip vdd 0 vbg ref ldo_en band4 band3 band2 band1 band0",
              "+ icp5 icp4 icp3 icp2 icp1 icp0 nsel1 nsel0 pre_en pre_sel1 pre_sel0 cpen",
              "+ " + ngspice.code_nets(),
              "+ ddet_en sel1 sel0 chop zero " + " ".join(f"trim{bit}" for bit in range(6, -1, -1)),
              "+ cki ckib ckq ckqb div cnt vctrl dcc_cmp aucqua"]
    for name in OUTPUT_PORTS:
        lines.append(f"Cstub_{name} {name} 0 {{20f*cscale}}")

    if logic is not None:
        lines += logic_lines(vdd, logic)

    vectors = (f"v(ref) v(div) v(vctrl) v({FILTER_NODE}) v(xip.vring) i(vdd) {pass_current} "
               "v(pre_en) v(cpen) v(xip.up) v(xip.dn) v(xip.xpfd.rst)")
    return "\n".join(lines + run_lines(start, vectors, step, stop, title))


def run_lines(start, vectors, step, stop, title):
    """.ic on the start nodes and the transient that writes vectors to TITLE.txt

    ngspice holds every start node while it solves the operating point and releases them at time zero.
    """
    pairs = [f"v({name})={value:.6g}" for name, value in sorted(start.items())]
    lines = [".ic " + " ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    # the detector's leakage-held nodes take the cold operating point past 100 newton steps
    return lines + [".options method=trap rshunt=1e12 itl1=500",
                    ".control", "set num_threads=1",
                    f"save {vectors}",
                    f"tran {step:.3g} {stop:.6e} 0 {step:.3g}",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {title}.txt {vectors}",
                    "echo DONE", ".endc", ".end", ""]


def logic_lines(vdd, logic):
    """REF, DIV and CNT into the logic, its PRE_EN and CP_EN out, every delay set"""
    return ["alogic_in [ref div cnt] [ref_d div_d cnt_d] logic_in",
            f".model logic_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
            f"rise_delay={INPUT_DELAY:.3g} fall_delay={INPUT_DELAY:.3g})",
            "alogic [ref_d div_d cnt_d] [pre_en_d cp_en_d] logic",
            f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"] delay={COSIM_DELAY:.3g}',
            "alogic_out [pre_en_d cp_en_d] [pre_en cpen] logic_out",
            f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 "
            f"t_rise={ENABLE_EDGE:.3g} t_fall={ENABLE_EDGE:.3g})"]


def run_retried(deck_at, title, steps):
    """run the deck that deck_at(step) writes, again at the next step if ngspice stopped on a step

    Returns the run's table and the step that served.
    """
    for step in steps:
        try:
            ngspice.run(deck_at(step), title)
            return ngspice.read_table(ngspice.workdir() / f"{title}.txt"), step
        except SimulationError as error:
            if step == steps[-1] or not stopped_on_step(title):
                raise
            print(f"{title}: {error}, run again at a {steps[steps.index(step) + 1]:.3g} s step")


def run_loop(settings, band, icp, ratio, start, ref_delay, enable, stop, title, logic=None):
    table, _ = run_retried(lambda step: loop_deck(settings, band, icp, ratio, start, ref_delay, enable, stop, title,
                                                  logic, step), title, LOCK_STEPS)
    return table


def stopped_on_step(title):
    """whether the run's log names a cause that a finer step can cure"""
    log = ngspice.workdir() / f"{title}.log"
    text = log.read_text().lower() if log.is_file() else ""
    # an operating point that fails does not depend on the step
    return NO_OPERATING_POINT not in text and any(cause in text for cause in RETRIED)


def probe_and_lock(settings, band, icp, ratio, start, phase_step):
    """the lock probe and the lock run at the same step, both again at the next step if either stops on one

    REF is placed on the probe's DIV edges, which move with the step, so the two runs never mix steps.
    Returns the probe's DIV edges, REF's delay, the enable, the first REF edge and the lock run's table.
    """
    period = 1 / F_REF
    vdd = settings["vdd"]
    probe_stop = EARLIEST_ENABLE + period / 2 + phase_step + 1.2 * period
    for step in LOCK_STEPS:
        title = "lock_probe"
        try:
            ngspice.run(loop_deck(settings, band, icp, ratio, start, None, None, probe_stop, title, step=step), title)
            probe = ngspice.read_table(ngspice.workdir() / f"{title}.txt")
            probe_edges = waveform.crossings(probe["time"], probe["v(div)"], vdd / 2)
            if probe_edges.size < 2:
                raise MeasurementError("the lock probe gave fewer than two DIV edges")
            ref_delay, enable, first_ref = place_reference(probe_edges, phase_step, EARLIEST_ENABLE)
            title = "lock"
            stop = first_ref + (LOCK_CYCLES + 0.5) * period
            ngspice.run(loop_deck(settings, band, icp, ratio, start, ref_delay, enable, stop, title, step=step), title)
            return probe_edges, ref_delay, enable, first_ref, ngspice.read_table(ngspice.workdir() / f"{title}.txt")
        except SimulationError as error:
            if step == LOCK_STEPS[-1] or not stopped_on_step(title):
                raise
            finer = LOCK_STEPS[LOCK_STEPS.index(step) + 1]
            print(f"{title}: {error}, probe and lock run again at a {finer:.3g} s step")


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


def switch_point(ref_delay, earliest, margin=SWITCH_MARGIN):
    """first time at or after earliest at which REF is low, margin away from its edges"""
    period = 1 / F_REF
    rise = ref_delay + REF_EDGE / 2
    if earliest <= rise - margin:
        return earliest
    for cycle in range(int((earliest - rise) / period) + 2):
        low_start = rise + cycle * period + period / 2 + margin
        low_end = rise + (cycle + 1) * period - margin
        if low_end >= earliest:
            return max(low_start, earliest)
    raise MeasurementError("no low REF phase found after the start-up clock")


def settle_cycles(ref_delay, switch, enable):
    """PRESET_SETTLE that makes the logic enter LOOP on the last rising REF edge before enable"""
    period = 1 / F_REF
    rises = ref_delay + REF_EDGE / 2 + period * np.arange(int(enable / period) + 2)
    count = int(np.count_nonzero((rises > switch) & (rises < enable)))
    if count < 1:
        raise MeasurementError(f"no rising REF edge between the clock switch at {switch * 1e9:.3f} ns "
                               f"and the enable at {enable * 1e9:.3f} ns")
    return count


def release_report(log, expected, enable, slack):
    """the logic's release line: state, codes and time, checked against the bench's own

    expected: band, icp, nsel, pre_sel, ldo_en, pre_en and state as the logic must hold them in LOOP;
    the release must come within slack after the chosen falling REF edge enable.
    """
    lines = RELEASE_LINE.findall(log)
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} release lines from the logic, one expected")
    fields = lines[0]
    when = float(fields[0]) * 1e-12
    names = ("band", "icp", "nsel", "pre_sel", "ldo_en", "pre_en", "state")
    held = dict(zip(names, map(int, fields[1:])))
    wrong = [f"{name} {held[name]} for {expected[name]}" for name in names if held[name] != expected[name]]
    if wrong:
        raise MeasurementError(f"the logic released with {', '.join(wrong)}")
    if not 0 <= when - enable <= slack:
        raise MeasurementError(f"the logic released at {when * 1e9:.4f} ns, {(when - enable) * 1e12:.2f} ps "
                               f"from the chosen REF edge, outside 0 to {slack * 1e12:.2f} ps")
    return held, when


def behavioural_lines(vdd, ratio, table, sensitivity):
    """ring and dividers of the settling run: DIV's phase from the band's curve, DIV and CNT from it

    table: VCTRL and ring frequency of the band, measured at the corner; sensitivity: relative
    frequency change over relative change of VRING. The phase node integrates DIV's frequency less
    F_REF, in cycles, so that it stays near zero over the run and ngspice's relative tolerance holds.
    """
    vctrl, frequency = (np.asarray(values, dtype=float) for values in table)
    if vctrl.size < 2 or vctrl.shape != frequency.shape or np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
        raise MeasurementError("the ring curve needs rising VCTRL points and positive frequencies")
    pairs = [f"{v:.5f}, {f:.9g}" for v, f in zip(vctrl, frequency)]
    rows = [", ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    curve = "pwl(v(vctrl),\n+ " + ",\n+ ".join(rows) + ")"
    phase = f"({F_REF:g}*time + v(phase))"
    return [f"Bphase 0 phase I = {PHASE_CAP:g}*({curve}*(1 + {sensitivity:.6g}*(v(vring)/{VRING:g} - 1))"
            f"/{2 * ratio} - {F_REF:g})",
            f"Cphase phase 0 {PHASE_CAP:g}",
            f"Bdiv div 0 V = {vdd / 2:.5f}*(1 + tanh({DIV_SHARPNESS}*sin({2 * np.pi:.12f}*{phase})))",
            f"Bcnt cnt 0 V = {vdd / 2:.5f}*(1 + tanh({CNT_SHARPNESS}*sin({2 * np.pi * ratio:.12f}*{phase})))"]


def settling_deck(settings, icp, ratio, start, ref_delay, stop, title, logic, ring, load_ohm, step=SETTLE_STEPS[0]):
    """the IP with the ring and dividers behavioural, PRE_EN and CP_EN from the logic

    ring: (table, sensitivity) for behavioural_lines; start: node voltages, VCTRL and C1 among them.
    """
    vdd = settings["vdd"]
    lines = [title, ngspice.preamble()] + supply_lines(ref_delay)
    controls = control_levels(settings, 0, icp, ratio)
    for name in ("ldo_en", "pre_sel1", "pre_sel0") + tuple(f"icp{index}" for index in range(6)):
        lines.append(f"V{name} {name} 0 {controls[name]:.4f}")
    lines += core_lines("cpen", load_ohm)
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in ("up", "upb", "dn", "dnb")]
    lines += behavioural_lines(vdd, ratio, *ring)
    lines += logic_lines(vdd, logic)

    vectors = f"v(ref) v(div) v(phase) v(vctrl) v({SETTLE_FILTER_NODE}) v(vring) v(pre_en) v(cpen) v(up) v(dn)"
    return "\n".join(lines + run_lines(dict(start, phase=0.0), vectors, step, stop, title))


def div_phase_edges(data):
    """DIV's rising edges of a settling run, where its phase crosses a whole cycle"""
    return loop_measure.phase_edges(data["time"], F_REF * data["time"] + data["v(phase)"])


def settling_run(settings, band, icp, ratio, phase_step, ring):
    """from the preset to lock with behavioural ring and dividers, the logic releasing the loop

    Returns the figures of the run, its cycles and the filter's C1 voltage in lock.
    """
    vdd = settings["vdd"]
    period = 1 / F_REF

    # the ring's rail current at the preset sets the regulator's load
    _, load_current, _ = ring_start(settings, band, VPRE_MID, ratio)
    load = VRING / load_current
    preset = static_point(settings, None, icp, load)
    start = block_state(preset, CORE_NETS, CORE_BLOCKS, CORE_PORTS, "")
    vpre = preset["vctrl"]

    def run(ref_delay, stop, title, logic):
        return run_retried(lambda step: settling_deck(settings, icp, ratio, start, ref_delay, stop, title, logic,
                                                      ring, load, step), title, SETTLE_STEPS)

    probe_logic = compile_logic("settle_ctrl_probe", band, icp, ratio, 1000, EARLIEST_SWITCH)
    probe_stop = EARLIEST_ENABLE + period / 2 + phase_step + 1.2 * period
    probe, _ = run(None, probe_stop, "settle_probe", probe_logic)
    probe_edges = div_phase_edges(probe)
    if probe_edges.size < 2:
        raise MeasurementError("the settling probe gave fewer than two DIV edges")
    ref_delay, enable, first_ref = place_reference(probe_edges, phase_step, EARLIEST_ENABLE)
    switch = switch_point(ref_delay, EARLIEST_SWITCH)
    settle = settle_cycles(ref_delay, switch, enable)
    logic = compile_logic("settle_ctrl", band, icp, ratio, settle, switch)

    stop = first_ref + (SETTLE_CYCLES + WINDOW_CYCLES - 0.5) * period
    data, step = run(ref_delay, stop, "settle", logic)
    log = (ngspice.workdir() / "settle.log").read_text()

    # the release on the chosen edge and the logic's codes
    expected = {"band": band, "icp": max(icp, 8), "nsel": ratio - 6, "pre_sel": 1, "ldo_en": 1, "pre_en": 0,
                "state": 11}
    t = data["time"]
    ref_falls = waveform.crossings(t, data["v(ref)"], vdd / 2, "fall")
    release_report(log, expected, loop_measure.chosen_edge(ref_falls, enable), INPUT_DELAY + step + RELEASE_TOLERANCE)
    nominal = INPUT_DELAY + COSIM_DELAY + ENABLE_EDGE / 2
    window = (nominal - RELEASE_TOLERANCE, nominal + step + RELEASE_TOLERANCE)
    enable_lag = loop_measure.release_lag(ref_falls, waveform.crossings(t, data["v(cpen)"], vdd / 2),
                                          enable, *window)
    preset_lag = loop_measure.release_lag(ref_falls, waveform.crossings(t, data["v(pre_en)"], vdd / 2, "fall"),
                                          enable, *window)

    ref = waveform.crossings(t, data["v(ref)"], vdd / 2)
    div = div_phase_edges(data)
    ref_closed = ref[ref > enable]
    times, offsets = loop_measure.phase_offsets(ref_closed, div)
    if times.size == 0 or abs(times[0] - first_ref) > period / 4:
        raise MeasurementError("the first REF edge after the enable has no DIV edge within half a period")
    last = (t > ref_closed[-2]) & (t <= ref_closed[-1])
    figures = {
        "lock_err_ps": loop_measure.lock_error_ps(ref_closed, div, WINDOW_CYCLES),
        "settle_final_offset_ps": offsets[-1] * 1e12,
        "settle_initial_offset_ps": offsets[0] * 1e12,
        "settle_initial_miss_ps": (offsets[0] - phase_step) * 1e12,
        "settle_enable_lag_ps": enable_lag * 1e12,
        "settle_preset_lag_ps": preset_lag * 1e12,
        "settle_preset_settle": settle,
        "settle_vpre_v": vpre,
        "settle_start_error_mhz": (2 * ratio / (probe_edges[-1] - probe_edges[-2]) - 2 * ratio * F_REF) / 1e6,
        "settle_vring_v": float(np.mean(data["v(vring)"][last])),
    }
    cycles = {
        "ref_edges_s": times,
        "offsets_s": offsets,
        "vctrl_v": np.interp(times, t, data["v(vctrl)"]),
        "c1_v": np.interp(times, t, data[f"v({SETTLE_FILTER_NODE})"]),
    }
    return {"figures": figures, "cycles": cycles, "enable_s": enable, "switch_s": switch,
            "offset_s": float(np.mean(offsets[-LOCK_CYCLES:])),
            "c1_lock_v": float(np.mean(data[f"v({SETTLE_FILTER_NODE})"][last]))}


def lock_run(settings, band, icp, ratio, phase_step, vlock):
    """ten REF cycles of the whole IP in transistors, started in lock at vlock with a phase step

    PRE_EN is low and CP_EN rises half a period before the first REF edge, which leads the DIV edge
    by phase_step. Returns the figures of the run and its cycles.
    """
    vdd = settings["vdd"]
    period = 1 / F_REF

    ring_state, ring_current, ring_frequency = ring_start(settings, band, vlock, ratio)
    static = static_point(settings, vlock, icp, VRING / ring_current)
    start = dict(ring_state, **block_state(static, CORE_NETS, CORE_BLOCKS, CORE_PORTS, "xip."))

    probe_edges, ref_delay, enable, first_ref, data = probe_and_lock(settings, band, icp, ratio, start, phase_step)
    t = data["time"]
    ref = waveform.crossings(t, data["v(ref)"], vdd / 2)
    div = waveform.crossings(t, data["v(div)"], vdd / 2)
    ref_closed = ref[ref > enable]
    times, offsets = loop_measure.phase_offsets(ref_closed, div)
    if times.size == 0 or abs(times[0] - first_ref) > period / 4:
        raise MeasurementError("the first REF edge after the enable has no DIV edge within half a period")

    # the C1 node integrates the pump's charge, free of the ripple on C2
    integral = np.interp(np.concatenate(([enable], ref_closed[1:4])), t, data[f"v({FILTER_NODE})"])
    window = (ref_closed[-LOCK_CYCLES - 1], ref_closed[-1])
    inside = (t > window[0]) & (t < window[1])
    device = ngspice.pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    pass_power = loop_measure.mean_power(t, vdd - data["v(xip.vring)"],
                                         np.abs(data[f"@n.xip.xldo.{device}[ids]"]), *window)
    figures = {
        "count_err": loop_measure.count_error(ref_closed, div, LOCK_CYCLES),
        "sign_ok": loop_measure.correction_sign_ok(offsets, np.diff(integral)),
        "power_mw": loop_measure.mean_power(t, np.full_like(t, vdd), -data["i(vdd)"], *window) * 1e3,
        "pass_share_mw": pass_power * 1e3,
        "lock_vring_v": float(np.mean(data["v(xip.vring)"][inside])),
        "lock_initial_offset_ps": offsets[0] * 1e12,
        "lock_final_offset_ps": offsets[-1] * 1e12,
        "lock_start_error_mhz": (2 * ratio / (probe_edges[-1] - probe_edges[-2]) - 2 * ratio * F_REF) / 1e6,
    }
    cycles = {
        "ref_edges_s": times,
        "offsets_s": offsets,
        "vctrl_v": np.interp(times, t, data["v(vctrl)"]),
        "c1_v": np.interp(times, t, data[f"v({FILTER_NODE})"]),
    }
    return {"figures": figures, "cycles": cycles, "enable_s": enable,
            "ring_start_ghz": ring_frequency / 1e9, "ring_current_ma": ring_current * 1e3,
            "ring_closed_start_hz": 2 * ratio / (probe_edges[-1] - probe_edges[-2])}

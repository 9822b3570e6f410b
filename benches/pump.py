import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice  # noqa: E402
import pump_measure as measure  # noqa: E402
from waveform import MeasurementError  # noqa: E402

F_REF = 250e6
CODE = 24
PRE_MID = 1
VBG_OHMS = 2e3

# control sweep for the pump currents
SWEEP_LOW = 0.15
SWEEP_HIGH = 0.50
SWEEP_STEP = 0.025

# current per unit at both ends of the code range
SPREAD_CODES = (8, 63)
SPREAD_LOW = 0.20
SPREAD_HIGH = 0.45
SPREAD_START = 0.325

# locked ripple run
EDGE = 25e-12
CLOCK_OHMS = 500
RELEASE = 0.5e-9
FIRST_EDGE = 1.0e-9
PERIODS = 6
WINDOW = 3
PERIODIC = 0.1
LOAD_BAND = 16

# longest step of the ripple and enable runs
# at 2 ps both stopped with a time step too small at the REF edge at 7 ns, so a run that stops at
# 1.5 ps is repeated at 1 ps
LOCK_STEPS = ("1.5p", "1p")

# start-up and enable run
RAMP = 1e-9
START_STOP = 15e-9
ENABLE = 12e-9
ENABLE_EDGE = 50e-12
SETTLE = 0.02
STEP_BEFORE = 2e-9
STEP_AFTER = 2.5e-9

# enable case, DIV first and lagging REF by LAG
LAG = 300e-12
DIV_FIRST = 1.0e-9
REF_FIRST = 5.0e-9
CORRECTION_FLOOR = 0.05e-3

# ring gain runs
VRING = 0.55
KVCO_HALF = 0.025
KVCO_BANDS = (1, 6, 11, 16, 21, 26, 31)
KVCO_RUN = 2.0e-9
KVCO_SETTLE = 0.6e-9
# the gain is a difference of two runs, and a 2 ps step moved it by 0.02% at tt
KVCO_STEP = "2p"
CARRIER_LOW = 3.0e9
CARRIER_HIGH = 4.0e9
PHASE_LOAD_FF = 2.0


def run_stepped(deck, name):
    """run a deck with LOCK_STEP as its longest step, again at 1 ps where it stops on a step too small"""
    for step in LOCK_STEPS:
        try:
            return ngspice.run(deck.replace("LOCK_STEP", step), name)
        except ngspice.SimulationError as error:
            log = ngspice.workdir() / f"{name}.log"
            if step == LOCK_STEPS[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            print(f"{name}: {error}, time step too small, run again at a {LOCK_STEPS[-1]}s step", file=sys.stderr)


def netlist():
    """the leaf netlist of the configuration with the divider and ring levels"""
    text = Path(ngspice.environment("SIGNOFF_NETLIST")).read_text().lower()
    if ".subckt dlatch " not in text:
        raise ngspice.SimulationError("dlatch is missing from the bench's cells (ring.spice and div2.spice use it)")
    return ngspice.preamble(levels=["div2", "ring"])


def bias_instance(name, select, vdd, supply="VDD", ramp=None, code=CODE, rising=False):
    """one bias block at code and preset select, its IBL into a copy of the regulator's input diode

    With ramp set, EN and every control bit rise with the supply over ramp seconds.
    """
    def level(value):
        return f"PWL(0 0 {ramp:.4e} {value:g})" if ramp else f"{value:g}"

    lines = [f"VE{name} EN{name} 0 {level(vdd)}"]
    levels = ngspice.bit_levels(code, 6, vdd).items()
    # the model's pump sweep met a singular matrix at ss_cold with the bits written from the top down
    for bit, value in sorted(levels) if rising else levels:
        lines.append(f"VI{name}{bit} ICP{bit}{name} 0 {level(value)}")
    for bit, value in ngspice.bit_levels(select, 2, vdd).items():
        lines.append(f"VS{name}{bit} SEL{bit}{name} 0 {level(value)}")
    codes = " ".join(f"ICP{bit}{name}" for bit in range(5, -1, -1))
    lines += [
        f"X{name} {supply} 0 VBG EN{name} {codes} SEL1{name} SEL0{name} IBL{name} VBP{name} VBN{name} VPRE{name} bias",
        f"VL{name} IBL{name} IBLD{name} 0",
        f"NL{name} IBLD{name} IBLD{name} 0 0 nmos_lvt l=40n nfin=2",
    ]
    return lines


def supplies(settings):
    return [f"VDD VDD 0 {settings['vdd']:g}",
            f"VBGS VBGS 0 {settings['vbg']:g}",
            f"RBG VBGS VBG {VBG_OHMS:g}"]


def ring_instance(name, band, vdd, vctrl="VCTRL"):
    """a ring with its divide-by-two and the buffer load, as the ring bench loads it"""
    lines = [f"VB{name}{bit} BAND{bit}{name} 0 {level:g}" for bit, level in ngspice.bit_levels(band, 5, vdd).items()]
    codes = " ".join(f"BAND{bit}{name}" for bit in range(4, -1, -1))
    lines += [
        f"XR{name} VRING 0 {vctrl} {codes} CKP{name} CKN{name} ring",
        f"XD{name} VRING 0 CKP{name} CKN{name} I{name} IB{name} Q{name} QB{name} div2",
    ]
    lines += [f"CL{node}{name} {node}{name} 0 {{{PHASE_LOAD_FF:g}f*cscale}}" for node in ("I", "IB", "Q", "QB")]
    return lines


def ring_load(band, vdd):
    """the ring's three stages on VCTRL, cut open and held still, as the filter's load

    A running ring on VCTRL triples the run time; held still it keeps its gate load
    and drops only its kickback at the ring frequency, far above the reference.
    """
    lines = [f"VBL{bit} BANDL{bit} 0 {level:g}" for bit, level in ngspice.bit_levels(band, 5, vdd).items()]
    codes = " ".join(f"BANDL{bit}" for bit in range(4, -1, -1))
    lines.append(f"XS1 VRING 0 VCTRL {codes} VRING 0 SP1 SN1 ring_stage")
    lines.append(f"XS2 VRING 0 VCTRL {codes} SP1 SN1 SP2 SN2 ring_stage")
    lines.append(f"XS3 VRING 0 VCTRL {codes} SP2 SN2 SP3 SN3 ring_stage")
    return lines


def ring_start(name):
    return (f"v(CKP{name})={VRING:g} v(CKN{name})=0 v(I{name})={VRING:g} v(IB{name})=0 "
            f"v(Q{name})=0 v(QB{name})={VRING:g}")


def operating_run(settings):
    """bias at the three presets, and the up and down currents over the control range"""
    vdd = settings["vdd"]
    lines = [f"* pump operating points at {settings['corner']}", netlist(), ".options rshunt=1e12"]
    lines += supplies(settings)
    lines.append(f"VDDB VDDB 0 {vdd:g}")
    for select in (0, 1, 2):
        lines += bias_instance(f"B{select}", select, vdd, supply="VDDB" if select == PRE_MID else "VDD")
    middle = f"B{PRE_MID}"
    lines += [
        f"VEN CP_EN 0 {vdd:g}",
        f"VHI HI 0 {vdd:g}",
        "VSW SWEEP 0 0.3",
        "VMU SWEEP VCU 0",
        "VMD SWEEP VCD 0",
        "* up on alone, then down on alone",
        f"XCU VDD 0 HI 0 0 HI VBP{middle} VBN{middle} CP_EN VCU cp",
        f"XCD VDD 0 0 HI HI 0 VBP{middle} VBN{middle} CP_EN VCD cp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VSW {SWEEP_LOW:g} {SWEEP_HIGH + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
        "wrdata sweep.txt i(vmu) i(vmd) v(vpreb0) v(vpreb1) v(vpreb2) i(vlb1) i(vddb)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    ngspice.run("\n".join(lines), "pump_operating")
    table = ngspice.read_table(ngspice.workdir() / "sweep.txt")
    sweep = table["v-sweep"]
    up = -table["i(vmu)"]
    down = table["i(vmd)"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("a pump current has the wrong sign: check the steering")
    return {
        "sweep": sweep,
        "up": up,
        "down": down,
        "vpre": [float(np.median(table[f"v(vpreb{select})"])) for select in (0, 1, 2)],
        "iu": float(np.median(table["i(vlb1)"])),
        "bias_power": float(np.median(-table["i(vddb)"])) * vdd,
    }


def code_run(settings):
    """up and down currents at the lowest and highest codes over the control range"""
    vdd = settings["vdd"]
    lines = [f"* pump currents by code at {settings['corner']}", netlist(), ".options rshunt=1e12", ".options itl2=200"]
    lines += supplies(settings)
    lines += [f"VEN CP_EN 0 {vdd:g}", f"VHI HI 0 {vdd:g}", f"VSW SWEEP 0 {SPREAD_START:g}"]
    for code in SPREAD_CODES:
        name = f"C{code}"
        lines += bias_instance(name, PRE_MID, vdd, code=code, rising=True)
        lines += [f"VMU{code} SWEEP VCU{code} 0",
                  f"VMD{code} SWEEP VCD{code} 0",
                  f"XU{code} VDD 0 HI 0 0 HI VBP{name} VBN{name} CP_EN VCU{code} cp",
                  f"XD{code} VDD 0 0 HI HI 0 VBP{name} VBN{name} CP_EN VCD{code} cp"]
    probes = " ".join(f"i(vmu{code}) i(vmd{code})" for code in SPREAD_CODES)
    # two legs from the middle, as the model's pump sweep does
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VSW {SPREAD_START:g} {SPREAD_LOW - SWEEP_STEP / 2:g} {-SWEEP_STEP:g}",
        f"wrdata codes_low.txt {probes}",
        f"dc VSW {SPREAD_START:g} {SPREAD_HIGH + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
        f"wrdata codes_high.txt {probes}",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    ngspice.run("\n".join(lines), "pump_codes")
    low_leg = ngspice.read_table(ngspice.workdir() / "codes_low.txt")
    high_leg = ngspice.read_table(ngspice.workdir() / "codes_high.txt")
    table = {name: np.concatenate([low_leg[name][:0:-1], high_leg[name]]) for name in high_leg}
    low, high = SPREAD_CODES
    sides = {"UP": (-table[f"i(vmu{low})"], -table[f"i(vmu{high})"]),
             "DN": (table[f"i(vmd{low})"], table[f"i(vmd{high})"])}
    for side, (first, second) in sides.items():
        if np.any(first <= 0) or np.any(second <= 0):
            raise MeasurementError(f"a {side} current has the wrong sign: check the steering")
    return table["v-sweep"], sides


def ripple_run(settings):
    """bias, detector, pump and filter in lock, the ring on VCTRL as its load"""
    vdd = settings["vdd"]
    period = 1.0 / F_REF
    high = period / 2 - EDGE
    stop = FIRST_EDGE + PERIODS * period
    clock = f"PULSE(0 {vdd:g} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {period:.4e})"
    lines = [f"* pump ripple in lock at {settings['corner']}", netlist(), ".options rshunt=1e12"]
    lines += supplies(settings)
    lines += bias_instance("B", PRE_MID, vdd)
    lines += [
        f"VREF REFS 0 {clock}",
        f"RREF REFS REF {CLOCK_OHMS:g}",
        f"VDIV DIVS 0 {clock}",
        f"RDIV DIVS DIV {CLOCK_OHMS:g}",
        "XP VDD 0 REF DIV CP_EN UP UPB DN DNB pfd",
        f"VEN CP_EN 0 {vdd:g}",
        "XC VDD 0 UP UPB DN DNB VBPB VBNB CP_EN VCTRL cp",
        f"VPR PRE_EN 0 PWL(0 {vdd:g} {RELEASE:.4e} {vdd:g} {RELEASE + EDGE:.4e} 0)",
        "XF 0 VCTRL VPREB PRE_EN lpf",
        f"VR VRING 0 {VRING:g}",
    ]
    lines += ring_load(LOAD_BAND, vdd)
    lines += [
        "* both clocks low leave the evaluate nodes floating in dc, so they start high with the precharged nodes",
        f".ic v(xp.bu)={vdd:g} v(xp.bd)={vdd:g} v(xp.au)={vdd:g} v(xp.ad)={vdd:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 LOCK_STEP",
        "wrdata ripple.txt v(vctrl) v(up) v(dn) v(ref)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    run_stepped("\n".join(lines), "pump_ripple")
    table = ngspice.read_table(ngspice.workdir() / "ripple.txt")
    start = FIRST_EDGE + (PERIODS - WINDOW) * period - period / 4
    return table, start


def enable_run(settings):
    """DIV runs while the detector is disabled, REF starts later, and CP_EN rises on REF's falling edge"""
    vdd = settings["vdd"]
    period = 1.0 / F_REF
    high = period / 2 - EDGE
    enable = REF_FIRST + EDGE + high
    stop = enable + 1.5 * period
    lines = [f"* pump enable with DIV first at {settings['corner']}", netlist(), ".options rshunt=1e12"]
    lines += supplies(settings)
    lines += bias_instance("B", PRE_MID, vdd)
    lines += [
        f"VREF REFS 0 PULSE(0 {vdd:g} {REF_FIRST:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {period:.4e})",
        f"RREF REFS REF {CLOCK_OHMS:g}",
        f"VDIV DIVS 0 PULSE(0 {vdd:g} {DIV_FIRST + LAG:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {period:.4e})",
        f"RDIV DIVS DIV {CLOCK_OHMS:g}",
        "XP VDD 0 REF DIV CP_EN UP UPB DN DNB pfd",
        # the operating point with the pump disabled does not converge at ss_cold, so CP_EN starts high
        # and falls with PRE_EN, before the first clock edge
        f"VEN CP_EN 0 PWL(0 {vdd:g} {RELEASE:.4e} {vdd:g} {RELEASE + ENABLE_EDGE:.4e} 0 "
        f"{enable:.4e} 0 {enable + ENABLE_EDGE:.4e} {vdd:g})",
        "XC VDD 0 UP UPB DN DNB VBPB VBNB CP_EN VCTRL cp",
        f"VPR PRE_EN 0 PWL(0 {vdd:g} {RELEASE:.4e} {vdd:g} {RELEASE + EDGE:.4e} 0)",
        "XF 0 VCTRL VPREB PRE_EN lpf",
        f"VR VRING 0 {VRING:g}",
    ]
    lines += ring_load(LOAD_BAND, vdd)
    lines += [
        f".ic v(xp.bu)={vdd:g} v(xp.bd)={vdd:g} v(xp.au)={vdd:g} v(xp.ad)={vdd:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 LOCK_STEP",
        "wrdata enable.txt v(vctrl) v(xf.c1n) v(up) v(dn) v(ref) v(div) v(cp_en)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    run_stepped("\n".join(lines), "pump_enable")
    return ngspice.read_table(ngspice.workdir() / "enable.txt"), enable, stop


def start_run(settings, vctrl):
    """power-up with EN tied to the ramping supply, then the pump enabled with REF and DIV idle"""
    vdd = settings["vdd"]
    lines = [f"* bias start-up and pump enable at {settings['corner']}", netlist(), ".options rshunt=1e12",
             f"VDD VDD 0 PWL(0 0 {RAMP:.4e} {vdd:g})",
             f"VBGS VBGS 0 {settings['vbg']:g}",
             f"RBG VBGS VBG {VBG_OHMS:g}"]
    lines += bias_instance("B", PRE_MID, vdd, ramp=RAMP)
    lines += [
        "VREF REFS 0 0",
        f"RREF REFS REF {CLOCK_OHMS:g}",
        "VDIV DIVS 0 0",
        f"RDIV DIVS DIV {CLOCK_OHMS:g}",
        "XP VDD 0 REF DIV CP_EN UP UPB DN DNB pfd",
        f"VEN CP_EN 0 PWL(0 0 {ENABLE:.4e} 0 {ENABLE + ENABLE_EDGE:.4e} {vdd:g})",
        "XC VDD 0 UP UPB DN DNB VBPB VBNB CP_EN VCTRL cp",
        "VPR PRE_EN 0 0",
        "XF 0 VCTRL VPREB PRE_EN lpf",
        f".ic v(vctrl)={vctrl:.5f} v(xf.c1n)={vctrl:.5f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {START_STOP:.4e} 0 2p uic",
        "wrdata start.txt i(vlb) v(vctrl) v(vbpb) v(vbnb) v(vpreb)",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    ngspice.run("\n".join(lines), "pump_start")
    return ngspice.read_table(ngspice.workdir() / "start.txt")


def ring_run(settings, vctrl, name):
    """every sampled band at one control level, frequency from the divide-by-two's clock"""
    vdd = settings["vdd"]
    lines = [f"* ring gain at {vctrl:.4f} V, {settings['corner']}", netlist()]
    lines += [f"VR VRING 0 {VRING:g}", f"VC VCTRL 0 {vctrl:.5f}"]
    for band in KVCO_BANDS:
        lines += ring_instance(f"K{band}", band, vdd)
    lines.append(".ic " + " ".join(ring_start(f"K{band}") for band in KVCO_BANDS))
    probes = " ".join(f"v(ckpk{band}) v(cknk{band})" for band in KVCO_BANDS)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {KVCO_RUN:.4e} 0 {KVCO_STEP} uic",
        f"wrdata {name}.txt {probes}",
        "echo DONE",
        ".endc",
        ".end",
        "",
    ]
    ngspice.run("\n".join(lines), name)
    table = ngspice.read_table(ngspice.workdir() / f"{name}.txt")
    result = []
    for band in KVCO_BANDS:
        result.append(measure.ring_frequency(table["time"], table[f"v(ckpk{band})"],
                                             table[f"v(cknk{band})"], KVCO_SETTLE))
    return np.array(result)


def main():
    settings = ngspice.corner()
    operating = operating_run(settings)
    spread_grid, sides = code_run(settings)
    low_code, high_code = SPREAD_CODES
    spread_side, spread = measure.worst_unit_spread(spread_grid, sides, low_code, high_code, SPREAD_LOW, SPREAD_HIGH)
    vpre_lo, vpre_mid, vpre_hi = operating["vpre"]

    started = start_run(settings, vpre_mid)
    # the ramp starts at zero and the first sample a few fs later
    bias_start = measure.settling_time(started["time"], started["i(vlb)"], operating["iu"], SETTLE,
                                       started["time"][0])
    enable_step = measure.enable_step(started["time"], started["v(vctrl)"], ENABLE, STEP_BEFORE, STEP_AFTER)

    enabled, enable, enable_stop = enable_run(settings)
    # the first comparison after the enable must give UP, since DIV lags by less than half a period
    enable_ok, enable_move = measure.first_correction(enabled["time"], enabled["v(xf.c1n)"], enable,
                                                      enable_stop, +1, CORRECTION_FLOOR)
    vctrl_move = float(np.interp(enable_stop, enabled["time"], enabled["v(vctrl)"])
                       - np.interp(enable, enabled["time"], enabled["v(vctrl)"]))

    table, start = ripple_run(settings)
    time, vctrl = table["time"], table["v(vctrl)"]
    period = 1.0 / F_REF
    grid, level = measure.window(time, vctrl, start, period, WINDOW)
    lock = float(np.mean(level))
    ripple = measure.harmonic_amplitude(time, vctrl, F_REF, start, WINDOW)
    drift = measure.period_difference(time, vctrl, period, start, WINDOW)
    if drift > PERIODIC:
        raise MeasurementError(f"the ripple is not periodic: the last two periods differ by {100 * drift:.0f}%")

    # every reference edge in the window must give one pulse on each side
    widths = []
    for node in ("v(up)", "v(dn)"):
        pulses = measure.pulse_widths(time, table[node], settings["vdd"] / 2, start, start + WINDOW * period)
        if pulses.size != WINDOW:
            raise MeasurementError(f"{node} gave {pulses.size} pulses for {WINDOW} reference edges")
        widths.append(float(np.mean(pulses)))

    low = ring_run(settings, lock - KVCO_HALF, "pump_ring_low")
    high = ring_run(settings, lock + KVCO_HALF, "pump_ring_high")
    gains = measure.kvco(low, high, lock - KVCO_HALF, lock + KVCO_HALF)
    centre = 0.5 * (low + high)
    gain, inside, bracketed = measure.largest_gain(gains, centre, CARRIER_LOW, CARRIER_HIGH)

    sweep, up, down = operating["sweep"], operating["up"], operating["down"]
    mismatch = measure.worst_mismatch_pct(sweep, up, down, SWEEP_LOW, SWEEP_HIGH)
    icp = 0.5 * (np.interp(lock, sweep, up) + np.interp(lock, sweep, down))

    print(f"pump at {settings['corner']}: code {CODE}, lock VCTRL {lock:.4f} V, "
          f"window of {WINDOW} reference periods from {start * 1e9:.2f} ns")
    for index, band in enumerate(KVCO_BANDS):
        mark = "inside the carrier range" if index in inside else ""
        print(f"  band {band:02d}: {centre[index] / 1e9:.3f} GHz, gain {gains[index] / 1e9:.3f} GHz/V {mark}")
    figures = {
        "spur_dbc": measure.spur_dbc(gain, ripple, F_REF),
        "kvco_used_ghz_per_v": gain / 1e9,
        "up_dn_mismatch_pct": mismatch,
        "icp_ua": icp * 1e6,
        "iu_spread_pct": spread,
        "reset_pulse_ps": max(widths) * 1e12,
        "iu_ua": operating["iu"] * 1e6,
        "vpre_lo": vpre_lo,
        "vpre_mid": vpre_mid,
        "vpre_hi": vpre_hi,
        "bias_power_mw": operating["bias_power"] * 1e3,
        "bias_start_ns": bias_start * 1e9,
        "cp_enable_step_mv": abs(enable_step) * 1e3,
        "enable_sign_ok": enable_ok,
        "enable_c1_move_mv": enable_move * 1e3,
        "enable_vctrl_move_mv": vctrl_move * 1e3,
    }
    if not bracketed:
        print(f"  note: the bands span {centre.min() / 1e9:.3f} to {centre.max() / 1e9:.3f} GHz at the lock "
              f"level, short of {CARRIER_LOW / 1e9:.1f} to {CARRIER_HIGH / 1e9:.1f} GHz; the nearest bands stand in")
    print(f"  gain at the carriers: largest of the bands inside and of the gain interpolated at "
          f"{CARRIER_LOW / 1e9:.1f} and {CARRIER_HIGH / 1e9:.1f} GHz")
    print(f"  current per unit, code {high_code} against {low_code}, worst on {spread_side} "
          f"from {SPREAD_LOW:g} to {SPREAD_HIGH:g} V")
    print(f"  ripple at the reference: {ripple * 1e3:.3f} mV, period difference {100 * drift:.1f}%")
    print(f"  start-up: IBL within {100 * SETTLE:g}% of {operating['iu'] * 1e6:.3f} uA from the start of a "
          f"{RAMP * 1e9:g} ns supply ramp; VCTRL moves {enable_step * 1e3:+.3f} mV on CP_EN at {ENABLE * 1e9:g} ns")
    print(f"  enable with DIV first: DIV lags REF by {LAG * 1e12:g} ps, CP_EN rises at {enable * 1e9:.3f} ns, "
          f"C1 and VCTRL read {(enable_stop - enable) * 1e9:.1f} ns later")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu time: {ngspice.cpu_seconds():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)

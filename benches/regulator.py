import sys

import numpy as np

import ngspice
import regulator_measure as measure
import waveform
from ngspice import ROOT, SimulationError
from regulator_measure import MeasurementError

RIPPLE = 5e-3
TONES = [(1e6, "1mhz"), (10e6, "10mhz"), (30e6, "30mhz"), (100e6, "100mhz")]
WINDOW = 1e-6
SETTLE = 40e-9
SAMPLE = 5e-12
VBG_SOURCE = "2k"
VBG_NOISE = 100e-9

# the 1 us transient takes about an hour with the ring and the bias cell at a 3 ps step;
# the rejection is read at 1 to 100 MHz, far below the ring's edges
STEP = 3e-12
TIMEOUT = 4 * 3600

# ring near 3.5 GHz with VCTRL preset to VPRE_MID
BAND = 20
BAND_STEP = 28
ICP_CODE = 24
PRE_SEL = 1

# the operating point with the ring and the bias fails at ss_cold with the default gmin of 1e-12 S
GMIN = ".options gmin=1e-10"

# start-up and load step
EN_RISE = 5e-9
STEP_AT = 250e-9
STEP_STOP = 290e-9


def pass_current():
    device = ngspice.pass_device(open(ngspice.environment("SIGNOFF_NETLIST")).read())
    return f"@n.xldo.{device}[ids]"


def levels():
    names = ["ring"]
    if (ROOT / "spice" / "div2.spice").is_file():
        names.append("div2")
    return names


def fixture(settings, enable, band_source, vbg_noisy=True):
    """ldo with its bias, VBG through its source resistance, and the control bits"""
    noisy = "" if vbg_noisy else " noisy=0"
    lines = [f"Vbg vbgs 0 dc {{vbg}} ac 1",
             f"Rbg vbgs vbg {VBG_SOURCE}{noisy}",
             f"Ven ens 0 {enable}",
             "Ren ens en 500",
             "Vsupply vdd vdd_ldo 0",
             "Vibl ibl_bias ibl 0",
             "Vout vring_ldo vring 0",
             "xldo vdd_ldo 0 vbg en ibl vring_ldo ldo",
             "xbias vdd 0 vbg en icp5 icp4 icp3 icp2 icp1 icp0 pre_sel1 pre_sel0 ibl_bias vbp vbn vpre bias",
             "* pump mirror gates stand in for the charge pump",
             "Cvbp vbp vdd {5f*cscale}",
             "Cvbn vbn 0 {5f*cscale}"]
    for index, bit in zip(range(5, -1, -1), ngspice.bits(ICP_CODE, 6)):
        lines.append(f"Vicp{index} icp{index} 0 {bit * settings['vdd']}")
    for index, bit in zip(range(1, -1, -1), ngspice.bits(PRE_SEL, 2)):
        lines.append(f"Vpre{index} pre_sel{index} 0 {bit * settings['vdd']}")
    lines += band_source
    for net in ("vbg", "en", "ibl", "ibl_bias", "vring_ldo", "vdd_ldo"):
        lines.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")
    return lines


def ring_load(with_div2, kick):
    # the balanced ring can sit at its operating point, so a 0.5 fC kick on CKP starts it
    # (an .ic on CKP and CKN instead breaks the operating point at ss_cold)
    lines = [f"Vkick kick 0 pwl(0 0 {kick} 0 {kick + 10e-12} 0.5)",
             "Ckick kick ckp 1f",
             "Vpre_en pre_en 0 {vdd}",
             "xlpf 0 vctrl vpre pre_en lpf",
             "xring vring 0 vctrl band4 band3 band2 band1 band0 ckp ckn ring",
             "Cw_vctrl vctrl 0 {cwire*cscale}",
             "Cw_ckp ckp 0 {cwire*cscale}",
             "Cw_ckn ckn 0 {cwire*cscale}"]
    if with_div2:
        lines.append("xdiv2 vring 0 ckp ckn i ib q qb div2")
        # each phase drives two level-restoring buffer inputs and a divider clock input
        for net in ("i", "ib", "q", "qb"):
            lines.append(f"Cload_{net} {net} 0 {{1.5f*cscale}}")
    return lines


def static_band(settings, code):
    return [f"Vband{index} band{index} 0 {bit * settings['vdd']}"
            for index, bit in zip(range(4, -1, -1), ngspice.bits(code, 5))]


def stepped_band(settings, first, second):
    lines = []
    for index, a, b in zip(range(4, -1, -1), ngspice.bits(first, 5), ngspice.bits(second, 5)):
        low, high = a * settings["vdd"], b * settings["vdd"]
        lines.append(f"Vband{index} bands{index} 0 pwl(0 {low} {STEP_AT} {low} {STEP_AT + 50e-12} {high})")
        lines.append(f"Rband{index} bands{index} band{index} 500")
    return lines


def deck(title, body, control):
    return "\n".join([title, ngspice.preamble(levels()), *body, GMIN, ".control", "set num_threads=1",
                      *control, "echo DONE", ".endc", ".end", ""])


def startup_and_step(settings, folder):
    """power-up from zero with EN low, then EN, then a band step; no operating point, which fails at
    ss_cold with the ring unpowered"""
    enable = f"pwl(0 0 {EN_RISE} 0 {EN_RISE + 50e-12} {settings['vdd']})"
    body = [f"Vdd vdd 0 {{vdd}}",
            *fixture(settings, enable, stepped_band(settings, BAND, BAND_STEP)),
            *ring_load("div2" in levels(), STEP_AT - 30e-9)]
    control = ["save v(vring) v(en) v(ckp)",
               f"tran {SAMPLE} {STEP_STOP} 0 {STEP} uic",
               "linearize v(vring) v(en) v(ckp)",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata startup.txt v(vring) v(en) v(ckp)"]
    ngspice.run(deck("regulator start-up and ring load step", body, control), "startup", folder,
                timeout=TIMEOUT)
    table = ngspice.read_table(folder / "startup.txt")
    return table


def rejection_run(settings, folder):
    """one transient with every tone on VDD at once; each tone fills whole periods of the window

    it starts from zero with uic, because the operating point with the ring and the bias start-up
    comparator does not converge at ss_cold; the window begins after SETTLE
    """
    body = []
    node = "0"
    for index, (frequency, label) in enumerate(TONES):
        top = "vdd" if index == len(TONES) - 1 else f"vdd_{label}"
        offset = "{vdd}" if index == 0 else "0"
        body.append(f"Vdd_{label} {top} {node} dc {offset} sin({offset} {RIPPLE} {frequency:g} 0 0 0)")
        node = top
    body += [*fixture(settings, "{vdd}", static_band(settings, BAND)),
             *ring_load("div2" in levels(), 0.1e-9),
             # the VBG filter would start from zero under uic and hold VRING low for microseconds
             ".ic v(xldo.vbgf)={vbg}"]
    vectors = f"v(vdd) v(vring) v(ckp) i(vsupply) i(vibl) i(vout) {pass_current()}"
    control = [f"save v(vdd) v(vring) v(ckp) vsupply#branch vibl#branch vout#branch {pass_current()}",
               f"tran {SAMPLE} {SETTLE + WINDOW:.6g} 0 {STEP} uic",
               f"linearize {vectors}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata tones.txt {vectors}"]
    ngspice.run(deck("regulator supply rejection with the ring as its load", body, control),
                "rejection", folder, timeout=TIMEOUT)
    return ngspice.read_table(folder / "tones.txt")


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise SimulationError(f"waveform has none of {', '.join(names)}: {', '.join(sorted(table))}")


def noise_run(settings, folder, load_ohm):
    body = [f"Vdd vdd 0 {{vdd}}",
            *fixture(settings, "{vdd}", static_band(settings, BAND), vbg_noisy=False),
            "* the ring as its small-signal equivalent, its mean voltage over its mean current",
            f"Rring vring 0 {load_ohm:.6g}",
            "Cw_vring vring 0 {cwire*cscale}",
            GMIN,
            ".options sparse"]
    control = ["noise v(vring) vbg dec 20 100k 100Meg",
               "setplot noise1",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata noise.txt onoise_spectrum inoise_spectrum"]
    text = "\n".join(["regulator output noise", f".include {ngspice.environment('SIGNOFF_HEADER')}",
                      f".include {ngspice.environment('SIGNOFF_NETLIST')}", *body, ".control",
                      "set num_threads=1", *control, "echo DONE", ".endc", ".end", ""])
    ngspice.run(text, "noise", folder)
    return ngspice.read_table(folder / "noise.txt")


class Figures(dict):
    """figures, each printed as soon as it is made so that a late failure keeps the early ones"""

    def __setitem__(self, name, value):
        super().__setitem__(name, float(value))
        print(f"{name} = {float(value):.6g}", flush=True)


def figures(settings, folder):
    results = Figures()

    table = rejection_run(settings, folder)
    t = table["time"]
    vdd = column(table, "v(vdd)", "vdd")
    vring = column(table, "v(vring)", "vring")
    for frequency, label in TONES:
        start, stop = measure.whole_periods(t, frequency, round(WINDOW * frequency))
        supply = measure.amplitude(t, vdd, frequency, start, stop)
        rail = measure.amplitude(t, vring, frequency, start, stop)
        results[f"rejection_{label}_db"] = measure.rejection_db(supply, rail)

    start, stop = measure.whole_periods(t, 1 / WINDOW, 1)
    supply_current = column(table, "i(vsupply)", "vsupply#branch")
    bias_current = column(table, "i(vibl)", "vibl#branch")
    load_current = column(table, "i(vout)", "vout#branch")
    pass_ids = -column(table, pass_current())
    results["vring_v"] = measure.window_mean(t, vring, start, stop)
    results["vring_min_v"] = measure.window_min(t, vring, start, stop)
    results["vring_load_ma"] = measure.window_mean(t, load_current, start, stop) * 1e3
    quiescent = supply_current + bias_current - load_current
    results["ldo_quiescent_ua"] = measure.window_mean(t, quiescent, start, stop) * 1e6
    results["pass_share_mw"] = measure.window_mean(t, (vdd - vring) * pass_ids, start, stop) * 1e3
    inside = t >= start
    ckp = column(table, "v(ckp)", "ckp")
    results["ring_ghz"] = waveform.frequency(t[inside], ckp[inside], results["vring_v"] / 2) / 1e9

    load_ohm = results["vring_v"] / (results["vring_load_ma"] * 1e-3)
    results["ring_load_ohm"] = load_ohm
    noise = noise_run(settings, folder, load_ohm)
    frequency = noise["frequency"]
    own = column(noise, "onoise_spectrum")
    gain = own / column(noise, "inoise_spectrum")
    total = measure.total_noise(own, gain, VBG_NOISE)
    for at, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        results[f"vring_noise_nv_rthz_{label}"] = measure.log_interpolate(frequency, total, at) * 1e9
    results["vring_noise_no_vbg_nv_rthz_10mhz"] = measure.log_interpolate(frequency, own, 10e6) * 1e9
    results["vbg_gain_10mhz"] = measure.log_interpolate(frequency, gain, 10e6)

    startup = startup_and_step(settings, folder)
    t = startup["time"]
    rail = column(startup, "v(vring)", "vring")
    target = measure.window_mean(t, rail, STEP_AT - 10e-9, STEP_AT)
    outside = np.nonzero(np.abs(rail[t < STEP_AT] - target) > 0.03 * target)[0]
    if outside.size == 0 or t[outside[-1]] <= EN_RISE:
        raise MeasurementError("VRING never moved after EN rose")
    results["startup_ns"] = (t[outside[-1]] - EN_RISE) * 1e9
    results["startup_peak_v"] = float(np.max(rail[(t > EN_RISE) & (t < STEP_AT)]))
    ckp = column(startup, "v(ckp)", "ckp")
    before = (t > STEP_AT - 15e-9) & (t < STEP_AT)
    after = t > STEP_STOP - 15e-9
    results["startup_ring_ghz"] = waveform.frequency(t[before], ckp[before], target / 2) / 1e9
    results["stepped_ring_ghz"] = waveform.frequency(t[after], ckp[after], target / 2) / 1e9
    results["step_min_v"] = measure.window_min(t, rail, STEP_AT, STEP_STOP)
    results["step_max_v"] = float(np.max(rail[t >= STEP_AT]))
    return results


def main():
    settings = ngspice.corner()
    folder = ngspice.workdir()
    try:
        figures(settings, folder)
    except (SimulationError, MeasurementError, waveform.MeasurementError) as exc:
        print(f"regulator bench failed at {settings['corner']}: {exc}", file=sys.stderr)
        return 1
    print(f"assumed VBG noise {VBG_NOISE * 1e9:g} nV/rtHz, figures from the schematic", file=sys.stderr)
    print(f"cpu time: {ngspice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

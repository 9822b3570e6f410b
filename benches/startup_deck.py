import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

from wireload import local_nets  # noqa: E402

# each fine stage starts from the coarse one before it by .ic on every net of the fixture, so the
# decks list every net of bias and ldo and must be written again when one is added or renamed
TOP_NETS = ["vbg", "en", "ibl", "iblb", "vbp", "vbn", "vpre", "vring", "iblsense", "iblf"]
INSTANCES = [("xbias", "bias"), ("xldo", "ldo")]

# steps longer than 20 ps across the enable or a supply edge can stop ngspice with a NaN solution
# (doc/failures/startup-vbg-timestep.md), so only the quiet stretches run at 2 ns
FINE = "20p"
# the enable runs at 10 ps, because 20 ps stopped there at ff_cold once the ldo had its slew
# detector (doc/failures/startup-enable-step-ff-cold.md)
ENABLE = "10p"
COARSE = "2n"
SLOW_STEP = "2n"
WINDOW = 450e-9
# the fine stage ends 80 ns after the reference, six times the longest settling at any corner, and
# the window's remaining 370 ns runs on at 2 ns with the supplies held, where nothing switches
EDGE_SPAN = 80e-9

TEMPLATE = """\
{title}, with the ring as its measured current
* written by benches/startup_deck.py from the bias and ldo netlists, so edit that script and not this deck
.include $ROOT/spice/ring.spice
.include $ROOT/spice/div2.spice

.param stage=0
.param ring_i1=0 ring_i2=0 ring_i3=0 ring_i4=0 ring_i5=0 ring_i6=0 ring_i7=0 ring_i8=0 ring_i9=0
{join_params}

.if (stage == 0)

* ring and divide-by-two on a falling staircase rail, VCTRL at VPRE_MID
Vddm vddm 0 pwl(0 0 1n {{vdd}})
Vbgm vbgm 0 pwl(0 0 1n {{vbg}})
Vlom lom 0 0
Xbiasm vddm 0 vbgm vddm lom vddm vddm lom lom lom lom vddm iblm vbpm vbnm vprem bias
Rblm iblm 0 {{50k*rscale}}
Xringm vringm 0 vprem vddm lom vddm lom lom ckpm cknm ring
Xdivm vringm 0 ckpm cknm im ibm qm qbm div2
Vringm vringm 0 pwl(0 0 1n 0.6 12n 0.6 12.05n 0.55 16n 0.55 16.05n 0.5 20n 0.5 20.05n 0.45 24n 0.45
+ 24.05n 0.4 28n 0.4 28.05n 0.35 32n 0.35 32.05n 0.3 36n 0.3 36.05n 0.25 40n 0.25 40.05n 0.2)
Vkickm kickm 0 pwl(0 0 2n 0 2.01n 0.5)
Ckickm kickm ckpm 1f
Cvbpm vbpm vddm {{5f*cscale}}
Cvbnm vbnm 0 {{5f*cscale}}
Cw_ckpm ckpm 0 {{cwire*cscale}}
Cw_cknm cknm 0 {{cwire*cscale}}
Cload_im im 0 {{1.5f*cscale}}
Cload_ibm ibm 0 {{1.5f*cscale}}
Cload_qm qm 0 {{1.5f*cscale}}
Cload_qbm qbm 0 {{1.5f*cscale}}

.else

* supply, reference and enable of each stage
.if (stage == 1)
Vdd vdd 0 pwl(0 0 1u {{vdd}})
Vbgs vbgs 0 pwl(0 0 1u {{vbg}})
Vens ens 0 0
.elseif (stage == 2)
Vdd vdd 0 {{vdd}}
Vbgs vbgs 0 {{vbg}}
Vens ens 0 pwl(0 0 20n 0 20.05n {{vdd}})
.elseif (stage == 3)
Vdd vdd 0 pwl(0 0 1u {{vdd}})
Vbgs vbgs 0 pwl(0 0 1u {{vbg}})
Vens ens 0 pwl(0 0 1u {{vdd}})
.elseif (stage == 4)
Vdd vdd 0 {{vdd}}
Vbgs vbgs 0 {{vbg}}
Vens ens 0 {{vdd}}
.elseif (stage == 7)
Vdd vdd 0 pwl(0 0 100u {{vdd}})
Vbgs vbgs 0 pwl(0 0 100u {{vbg}})
Vens ens 0 pwl(0 0 100u {{vdd}})
.elseif (stage == 5)
Vdd vdd 0 pwl(0 {{vdd}} 20n {{vdd}} 30n 0.5)
Vbgs vbgs 0 {{vbg}}
Vens ens 0 pwl(0 {{vdd}} 20n {{vdd}} 30n 0.5)
.else
Vdd vdd 0 pwl(0 0.5 10n 0.5 20n {{vdd}})
Vbgs vbgs 0 {{vbg}}
Vens ens 0 pwl(0 0.5 10n 0.5 20n {{vdd}})
.endif

Rbg vbgs vbg 2k
Ren ens en 500
Vlo lo 0 0
Xbias vdd 0 vbg en lo vdd vdd lo lo lo lo vdd iblb vbp vbn vpre bias
Vibl iblb ibl 0
Xldo vdd 0 vbg en ibl vring ldo

* IBL as 0.1 V a microampere through 1 ns of low-pass, because the current read through Vibl jumps
* by up to 8% at single time points at ff_cold
Hibl iblsense 0 Vibl 1e5
Ribl iblsense iblf 1k
Cibl iblf 0 1p
Cvbp vbp vdd {{5f*cscale}}
Cvbn vbn 0 {{5f*cscale}}
Cw_vbg vbg 0 {{cwire*cscale}}
Cw_en en 0 {{cwire*cscale}}
Cw_ibl ibl 0 {{cwire*cscale}}
Cw_iblb iblb 0 {{cwire*cscale}}
Cw_vring vring 0 {{cwire*cscale}}

* ring and divide-by-two as their measured current, taken as stopped below 0.2 V
Bring vring 0 I=pwl(v(vring), 0, 0, 0.2, {{-ring_i9}}, 0.25, {{-ring_i8}}, 0.3, {{-ring_i7}}, 0.35, {{-ring_i6}},
+ 0.4, {{-ring_i5}}, 0.45, {{-ring_i4}}, 0.5, {{-ring_i3}}, 0.55, {{-ring_i2}}, 0.6, {{-ring_i1}}, 0.8, {{-ring_i1*1.5}})

* state at the end of the coarse stage before
.if (stage == 2 || stage == 4 || stage == 6)
{join_ic}
.endif

.endif

.control
set num_threads=1

* ring current at each rail level, from zero because the operating point of the running ring
* and the bias fails at ff_cold
save i(vringm)
tran 5p 44n 0 5p uic
meas tran ring_i1 avg i(vringm) from=9n to=12n
meas tran ring_i2 avg i(vringm) from=13n to=16n
meas tran ring_i3 avg i(vringm) from=17n to=20n
meas tran ring_i4 avg i(vringm) from=21n to=24n
meas tran ring_i5 avg i(vringm) from=25n to=28n
meas tran ring_i6 avg i(vringm) from=29n to=32n
meas tran ring_i7 avg i(vringm) from=33n to=36n
meas tran ring_i8 avg i(vringm) from=37n to=40n
meas tran ring_i9 avg i(vringm) from=41n to=44n
{ring_alter}
let ring_ma = -1e3 * ring_i2
echo ring_ma = $&ring_ma
rusage time

{cases}rusage
.endc
.end
"""

CASES = """\
* case c: dip of the supply to 0.5 V while enabled, from the steady state
delete all
alterparam stage = 5
reset
save all
tran 1n 1.02u 0 {coarse}
let steady_vring = v(vring)[0]
set steady_vring = $&steady_vring
meas tran c_vring_dip min v(vring) from=30n to=1.02u
{join_alter}
delete all
alterparam stage = 6
reset
save all
tran 1p {edge_c} 0 {fine}
{tail}
{settle_c}
rusage time

* case a: supply ramp with EN low, then EN
delete all
alterparam stage = 1
reset
save all
tran 1n 1.05u 0 {coarse}
meas tran a_vring_before max v(vring) from=0 to=1.05u
{join_alter}
delete all
alterparam stage = 2
reset
save all
tran 1p {edge_a} 0 {enable}
{tail}
{settle_a}
rusage time

* case b: supply ramp with EN high
delete all
alterparam stage = 3
reset
save all
tran 1n 1u 0 {coarse}
{join_alter}
delete all
alterparam stage = 4
reset
save all
tran 1p {edge_b} 0 {fine}
{tail}
{settle_b}
"""

SLOW = """\
* supply ramp of 100 us with EN high
delete all
alterparam stage = 5
reset
save v(vring) v(iblf)
tran 1n 10n 0 {coarse}
let steady_vring = v(vring)[0]
set steady_vring = $&steady_vring
delete all
alterparam stage = 7
reset
save all
tran 10n 100u 0 {slow}
{join_alter}
delete all
alterparam stage = 4
reset
save all
tran 1p {edge_b} 0 {fine}
{tail}
{settle_s}
"""

# the rest of the window from the state at the end of the fine stage, with the supplies held
TAIL = """\
set edge_plot = $curplot
{join_alter}
delete all
alterparam stage = 4
reset
save v(vring) v(iblf)
tran 1n {tail} 0 {coarse}"""

# the tail's first two points are forced out of the band, so a last crossing after its third point
# means that VRING or IBL left the band in the tail, and otherwise the fine stage's crossing counts
SETTLE = """\
let final_to = time[length(time) - 1]
let final_from = final_to - 20n
meas tran ibl_final avg v(iblf) from=$&final_from to=$&final_to
set ibl_final = $&ibl_final
let vring_error = abs(v(vring) / $steady_vring - 1)
let ibl_error = abs(v(iblf) / ibl_final - 1)
let vring_error[0] = 1
let vring_error[1] = 1
let ibl_error[0] = 1
let ibl_error[1] = 1
let vring_error[length(time) - 1] = 0
let ibl_error[length(time) - 1] = 0
meas tran vring_tail when vring_error=0.01 cross=last
meas tran ibl_tail when ibl_error=0.01 cross=last
let tail_in = (vring_tail + ibl_tail + abs(vring_tail - ibl_tail)) / 2
let tail_late = tail_in ge time[2]
set tail_in = $&tail_in
set tail_late = $&tail_late
let {case}_vring = v(vring)[length(time) - 1]
set {case}_vring = $&{case}_vring
setplot $edge_plot
let reference = {reference}
let after = time gt reference
let vring_error = abs(v(vring) / $steady_vring - 1) * after + 1 - after
let ibl_error = abs(v(iblf) / $ibl_final - 1) * after + 1 - after
let vring_error[0] = 1
let vring_error[1] = 1
let ibl_error[0] = 1
let ibl_error[1] = 1
let vring_error[length(time) - 1] = 0
let ibl_error[length(time) - 1] = 0
meas tran vring_in when vring_error=0.01 cross=last
meas tran ibl_in when ibl_error=0.01 cross=last
let edge_in = (vring_in + ibl_in + abs(vring_in - ibl_in)) / 2
let edge_end = time[length(time) - 1]
let settle = $tail_late * (edge_end + $tail_in) + (1 - $tail_late) * edge_in - reference
let {case}_time_ns = floor(1e12 * (settle + abs(settle)) / 2 + 0.5) / 1e3
echo {case}_time_ns = $&{case}_time_ns
echo {case}_vring = ${case}_vring"""


def nets():
    names = list(TOP_NETS)
    for instance, cell in INSTANCES:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        lines = path.read_text().splitlines()
        header = next(line for line in lines if line.lower().startswith(".subckt"))
        ports = header.split()[2:]
        body = [line for line in lines if not line.startswith("Cw_")]
        names += [f"{instance}.{net.lower()}" for net in local_nets(body, ports)]
    return names


def nanoseconds(seconds):
    return f"{seconds * 1e9:g}n"


def deck(names, slow=False):
    join_params = "\n".join(f".param join{index}=0" for index in range(len(names)))
    join_ic = "\n".join(f".ic v({name})={{join{index}}}" for index, name in enumerate(names))
    join_alter = "let last = length(time) - 1\n" + "\n".join(
        f"let join{index} = v({name})[last]\nalterparam join{index} = $&join{index}"
        for index, name in enumerate(names))
    ring_alter = "\n".join(f"alterparam ring_i{index} = $&ring_i{index}" for index in range(1, 10))
    tail = TAIL.format(join_alter=join_alter, tail=nanoseconds(WINDOW - EDGE_SPAN), coarse=COARSE)
    steps = dict(fine=FINE, enable=ENABLE, coarse=COARSE, slow=SLOW_STEP, join_alter=join_alter, tail=tail,
                 edge_a=nanoseconds(20e-9 + EDGE_SPAN), edge_b=nanoseconds(EDGE_SPAN),
                 edge_c=nanoseconds(20e-9 + EDGE_SPAN),
                 settle_a=SETTLE.format(case="a", reference="20n"),
                 settle_b=SETTLE.format(case="b", reference="0"),
                 settle_c=SETTLE.format(case="c", reference="20n"),
                 settle_s=SETTLE.format(case="slow", reference="0"))
    cases = (SLOW if slow else CASES).format(**steps)
    title = "bias and regulator start-up from a 100 us supply ramp" if slow else \
        "bias and regulator start-up in the power-up order"
    return TEMPLATE.format(title=title, join_params=join_params, join_ic=join_ic,
                           ring_alter=ring_alter, cases=cases)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", action="store_true", help="the 100 us ramp with EN high")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).write_text(deck(nets(), args.slow))


if __name__ == "__main__":
    main()

ddet duty detector: comparator offset, trim step and threshold against 2 GHz clocks of known duty, and the corrector's added power
.include $ROOT/spice/ddet.spice

* clocks, then a slow ramp on CKI, each part its own transient
.param duty=0.5 period=500p rise=30p fall=30p rdrv=1.5k cload=20f shift=50p
.param width={duty*period-(rise+fall)/2}
.param settle=60n tsel1={settle+shift} tsel2={tsel1+60n} tsel3={tsel2+60n} tclocks={tsel3+60n}
.param tref=1.1n edge=20p
.param rate=40e3 tau={90.3n*rscale*cscale} tfirst={80.3n*rscale*cscale} tturn=1000n
.param w1={400n+tau} w2={550n+tau} w3={700n+tau} w3end={850n+tau}
.param w4={tturn+300n+tau} w4end={tturn+450n+tau} z2={w4end+12n} toff={w4end+24n} tend={w4end+54n}
.param lead=12n t1={4n*floor((w1-lead)/4n)} t2={4n*floor((w4-lead)/4n)}
.param low={vdd/2-25m} high={vdd/2+15m}
.param scale={vdd/(rscale*cscale)}

* part 0 a short run for the kickback, 1 the clocks, 2 the rising ramp, 3 the falling ramp with zero
* and en low, 4 the power run, 5 the divider's halves unequal; the control section swaps them by
* alterparam and reset, so no transient carries another's devices
.param part=0
.param kickclocks=0 kickramp=0 kickref=0 tapdc={vdd/2}

.if (part == 0)

* every input at vdd/2 and REF running, as on the clocks at code 48
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref REF 0 PULSE(0 {vdd} {tref} {edge} {edge} {2n-edge} 4n)
Vdi di 0 {vdd/2}
Rdi di CKI {rdrv}
Cli CKI 0 {cload}
Vdib dib 0 {vdd/2}
Rdib dib CKIB {rdrv}
Clib CKIB 0 {cload}
Vdq dq 0 {vdd/2}
Rdq dq CKQ {rdrv}
Clq CKQ 0 {cload}
Vdqb dqb 0 {vdd/2}
Rdqb dqb CKQB {rdrv}
Clqb CKQB 0 {cload}
Vsel1 SEL1 0 0
Vsel0 SEL0 0 0
Vt6 TRIM6 0 0
Vt5 TRIM5 0 {vdd}
Vt4 TRIM4 0 {vdd}
Vchop CHOP 0 0
Vzero ZERO 0 0

.elseif (part == 1)

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref REF 0 PULSE(0 {vdd} {tref+shift} {edge} {edge} {2n-edge} 4n)

* one lvlup output each through the driver into 20 fF, periodic from the start
Vpi pi 0 PULSE(0 {vdd} {shift} {rise} {fall} {width} {period})
Rdi pi CKI {rdrv}
Cli CKI 0 {cload}
Vpib pib 0 PULSE({vdd} 0 {shift} {fall} {rise} {width} {period})
Rdib pib CKIB {rdrv}
Clib CKIB 0 {cload}
Vpq pq 0 PULSE(0 {vdd} {shift+period/4} {rise} {fall} {width} {period})
Rdq pq CKQ {rdrv}
Clq CKQ 0 {cload}
Vpqb pqb 0 PULSE({vdd} 0 {shift+period/4} {fall} {rise} {width} {period})
Rdqb pqb CKQB {rdrv}
Clqb CKQB 0 {cload}

* select each output in turn, trim at code 48, which keeps the latch decisive
Vsel1 SEL1 0 PWL(0 0 {tsel2} 0 {tsel2+edge} {vdd})
Vsel0 SEL0 0 PWL(0 0 {tsel1} 0 {tsel1+edge} {vdd} {tsel2} {vdd} {tsel2+edge} 0 {tsel3} 0 {tsel3+edge} {vdd})
Vt6 TRIM6 0 0
Vt5 TRIM5 0 {vdd}
Vt4 TRIM4 0 {vdd}
Vchop CHOP 0 0
Vzero ZERO 0 0

Rsel1 nsel1 0 {tsel1*1e9}
Rsel2 nsel2 0 {tsel2*1e9}
Rsel3 nsel3 0 {tsel3*1e9}

* the filters start on their periodic ripple at t = 0, the linear network's steady state at 2 GHz
* from benches/ddet_ripple.py; starting them on the mean leaves up to 0.4 mV to settle over 81 ns
.ic v(cki)={vdd*(duty-0.488043)} v(ckib)={vdd*(duty+0.488043)}
.ic v(ckq)={vdd*(duty-0.357081)} v(ckqb)={vdd*(duty+0.357081)}
.ic v(xd.fi1)={duty*vdd-2.07236e-4*scale} v(xd.fib1)={duty*vdd+2.07236e-4*scale}
.ic v(xd.fq1)={duty*vdd+5.79536e-4*scale} v(xd.fqb1)={duty*vdd-5.79536e-4*scale}
.ic v(xd.fi2)={duty*vdd+4.597e-6*scale/(rscale*cscale)+kickclocks}
.ic v(xd.fib2)={duty*vdd-4.597e-6*scale/(rscale*cscale)}
.ic v(xd.fq2)={duty*vdd+2.141e-6*scale/(rscale*cscale)} v(xd.fqb2)={duty*vdd-2.141e-6*scale/(rscale*cscale)}

* the selected filter's second node and the reference's start where the latch's kickback holds
* them just before a REF edge; from the operating point the kickback would take their charge
* from the 1 pF nodes, which recover over about 230 ns on the reference side
.ic v(xd.tap)={tapdc} v(xd.fr2)={tapdc+kickref}

.elseif (part == 2)

* the ramp rises through codes 48, 64 and 80, on the ramp's own time from t1 on
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref REF 0 PULSE(0 {vdd} {tref} {edge} {edge} {2n-edge} 4n)
Vri ri 0 PWL(0 {low+rate*t1} {w3end-t1} {low+rate*w3end})
Vdi di ri 0
Rdi di CKI {rdrv}
Cli CKI 0 {cload}
Vdib dib 0 {vdd/2}
Rdib dib CKIB {rdrv}
Clib CKIB 0 {cload}
Vdq dq 0 {vdd/2}
Rdq dq CKQ {rdrv}
Clq CKQ 0 {cload}
Vdqb dqb 0 {vdd/2}
Rdqb dqb CKQB {rdrv}
Clqb CKQB 0 {cload}
Vsel1 SEL1 0 0
Vsel0 SEL0 0 0
Vt6 TRIM6 0 PWL(0 0 {w2-t1} 0 {w2-t1+edge} {vdd})
Vt5 TRIM5 0 PWL(0 {vdd} {w2-t1} {vdd} {w2-t1+edge} 0)
Vt4 TRIM4 0 PWL(0 {vdd} {w2-t1} {vdd} {w2-t1+edge} 0 {w3-t1} 0 {w3-t1+edge} {vdd})
Vchop CHOP 0 0
Vzero ZERO 0 0

Rw1 nw1 0 {(w1-t1)*1e9}
Rw2 nw2 0 {(w2-t1)*1e9}
Rw3 nw3 0 {(w3-t1)*1e9}
Rw3end nw3end 0 {(w3end-t1)*1e9}

* the filter starts on the ramp, lagging it by its two time constants, with the kickback as above
.ic v(xd.fi1)={low+rate*(t1-tfirst)} v(xd.fi2)={low+rate*(t1-tau)+kickramp}
.ic v(xd.tap)={tapdc} v(xd.fr2)={tapdc+kickref}

.elseif (part == 3)

* the ramp falls through code 64 chopped, then zero at codes 48 and 80, then en low
Vdd VDD 0 {vdd}
Ven EN 0 PWL(0 {vdd} {toff-t2} {vdd} {toff-t2+edge} 0)
Vref REF 0 PULSE(0 {vdd} {tref} {edge} {edge} {2n-edge} 4n)
Vri ri 0 PWL(0 {high-rate*(t2-tturn)} {tend-t2} {high-rate*(tend-tturn)})
Vdi di ri 0
Rdi di CKI {rdrv}
Cli CKI 0 {cload}
Vdib dib 0 {vdd/2}
Rdib dib CKIB {rdrv}
Clib CKIB 0 {cload}
Vdq dq 0 {vdd/2}
Rdq dq CKQ {rdrv}
Clq CKQ 0 {cload}
Vdqb dqb 0 {vdd/2}
Rdqb dqb CKQB {rdrv}
Clqb CKQB 0 {cload}
Vsel1 SEL1 0 0
Vsel0 SEL0 0 0
Vt6 TRIM6 0 PWL(0 {vdd} {w4end-t2} {vdd} {w4end-t2+edge} 0 {z2-t2} 0 {z2-t2+edge} {vdd})
Vt5 TRIM5 0 PWL(0 0 {w4end-t2} 0 {w4end-t2+edge} {vdd} {z2-t2} {vdd} {z2-t2+edge} 0)
Vt4 TRIM4 0 PWL(0 {vdd} {w4-t2} {vdd} {w4-t2+edge} 0 {w4end-t2} 0 {w4end-t2+edge} {vdd})
Vchop CHOP 0 PWL(0 0 {w4-t2} 0 {w4-t2+edge} {vdd} {w4end-t2} {vdd} {w4end-t2+edge} 0)
Vzero ZERO 0 PWL(0 0 {w4end-t2} 0 {w4end-t2+edge} {vdd})

Rw4 nw4 0 {(w4-t2)*1e9}
Rw4end nw4end 0 {(w4end-t2)*1e9}
Rz2 nz2 0 {(z2-t2)*1e9}
Rtoff ntoff 0 {(toff-t2)*1e9}
Rtend ntend 0 {(tend-t2)*1e9}

.ic v(xd.fi1)={high-rate*(t2-tturn-tfirst)} v(xd.fi2)={high-rate*(t2-tturn-tau)+kickramp}
.ic v(xd.tap)={tapdc} v(xd.fr2)={tapdc+kickref}

.elseif (part == 5)

* every input at vdd/2 and REF low, so refs sits on the reference filter with the latch at rest
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref REF 0 0
Vdi CKI 0 {vdd/2}
Vdib CKIB 0 {vdd/2}
Vdq CKQ 0 {vdd/2}
Vdqb CKQB 0 {vdd/2}
Vsel1 SEL1 0 0
Vsel0 SEL0 0 0
Vt6 TRIM6 0 0
Vt5 TRIM5 0 {vdd}
Vt4 TRIM4 0 {vdd}
Vchop CHOP 0 0
Vzero ZERO 0 0
Xd VDD 0 CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 0 0 0 0 EN CMP ddet

.else

* added power: four lvlup against four lvlup_dcc at code 0, 2.0 GHz quadrature from the ring rail
.param vring=0.55 rsource=200
Vring VRING 0 {vring}
Vplain VDDP 0 {vdd}
Vdcc VDDC 0 {vdd}
Vp0 p0 0 PULSE(0 {vring} 100p 25p 25p 225p 500p)
Vp1 p1 0 PULSE(0 {vring} 225p 25p 25p 225p 500p)
* pib and pqb start high, so no buffer sees both inputs low in the operating point
Vp2 p2 0 PULSE({vring} 0 100p 25p 25p 225p 500p)
Vp3 p3 0 PULSE({vring} 0 225p 25p 25p 225p 500p)
Rp0 p0 PI {rsource}
Rp1 p1 PQ {rsource}
Rp2 p2 PIB {rsource}
Rp3 p3 PQB {rsource}
Rc0 p0 CI {rsource}
Rc1 p1 CQ {rsource}
Rc2 p2 CIB {rsource}
Rc3 p3 CQB {rsource}
Xpi VRING VDDP 0 PI PIB OPI lvlup
Xpib VRING VDDP 0 PIB PI OPIB lvlup
Xpq VRING VDDP 0 PQ PQB OPQ lvlup
Xpqb VRING VDDP 0 PQB PQ OPQB lvlup
Xci VRING VDDC 0 CI CIB 0 0 0 0 0 0 OCI lvlup_dcc
Xcib VRING VDDC 0 CIB CI 0 0 0 0 0 0 OCIB lvlup_dcc
Xcq VRING VDDC 0 CQ CQB 0 0 0 0 0 0 OCQ lvlup_dcc
Xcqb VRING VDDC 0 CQB CQ 0 0 0 0 0 0 OCQB lvlup_dcc
Copi OPI 0 20f
Copib OPIB 0 20f
Copq OPQ 0 20f
Copqb OPQB 0 20f
Coci OCI 0 20f
Cocib OCIB 0 20f
Cocq OCQ 0 20f
Cocqb OCQB 0 20f
.endif

.if (part < 4)
Xd VDD 0 CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 0 0 0 0 EN CMP ddet
Ccmp CMP 0 1f
Bdiff diff 0 V = v(xd.sig) - v(xd.refs)
.endif

.control
set num_threads=1
* tiny charges on the latch nodes stall the step without chgtol, and at ss_cold a step
* of 8 ps through a slow near-balanced decision ends in a timestep too small without trtol=1
* the leakage op at ss_cold runs out of the default 100 newton iterations, hence itl1
option chgtol=1e-17 itl4=100 trtol=1 itl1=500

* kickback of the REF edges on the second filter nodes, 1.1 and 1.15 ns before an edge
tran 10p 40n 0 20p
meas tran fi2ramp find v(xd.fi2) at=36n
meas tran fi2clocks find v(xd.fi2) at=35.95n
meas tran fi2mean avg v(xd.fi2) from=34n to=38n
meas tran fr2ramp find v(xd.fr2) at=36n
meas tran fr2mean avg v(xd.fr2) from=34n to=38n
let kickramp = fi2ramp - fi2mean
let kickclocks = fi2clocks - fi2mean
let kickref = fr2ramp - fr2mean
let tapdc = v(xd.tap)[0]
alterparam kickramp = $&kickramp
alterparam kickclocks = $&kickclocks
alterparam kickref = $&kickref
alterparam tapdc = $&tapdc

alterparam part=1
reset
option chgtol=1e-17 itl4=100 trtol=1 itl1=500
let stop = @rsel3[resistance] * 1e-9 + 60n
tran 10p $&stop 0 20p
let tsel1 = @rsel1[resistance] * 1e-9
let tsel2 = @rsel2[resistance] * 1e-9
let tsel3 = @rsel3[resistance] * 1e-9
let tclocks = tsel3 + 60n

let supply = v(vdd)[0]
let half = supply / 2

* sig minus refs just before the last four REF edges while each output is selected
let at = tsel1 - 14.91n
meas tran s0a find v(diff) at=$&at
let at = at + 4n
meas tran s0b find v(diff) at=$&at
let at = at + 4n
meas tran s0c find v(diff) at=$&at
let at = at + 4n
meas tran s0d find v(diff) at=$&at
let at = tsel2 - 14.91n
meas tran s1a find v(diff) at=$&at
let at = at + 4n
meas tran s1b find v(diff) at=$&at
let at = at + 4n
meas tran s1c find v(diff) at=$&at
let at = at + 4n
meas tran s1d find v(diff) at=$&at
let at = tsel3 - 14.91n
meas tran s2a find v(diff) at=$&at
let at = at + 4n
meas tran s2b find v(diff) at=$&at
let at = at + 4n
meas tran s2c find v(diff) at=$&at
let at = at + 4n
meas tran s2d find v(diff) at=$&at
let at = tclocks - 14.91n
meas tran s3a find v(diff) at=$&at
let at = at + 4n
meas tran s3b find v(diff) at=$&at
let at = at + 4n
meas tran s3c find v(diff) at=$&at
let at = at + 4n
meas tran s3d find v(diff) at=$&at
let from = tsel1 - 4n
let to = tsel1 - 3n
meas tran ripple pp v(xd.sig) from=$&from to=$&to

alterparam part=2
reset
option chgtol=1e-17 itl4=100 trtol=1 itl1=500
let stop = @rw3end[resistance] * 1e-9
tran 10p $&stop 0 50p
let half = tran2.half
let w1 = @rw1[resistance] * 1e-9
let w2 = @rw2[resistance] * 1e-9
let w3 = @rw3[resistance] * 1e-9
let w3end = @rw3end[resistance] * 1e-9

* flips on the ramp, each sampled 2 ns before CMP moves, between the deciding REF edge and the one before
meas tran flip1 when v(cmp)=$&half rise=1 from=$&w1 to=$&w2
meas tran flip2 when v(cmp)=$&half rise=1 from=$&w2 to=$&w3
meas tran flip3 when v(cmp)=$&half rise=1 from=$&w3 to=$&w3end
let at1 = flip1 - 2n
let at2 = flip2 - 2n
let at3 = flip3 - 2n
meas tran code48 find v(diff) at=$&at1
meas tran code64 find v(diff) at=$&at2
meas tran code80 find v(diff) at=$&at3

* supply current with REF running, on the ramp
meas tran idd avg i(vdd) from=$&w1 to=$&w3end

* leakage through the off selects into the selected filter, others at 55.5%
let start = v(ri)[0]
let move = half - start
alter vdi dc = $&move
let high = 0.555 * tran2.supply
alter vdib dc = $&high
alter vdq dc = $&high
alter vdqb dc = $&high
op
let drop = v(cki) - v(xd.sig) - (v(xd.tap) - v(xd.refs))
set drop = "$&drop"

alterparam part=3
reset
option chgtol=1e-17 itl4=100 trtol=1 itl1=500
let stop = @rtend[resistance] * 1e-9
tran 10p $&stop 0 50p
let half = tran2.half
let w4 = @rw4[resistance] * 1e-9
let w4end = @rw4end[resistance] * 1e-9
let z2 = @rz2[resistance] * 1e-9
let toff = @rtoff[resistance] * 1e-9
let tend = @rtend[resistance] * 1e-9

meas tran flip4 when v(cmp)=$&half fall=1 from=$&w4 to=$&w4end
let at4 = flip4 - 2n
meas tran code64chop find v(diff) at=$&at4

* zero: both inputs on the reference, code 48 must read high and code 80 low
let zero1 = w4end + 10n
let zero2 = z2 + 10n
meas tran cmp_zero48 find v(cmp) at=$&zero1
meas tran cmp_zero80 find v(cmp) at=$&zero2

* en low for the last 30 ns, REF still running
let from = toff + 15n
meas tran idd_off avg i(vdd) from=$&from to=$&tend
let last = tend - 1n
meas tran cmp_off find v(cmp) at=$&last

let supply = tran2.supply
let clock0 = (tran2.s0a + tran2.s0b + tran2.s0c + tran2.s0d) / 4
let clock1 = (tran2.s1a + tran2.s1b + tran2.s1c + tran2.s1d) / 4
let clock2 = (tran2.s2a + tran2.s2b + tran2.s2c + tran2.s2d) / 4
let clock3 = (tran2.s3a + tran2.s3b + tran2.s3c + tran2.s3d) / 4
let code48 = tran3.code48
let code64 = tran3.code64
let code80 = tran3.code80
let off = -idd_off

* threshold in duty: chopped mean against what each output delivers at 50%
let threshold = (code64 + code64chop) / 2
let error0 = (threshold - clock0) / supply * 100
let error1 = (threshold - clock1) / supply * 100
let error2 = (threshold - clock2) / supply * 100
let error3 = (threshold - clock3) / supply * 100
let step = (code80 - code48) / 32

* offset sigma 4.5 mV: 16-fin pair 3.5, 8-fin trim pair 2.5 through its gain of 1/2, latch
let sigma = 4.5e-3
let margin = 63 * step - (abs(code64) + 3 * sigma)

let leak = $drop

* both judged figures are void without the kickback of the first run
let kicked = 0 * (tran1.kickramp + tran1.kickclocks + tran1.kickref)
let e0 = abs(error0)
let e1 = abs(error1)
let e2 = abs(error2)
let e3 = abs(error3)
let e01 = (e0 gt e1) * e0 + (e0 le e1) * e1
let e23 = (e2 gt e3) * e2 + (e2 le e3) * e3
let worst = (e01 gt e23) * e01 + (e01 le e23) * e23 + abs(leak) / supply * 100 + kicked

let on_ua = -tran3.idd * 1e6
let off_ua = off * 1e6
let offset_mv = code64 * 1e3
let offset_chop_mv = code64chop * 1e3
let step_mv = step * 1e3
let margin_mv = margin * 1e3 + kicked
let code48_mv = code48 * 1e3
let code80_mv = code80 * 1e3
let ripple_uv = tran2.ripple * 1e6
let leak_uv = leak * 1e6
let clock0_mv = clock0 * 1e3
let clock1_mv = clock1 * 1e3
let clock2_mv = clock2 * 1e3
let clock3_mv = clock3 * 1e3
let zero_ok = (cmp_zero48 gt half) * (cmp_zero80 lt half)
let off_low = cmp_off lt 0.05 * supply
echo "offset_mv = $&offset_mv"
echo "offset_chop_mv = $&offset_chop_mv"
echo "code48_mv = $&code48_mv"
echo "code80_mv = $&code80_mv"
echo "trim_step_mv = $&step_mv"
echo "trim_margin_mv = $&margin_mv"
echo "clock_cki_mv = $&clock0_mv"
echo "clock_ckib_mv = $&clock1_mv"
echo "clock_ckq_mv = $&clock2_mv"
echo "clock_ckqb_mv = $&clock3_mv"
echo "ripple_uv = $&ripple_uv"
echo "leak_uv = $&leak_uv"
echo "threshold_err_pct = $&worst"
echo "zero_ok = $&zero_ok"
echo "cmp_off_low = $&off_low"
echo "ddet_vdd_ua = $&on_ua"
echo "ddet_off_ua = $&off_ua"

* corrector power, then the detector's own from the ramp
alterparam part=4
reset
option chgtol=1e-17 itl4=100 trtol=1 itl1=500
* from zero with uic: at ss_cold the operating point of the balanced lvlup_dcc passes through a
* singular matrix at its varactors' inner nodes, and the buffers settle within their first cycle
tran 1p 3.1n 0 1p uic
meas tran iplain avg i(vplain) from=1.1n to=3.1n
meas tran idcc avg i(vdcc) from=1.1n to=3.1n
let supply = v(vddc)[0]
let added_mw = ((iplain - idcc) * supply + tran4.on_ua * 1e-6 * supply) * 1e3
echo "dcc_added_mw = $&added_mw"

* divider halves unequal by 3 sigma, each chop state against equal halves; refs moves the threshold
* by as much as it moves, so its shift is the threshold's
* each dc is a plot of its own, so the figures cross between them as variables
let sigma = 0.0071
let unequal = 3 * sigma
set divider_sigma = "$&sigma"
set divider_mismatch = "$&unequal"
set supply = "$&tran2.supply"
alterparam part=5
alterparam divider_mismatch=0
reset
* at ss_cold the second point of the unequal sweep does not converge without the shunts, which
* load both sweeps alike and leave the shift between them
option chgtol=1e-17 itl4=100 trtol=1 itl1=500 itl2=500 rshunt=1e9
dc vchop 0 $supply $supply
let equal_low = v(xd.refs)[0]
let equal_high = v(xd.refs)[1]
set equal_low = "$&equal_low"
set equal_high = "$&equal_high"
alterparam divider_mismatch = $divider_mismatch
reset
option chgtol=1e-17 itl4=100 trtol=1 itl1=500 itl2=500 rshunt=1e9
dc vchop 0 $supply $supply
let shift_low = (v(xd.refs)[0] - $equal_low) / $supply * 100
let shift_high = (v(xd.refs)[1] - $equal_high) / $supply * 100
let shift_mean = abs(shift_low + shift_high) / 2
let sigma_pct = $divider_sigma * 100

* void unless the mismatch reached the divider, at least half of the quarter that one state shows
let larger = (abs(shift_low) gt abs(shift_high)) * abs(shift_low) + (abs(shift_low) le abs(shift_high)) * abs(shift_high)
let reached = larger gt $divider_mismatch * 100 / 8
echo "divider_sigma_pct = $&sigma_pct"
echo "divider_shift_low_pct = $&shift_low"
echo "divider_shift_high_pct = $&shift_high"
if reached
  echo "divider_shift_mean_pct = $&shift_mean"
else
  echo "divider case void: the halves' mismatch did not reach refs"
end
.endc
.end

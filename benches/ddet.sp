ddet duty detector: comparator offset, trim step and threshold against 2 GHz clocks of known duty, and the corrector's added power

* clocks, then a slow ramp on CKI
.param duty=0.5 period=500p rise=25p fall=35p rdrv=1.5k cload=20f
.param width={duty*period-(rise+fall)/2}
.param tref=1.1n tsel1=600n tsel2=660n tsel3=720n tdc=780n pulses={tdc/period}
.param rate=40e3 tau={90.3n*rscale*cscale} tturn={tdc+1000n}
.param w1={tdc+400n+tau} w2={tdc+550n+tau} w3={tdc+700n+tau} w3end={tdc+850n+tau}
.param w4={tturn+300n+tau} w4end={tturn+450n+tau} z2={w4end+12n} toff={w4end+24n} tend={w4end+54n}
.param edge=20p

* the power run at the end swaps this testbench for the buffers by alterparam and reset,
* so neither transient carries the other's devices
.param power=0
.if (power == 0)

Vdd VDD 0 {vdd}
Ven EN 0 PWL(0 {vdd} {toff} {vdd} {toff+edge} 0)
Vref REF 0 PULSE(0 {vdd} {tref} {edge} {edge} {2n-edge} 4n)

* one lvlup output each: clock, then dc with the ramp on cki, through the driver into 20 fF
Vpi pi 0 PULSE(0 {vdd} 0 {rise} {fall} {width} {period} {pulses})
Vri ri pi PWL(0 0 {tdc} 0 {tdc+edge} {vdd/2-25m} {tturn} {vdd/2+15m} {tend} {vdd/2+15m-rate*(tend-tturn)})
Vdi di ri 0
Rdi di CKI {rdrv}
Cli CKI 0 {cload}
Vpib pib 0 PULSE(0 {vdd} {period/2} {rise} {fall} {width} {period} {pulses})
Vrib rib pib PWL(0 0 {tdc} 0 {tdc+edge} {vdd/2})
Vdib dib rib 0
Rdib dib CKIB {rdrv}
Clib CKIB 0 {cload}
Vpq pq 0 PULSE(0 {vdd} {period/4} {rise} {fall} {width} {period} {pulses})
Vrq rq pq PWL(0 0 {tdc} 0 {tdc+edge} {vdd/2})
Vdq dq rq 0
Rdq dq CKQ {rdrv}
Clq CKQ 0 {cload}
Vpqb pqb 0 PULSE(0 {vdd} {3*period/4} {rise} {fall} {width} {period} {pulses})
Vrqb rqb pqb PWL(0 0 {tdc} 0 {tdc+edge} {vdd/2})
Vdqb dqb rqb 0
Rdqb dqb CKQB {rdrv}
Clqb CKQB 0 {cload}

* select each output in turn while the clocks run
Vsel1 SEL1 0 PWL(0 0 {tsel2} 0 {tsel2+edge} {vdd} {tdc} {vdd} {tdc+edge} 0)
Vsel0 SEL0 0 PWL(0 0 {tsel1} 0 {tsel1+edge} {vdd} {tsel2} {vdd} {tsel2+edge} 0 {tsel3} 0 {tsel3+edge} {vdd} {tdc} {vdd} {tdc+edge} 0)

* code 48 under the clocks, which keeps the latch decisive, and on the way up, then 64 and 80,
* 64 chopped on the way down, then 48 and 80 with zero
Vt6 TRIM6 0 PWL(0 0 {w2} 0 {w2+edge} {vdd} {w4end} {vdd} {w4end+edge} 0 {z2} 0 {z2+edge} {vdd})
Vt5 TRIM5 0 PWL(0 {vdd} {w2} {vdd} {w2+edge} 0 {w4end} 0 {w4end+edge} {vdd} {z2} {vdd} {z2+edge} 0)
Vt4 TRIM4 0 PWL(0 {vdd} {w2} {vdd} {w2+edge} 0 {w3} 0 {w3+edge} {vdd} {w4} {vdd} {w4+edge} 0 {w4end} 0 {w4end+edge} {vdd})
Vchop CHOP 0 PWL(0 0 {w4} 0 {w4+edge} {vdd} {w4end} {vdd} {w4end+edge} 0)
Vzero ZERO 0 PWL(0 0 {w4end} 0 {w4end+edge} {vdd})

Xd VDD 0 CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 0 0 0 0 EN CMP ddet
Ccmp CMP 0 1f
Bdiff diff 0 V = v(xd.sig) - v(xd.refs)

* window times read back as resistances, in ns
Rw1 nw1 0 {w1*1e9}
Rw2 nw2 0 {w2*1e9}
Rw3 nw3 0 {w3*1e9}
Rw3end nw3end 0 {w3end*1e9}
Rw4 nw4 0 {w4*1e9}
Rw4end nw4end 0 {w4end*1e9}
Rz2 nz2 0 {z2*1e9}
Rtoff ntoff 0 {toff*1e9}
Rtend ntend 0 {tend*1e9}

.ic v(xd.fi1)={duty*vdd} v(xd.fi2)={duty*vdd} v(xd.fib1)={duty*vdd} v(xd.fib2)={duty*vdd}
.ic v(xd.fq1)={duty*vdd} v(xd.fq2)={duty*vdd} v(xd.fqb1)={duty*vdd} v(xd.fqb2)={duty*vdd}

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

.control
set num_threads=1
* tiny charges on the latch nodes stall the step without chgtol, and at ss_cold a step
* of 8 ps through a slow near-balanced decision ends in a timestep too small without trtol=1
* the leakage op at ss_cold runs out of the default 100 newton iterations, hence itl1
option chgtol=1e-17 itl4=100 trtol=1 itl1=500
let w1 = @rw1[resistance] * 1e-9
let w2 = @rw2[resistance] * 1e-9
let w3 = @rw3[resistance] * 1e-9
let w3end = @rw3end[resistance] * 1e-9
let w4 = @rw4[resistance] * 1e-9
let w4end = @rw4end[resistance] * 1e-9
let z2 = @rz2[resistance] * 1e-9
let toff = @rtoff[resistance] * 1e-9
let tend = @rtend[resistance] * 1e-9
tran 10p $&tend 0 20p

let supply = v(vdd)[0]
let half = supply / 2

* sig minus refs just before the last four REF edges while each output is selected
meas tran s0a find v(diff) at=585.09n
meas tran s0b find v(diff) at=589.09n
meas tran s0c find v(diff) at=593.09n
meas tran s0d find v(diff) at=597.09n
meas tran s1a find v(diff) at=645.09n
meas tran s1b find v(diff) at=649.09n
meas tran s1c find v(diff) at=653.09n
meas tran s1d find v(diff) at=657.09n
meas tran s2a find v(diff) at=705.09n
meas tran s2b find v(diff) at=709.09n
meas tran s2c find v(diff) at=713.09n
meas tran s2d find v(diff) at=717.09n
meas tran s3a find v(diff) at=765.09n
meas tran s3b find v(diff) at=769.09n
meas tran s3c find v(diff) at=773.09n
meas tran s3d find v(diff) at=777.09n
let clock0 = (s0a + s0b + s0c + s0d) / 4
let clock1 = (s1a + s1b + s1c + s1d) / 4
let clock2 = (s2a + s2b + s2c + s2d) / 4
let clock3 = (s3a + s3b + s3c + s3d) / 4
meas tran ripple pp v(xd.sig) from=596.0n to=597.0n

* flips on the ramp, each sampled 2 ns before CMP moves, between the deciding REF edge and the one before
meas tran flip1 when v(cmp)=$&half rise=1 from=$&w1 to=$&w2
meas tran flip2 when v(cmp)=$&half rise=1 from=$&w2 to=$&w3
meas tran flip3 when v(cmp)=$&half rise=1 from=$&w3 to=$&w3end
meas tran flip4 when v(cmp)=$&half fall=1 from=$&w4 to=$&w4end
let at1 = flip1 - 2n
let at2 = flip2 - 2n
let at3 = flip3 - 2n
let at4 = flip4 - 2n
meas tran code48 find v(diff) at=$&at1
meas tran code64 find v(diff) at=$&at2
meas tran code80 find v(diff) at=$&at3
meas tran code64chop find v(diff) at=$&at4

* zero: both inputs on the reference, code 48 must read high and code 80 low
let zero1 = w4end + 10n
let zero2 = z2 + 10n
meas tran cmp_zero48 find v(cmp) at=$&zero1
meas tran cmp_zero80 find v(cmp) at=$&zero2

* supply current with REF running, on the ramp
let from = w1
let to = w3end
meas tran idd avg i(vdd) from=$&from to=$&to

* en low for the last 30 ns, REF still running
let from = toff + 15n
meas tran idd_off avg i(vdd) from=$&from to=$&tend
let last = tend - 1n
meas tran cmp_off find v(cmp) at=$&last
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

* leakage through the off selects into the selected filter, others at 55.5%
alter vdi dc = $&half
let high = 0.555 * supply
alter vdib dc = $&high
alter vdq dc = $&high
alter vdqb dc = $&high
op
let drop = v(cki) - v(xd.sig) - (v(xd.tap) - v(xd.refs))
setplot tran1
let leak = op1.drop
let e0 = abs(error0)
let e1 = abs(error1)
let e2 = abs(error2)
let e3 = abs(error3)
let e01 = (e0 gt e1) * e0 + (e0 le e1) * e1
let e23 = (e2 gt e3) * e2 + (e2 le e3) * e3
let worst = (e01 gt e23) * e01 + (e01 le e23) * e23 + abs(leak) / supply * 100


let on_ua = -idd * 1e6
let off_ua = off * 1e6
let offset_mv = code64 * 1e3
let offset_chop_mv = code64chop * 1e3
let step_mv = step * 1e3
let margin_mv = margin * 1e3
let code48_mv = code48 * 1e3
let code80_mv = code80 * 1e3
let ripple_uv = ripple * 1e6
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
alterparam power=1
reset
tran 1p 2.6n 0 1p
meas tran iplain avg i(vplain) from=0.6n to=2.6n
meas tran idcc avg i(vdcc) from=0.6n to=2.6n
let supply = v(vddc)[0]
let added_mw = ((iplain - idcc) * supply + tran1.on_ua * 1e-6 * supply) * 1e3
echo "dcc_added_mw = $&added_mw"
.endc
.end

regulator start-up, regulation and load step with the vbg noise filter
* noise_ldo_start.inc holds the corner's header and netlist
.include noise_ldo_start.inc

Vdd vdd 0 {vdd}
Vbgs vbgs 0 {vbg}
Rbg vbgs vbg 2k
Ibl vdd ibl 6u
Ven ens 0 pwl(0 0 20n 0 20.2n {vdd})
Ren ens en 500
Cw_en en 0 {cwire*cscale}

* ring and divide-by-two as 2 mA at 0.55 V with 85 ohm, then 2 mA more from 600 to 800 ns
Vfix fix 0 0.38
Rload vring fix 85
Istep vring 0 pwl(0 0 600n 0 600.1n 2m 800n 2m 800.1n 0)
Cw_vbg vbg 0 {cwire*cscale}
Cw_ibl ibl 0 {cwire*cscale}
Cw_vring vring 0 {cwire*cscale}

Xldo vdd 0 vbg en ibl vring ldo

.options gmin=1e-10
.control
tran 10p 1u 0 50p
meas tran en_at when v(en)=0.35 rise=1
meas tran rise_at when v(vring)=0.495 rise=1
let start_ns = (rise_at - en_at) * 1e9
print start_ns
meas tran startup_peak max v(vring) from=20n to=100n
meas tran vring_2ma avg v(vring) from=550n to=600n
meas tran step_dip min v(vring) from=600n to=700n
meas tran vring_4ma avg v(vring) from=750n to=800n
meas tran release_peak max v(vring) from=800n to=900n
meas tran vbg_filtered find v(xldo.vbgf) at=590n
echo DONE
.endc
.end

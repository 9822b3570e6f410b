regulator output noise at VRING with the ring as a resistor
* noise_rail.inc holds the corner's header and netlist and the parameters rbg, rload and icp0 to icp5
.include noise_rail.inc
.options gmin=1e-10 sparse

Vdd vdd 0 {vdd}
Vbgs vbgs 0 dc {vbg} ac 1
* the bandgap's output resistance carries no noise of its own, VBG noise is stated apart
Rbg vbgs vbg {rbg} noisy=0
Ven en 0 {vdd}

* pump code, bit 0 first (the model's pump sweep met a singular operating point at ss_cold with the top bit first)
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp5 icp5 0 {icp5*vdd}

Xbias vdd 0 vbg en icp5 icp4 icp3 icp2 icp1 icp0 0 en ibl vbp vbn vpre bias
Xldo vdd 0 vbg en ibl vring ldo
* the ring as its mean voltage over its mean current, its own noise is counted with the ring
Rring vring 0 {rload} noisy=0
Cw_vbg vbg 0 {cwire*cscale}
Cw_ibl ibl 0 {cwire*cscale}
Cw_vring vring 0 {cwire*cscale}

.control
set wr_singlescale
set wr_vecnames
noise v(vring) vbgs dec 20 1k 1g
setplot noise1
wrdata noise_rail.txt onoise_spectrum inoise_spectrum
echo DONE
.endc
.end

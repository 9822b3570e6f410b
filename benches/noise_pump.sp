pump output current noise, each branch on alone at the lock point
* noise_pump.inc holds the corner's header and netlist and the parameters vctrl, rbg and icp0 to icp5
.include noise_pump.inc
.options rshunt=1e12 sparse

Vdd vdd 0 {vdd}
Vbgs vbgs 0 dc {vbg} ac 1
* the bandgap's output resistance carries no noise of its own, VBG noise is stated apart
Rbg vbgs vbg {rbg} noisy=0
Vhi hi 0 {vdd}
Vctrl vctrl 0 {vctrl}

* pump code, bit 0 first (the model's pump sweep met a singular operating point at ss_cold with the top bit first)
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp5 icp5 0 {icp5*vdd}

* up branch on, down branch in the dump
Xbu vdd 0 vbg hi icp5 icp4 icp3 icp2 icp1 icp0 0 hi iblu vbpu vbnu vpreu bias
Vlu iblu ibldu 0
Nlu ibldu ibldu 0 0 nmos_lvt l=40n nfin=2
Xcu vdd 0 hi 0 0 hi vbpu vbnu hi vcu cp
Vmu vctrl vcu 0
Hup up_noise 0 Vmu 1

* down branch on, up branch in the dump
Xbd vdd 0 vbg hi icp5 icp4 icp3 icp2 icp1 icp0 0 hi ibld vbpd vbnd vpred bias
Vld ibld iblld 0
Nld iblld iblld 0 0 nmos_lvt l=40n nfin=2
Xcd vdd 0 0 hi hi 0 vbpd vbnd hi vcd cp
Vmd vctrl vcd 0
Hdn dn_noise 0 Vmd 1

.control
set wr_singlescale
set wr_vecnames
noise v(up_noise) vbgs dec 10 1k 100g
setplot noise1
wrdata noise_up.txt onoise_spectrum inoise_spectrum
noise v(dn_noise) vbgs dec 10 1k 100g
setplot noise3
wrdata noise_dn.txt onoise_spectrum inoise_spectrum
echo DONE
.endc
.end

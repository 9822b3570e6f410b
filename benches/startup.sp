bias and regulator start-up in the power-up order, with the ring as its measured current
* written by benches/startup_deck.py from the bias and ldo netlists, so edit that script and not this deck
.include $ROOT/spice/ring.spice
.include $ROOT/spice/div2.spice

.param stage=0
.param ring_i1=0 ring_i2=0 ring_i3=0 ring_i4=0 ring_i5=0 ring_i6=0 ring_i7=0 ring_i8=0 ring_i9=0
.param join0=0
.param join1=0
.param join2=0
.param join3=0
.param join4=0
.param join5=0
.param join6=0
.param join7=0
.param join8=0
.param join9=0
.param join10=0
.param join11=0
.param join12=0
.param join13=0
.param join14=0
.param join15=0
.param join16=0
.param join17=0
.param join18=0
.param join19=0
.param join20=0
.param join21=0
.param join22=0
.param join23=0
.param join24=0
.param join25=0
.param join26=0
.param join27=0
.param join28=0
.param join29=0
.param join30=0
.param join31=0
.param join32=0
.param join33=0
.param join34=0
.param join35=0
.param join36=0
.param join37=0
.param join38=0
.param join39=0
.param join40=0
.param join41=0
.param join42=0
.param join43=0
.param join44=0
.param join45=0
.param join46=0
.param join47=0
.param join48=0
.param join49=0
.param join50=0
.param join51=0
.param join52=0
.param join53=0
.param join54=0
.param join55=0
.param join56=0
.param join57=0
.param join58=0
.param join59=0
.param join60=0
.param join61=0
.param join62=0
.param join63=0
.param join64=0
.param join65=0
.param join66=0
.param join67=0
.param join68=0
.param join69=0
.param join70=0
.param join71=0
.param join72=0
.param join73=0
.param join74=0
.param join75=0
.param join76=0
.param join77=0
.param join78=0
.param join79=0
.param join80=0
.param join81=0
.param join82=0

.if (stage == 0)

* ring and divide-by-two on a falling staircase rail, VCTRL at VPRE_MID
Vddm vddm 0 pwl(0 0 1n {vdd})
Vbgm vbgm 0 pwl(0 0 1n {vbg})
Vlom lom 0 0
Xbiasm vddm 0 vbgm vddm lom vddm vddm lom lom lom lom vddm iblm vbpm vbnm vprem bias
Rblm iblm 0 {50k*rscale}
Xringm vringm 0 vprem vddm lom vddm lom lom ckpm cknm ring
Xdivm vringm 0 ckpm cknm im ibm qm qbm div2
Vringm vringm 0 pwl(0 0 1n 0.6 12n 0.6 12.05n 0.55 16n 0.55 16.05n 0.5 20n 0.5 20.05n 0.45 24n 0.45
+ 24.05n 0.4 28n 0.4 28.05n 0.35 32n 0.35 32.05n 0.3 36n 0.3 36.05n 0.25 40n 0.25 40.05n 0.2)
Vkickm kickm 0 pwl(0 0 2n 0 2.01n 0.5)
Ckickm kickm ckpm 1f
Cvbpm vbpm vddm {5f*cscale}
Cvbnm vbnm 0 {5f*cscale}
Cw_ckpm ckpm 0 {cwire*cscale}
Cw_cknm cknm 0 {cwire*cscale}
Cload_im im 0 {1.5f*cscale}
Cload_ibm ibm 0 {1.5f*cscale}
Cload_qm qm 0 {1.5f*cscale}
Cload_qbm qbm 0 {1.5f*cscale}

.else

* supply, reference and enable of each stage
.if (stage == 1)
Vdd vdd 0 pwl(0 0 1u {vdd})
Vbgs vbgs 0 pwl(0 0 1u {vbg})
Vens ens 0 0
.elseif (stage == 2)
Vdd vdd 0 {vdd}
Vbgs vbgs 0 {vbg}
Vens ens 0 pwl(0 0 20n 0 20.05n {vdd})
.elseif (stage == 3)
Vdd vdd 0 pwl(0 0 1u {vdd})
Vbgs vbgs 0 pwl(0 0 1u {vbg})
Vens ens 0 pwl(0 0 1u {vdd})
.elseif (stage == 4)
Vdd vdd 0 {vdd}
Vbgs vbgs 0 {vbg}
Vens ens 0 {vdd}
.elseif (stage == 7)
Vdd vdd 0 pwl(0 0 100u {vdd})
Vbgs vbgs 0 pwl(0 0 100u {vbg})
Vens ens 0 pwl(0 0 100u {vdd})
.elseif (stage == 5)
Vdd vdd 0 pwl(0 {vdd} 20n {vdd} 30n 0.5)
Vbgs vbgs 0 {vbg}
Vens ens 0 pwl(0 {vdd} 20n {vdd} 30n 0.5)
.else
Vdd vdd 0 pwl(0 0.5 10n 0.5 20n {vdd})
Vbgs vbgs 0 {vbg}
Vens ens 0 pwl(0 0.5 10n 0.5 20n {vdd})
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
Cvbp vbp vdd {5f*cscale}
Cvbn vbn 0 {5f*cscale}
Cw_vbg vbg 0 {cwire*cscale}
Cw_en en 0 {cwire*cscale}
Cw_ibl ibl 0 {cwire*cscale}
Cw_iblb iblb 0 {cwire*cscale}
Cw_vring vring 0 {cwire*cscale}

* ring and divide-by-two as their measured current, taken as stopped below 0.2 V
Bring vring 0 I=pwl(v(vring), 0, 0, 0.2, {-ring_i9}, 0.25, {-ring_i8}, 0.3, {-ring_i7}, 0.35, {-ring_i6},
+ 0.4, {-ring_i5}, 0.45, {-ring_i4}, 0.5, {-ring_i3}, 0.55, {-ring_i2}, 0.6, {-ring_i1}, 0.8, {-ring_i1*1.5})

* state at the end of the coarse stage before
.if (stage == 2 || stage == 4 || stage == 6)
.ic v(vbg)={join0}
.ic v(en)={join1}
.ic v(ibl)={join2}
.ic v(iblb)={join3}
.ic v(vbp)={join4}
.ic v(vbn)={join5}
.ic v(vpre)={join6}
.ic v(vring)={join7}
.ic v(iblsense)={join8}
.ic v(iblf)={join9}
.ic v(xbias.enb)={join10}
.ic v(xbias.icb0)={join11}
.ic v(xbias.icb1)={join12}
.ic v(xbias.icb2)={join13}
.ic v(xbias.icb3)={join14}
.ic v(xbias.icb4)={join15}
.ic v(xbias.icb5)={join16}
.ic v(xbias.kg)={join17}
.ic v(xbias.kx)={join18}
.ic v(xbias.lo)={join19}
.ic v(xbias.mid)={join20}
.ic v(xbias.rs)={join21}
.ic v(xbias.s0b)={join22}
.ic v(xbias.s1b)={join23}
.ic v(xbias.slo)={join24}
.ic v(xbias.slob)={join25}
.ic v(xbias.smid)={join26}
.ic v(xbias.smidb)={join27}
.ic v(xbias.su)={join28}
.ic v(xbias.t)={join29}
.ic v(xbias.vgn)={join30}
.ic v(xbias.vgp)={join31}
.ic v(xbias.vnu)={join32}
.ic v(xbias.vpu)={join33}
.ic v(xbias.vsel)={join34}
.ic v(xbias.dmp)={join35}
.ic v(xbias.f_dn)={join36}
.ic v(xbias.f_dp)={join37}
.ic v(xbias.f_tn)={join38}
.ic v(xbias.f_tp)={join39}
.ic v(xbias.ftp_m)={join40}
.ic v(xbias.kd)={join41}
.ic v(xbias.kick_m)={join42}
.ic v(xbias.kt)={join43}
.ic v(xbias.lo1)={join44}
.ic v(xbias.mcn_m)={join45}
.ic v(xbias.mdd_m)={join46}
.ic v(xbias.mdn_m)={join47}
.ic v(xbias.mdp_m)={join48}
.ic v(xbias.mdu_m)={join49}
.ic v(xbias.mi1)={join50}
.ic v(xbias.mibl_m)={join51}
.ic v(xbias.mnu_m)={join52}
.ic v(xbias.ms_m)={join53}
.ic v(xbias.mw0_m)={join54}
.ic v(xbias.mw1_m)={join55}
.ic v(xbias.mw2_m)={join56}
.ic v(xbias.mw3_m)={join57}
.ic v(xbias.mw4_m)={join58}
.ic v(xbias.mw5_m)={join59}
.ic v(xbias.oa)={join60}
.ic v(xbias.rx_top)={join61}
.ic v(xbias.su1)={join62}
.ic v(xbias.su2)={join63}
.ic v(xbias.su3)={join64}
.ic v(xbias.ta)={join65}
.ic v(xbias.w0)={join66}
.ic v(xbias.w1)={join67}
.ic v(xbias.w2)={join68}
.ic v(xbias.w3)={join69}
.ic v(xbias.w4)={join70}
.ic v(xbias.w5)={join71}
.ic v(xldo.d1)={join72}
.ic v(xldo.enb)={join73}
.ic v(xldo.fb)={join74}
.ic v(xldo.gate)={join75}
.ic v(xldo.hold)={join76}
.ic v(xldo.holdb)={join77}
.ic v(xldo.slew)={join78}
.ic v(xldo.stack)={join79}
.ic v(xldo.sw)={join80}
.ic v(xldo.tail)={join81}
.ic v(xldo.vbgf)={join82}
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
alterparam ring_i1 = $&ring_i1
alterparam ring_i2 = $&ring_i2
alterparam ring_i3 = $&ring_i3
alterparam ring_i4 = $&ring_i4
alterparam ring_i5 = $&ring_i5
alterparam ring_i6 = $&ring_i6
alterparam ring_i7 = $&ring_i7
alterparam ring_i8 = $&ring_i8
alterparam ring_i9 = $&ring_i9
let ring_ma = -1e3 * ring_i2
echo ring_ma = $&ring_ma
rusage time

* case c: dip of the supply to 0.5 V while enabled, from the steady state
delete all
alterparam stage = 5
reset
save all
tran 1n 1.02u 0 2n
let steady_vring = v(vring)[0]
set steady_vring = $&steady_vring
meas tran c_vring_dip min v(vring) from=30n to=1.02u
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 6
reset
save all
tran 1p 100n 0 20p
set edge_plot = $curplot
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 4
reset
save v(vring) v(iblf)
tran 1n 370n 0 2n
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
let c_vring = v(vring)[length(time) - 1]
set c_vring = $&c_vring
setplot $edge_plot
let reference = 20n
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
let c_time_ns = floor(1e12 * (settle + abs(settle)) / 2 + 0.5) / 1e3
echo c_time_ns = $&c_time_ns
echo c_vring = $c_vring
rusage time

* case a: supply ramp with EN low, then EN
delete all
alterparam stage = 1
reset
save all
tran 1n 1.05u 0 2n
meas tran a_vring_before max v(vring) from=0 to=1.05u
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 2
reset
save all
tran 1p 100n 0 10p
set edge_plot = $curplot
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 4
reset
save v(vring) v(iblf)
tran 1n 370n 0 2n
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
let a_vring = v(vring)[length(time) - 1]
set a_vring = $&a_vring
setplot $edge_plot
let reference = 20n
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
let a_time_ns = floor(1e12 * (settle + abs(settle)) / 2 + 0.5) / 1e3
echo a_time_ns = $&a_time_ns
echo a_vring = $a_vring
rusage time

* case b: supply ramp with EN high
delete all
alterparam stage = 3
reset
save all
tran 1n 1u 0 2n
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 4
reset
save all
tran 1p 80n 0 20p
set edge_plot = $curplot
let last = length(time) - 1
let join0 = v(vbg)[last]
alterparam join0 = $&join0
let join1 = v(en)[last]
alterparam join1 = $&join1
let join2 = v(ibl)[last]
alterparam join2 = $&join2
let join3 = v(iblb)[last]
alterparam join3 = $&join3
let join4 = v(vbp)[last]
alterparam join4 = $&join4
let join5 = v(vbn)[last]
alterparam join5 = $&join5
let join6 = v(vpre)[last]
alterparam join6 = $&join6
let join7 = v(vring)[last]
alterparam join7 = $&join7
let join8 = v(iblsense)[last]
alterparam join8 = $&join8
let join9 = v(iblf)[last]
alterparam join9 = $&join9
let join10 = v(xbias.enb)[last]
alterparam join10 = $&join10
let join11 = v(xbias.icb0)[last]
alterparam join11 = $&join11
let join12 = v(xbias.icb1)[last]
alterparam join12 = $&join12
let join13 = v(xbias.icb2)[last]
alterparam join13 = $&join13
let join14 = v(xbias.icb3)[last]
alterparam join14 = $&join14
let join15 = v(xbias.icb4)[last]
alterparam join15 = $&join15
let join16 = v(xbias.icb5)[last]
alterparam join16 = $&join16
let join17 = v(xbias.kg)[last]
alterparam join17 = $&join17
let join18 = v(xbias.kx)[last]
alterparam join18 = $&join18
let join19 = v(xbias.lo)[last]
alterparam join19 = $&join19
let join20 = v(xbias.mid)[last]
alterparam join20 = $&join20
let join21 = v(xbias.rs)[last]
alterparam join21 = $&join21
let join22 = v(xbias.s0b)[last]
alterparam join22 = $&join22
let join23 = v(xbias.s1b)[last]
alterparam join23 = $&join23
let join24 = v(xbias.slo)[last]
alterparam join24 = $&join24
let join25 = v(xbias.slob)[last]
alterparam join25 = $&join25
let join26 = v(xbias.smid)[last]
alterparam join26 = $&join26
let join27 = v(xbias.smidb)[last]
alterparam join27 = $&join27
let join28 = v(xbias.su)[last]
alterparam join28 = $&join28
let join29 = v(xbias.t)[last]
alterparam join29 = $&join29
let join30 = v(xbias.vgn)[last]
alterparam join30 = $&join30
let join31 = v(xbias.vgp)[last]
alterparam join31 = $&join31
let join32 = v(xbias.vnu)[last]
alterparam join32 = $&join32
let join33 = v(xbias.vpu)[last]
alterparam join33 = $&join33
let join34 = v(xbias.vsel)[last]
alterparam join34 = $&join34
let join35 = v(xbias.dmp)[last]
alterparam join35 = $&join35
let join36 = v(xbias.f_dn)[last]
alterparam join36 = $&join36
let join37 = v(xbias.f_dp)[last]
alterparam join37 = $&join37
let join38 = v(xbias.f_tn)[last]
alterparam join38 = $&join38
let join39 = v(xbias.f_tp)[last]
alterparam join39 = $&join39
let join40 = v(xbias.ftp_m)[last]
alterparam join40 = $&join40
let join41 = v(xbias.kd)[last]
alterparam join41 = $&join41
let join42 = v(xbias.kick_m)[last]
alterparam join42 = $&join42
let join43 = v(xbias.kt)[last]
alterparam join43 = $&join43
let join44 = v(xbias.lo1)[last]
alterparam join44 = $&join44
let join45 = v(xbias.mcn_m)[last]
alterparam join45 = $&join45
let join46 = v(xbias.mdd_m)[last]
alterparam join46 = $&join46
let join47 = v(xbias.mdn_m)[last]
alterparam join47 = $&join47
let join48 = v(xbias.mdp_m)[last]
alterparam join48 = $&join48
let join49 = v(xbias.mdu_m)[last]
alterparam join49 = $&join49
let join50 = v(xbias.mi1)[last]
alterparam join50 = $&join50
let join51 = v(xbias.mibl_m)[last]
alterparam join51 = $&join51
let join52 = v(xbias.mnu_m)[last]
alterparam join52 = $&join52
let join53 = v(xbias.ms_m)[last]
alterparam join53 = $&join53
let join54 = v(xbias.mw0_m)[last]
alterparam join54 = $&join54
let join55 = v(xbias.mw1_m)[last]
alterparam join55 = $&join55
let join56 = v(xbias.mw2_m)[last]
alterparam join56 = $&join56
let join57 = v(xbias.mw3_m)[last]
alterparam join57 = $&join57
let join58 = v(xbias.mw4_m)[last]
alterparam join58 = $&join58
let join59 = v(xbias.mw5_m)[last]
alterparam join59 = $&join59
let join60 = v(xbias.oa)[last]
alterparam join60 = $&join60
let join61 = v(xbias.rx_top)[last]
alterparam join61 = $&join61
let join62 = v(xbias.su1)[last]
alterparam join62 = $&join62
let join63 = v(xbias.su2)[last]
alterparam join63 = $&join63
let join64 = v(xbias.su3)[last]
alterparam join64 = $&join64
let join65 = v(xbias.ta)[last]
alterparam join65 = $&join65
let join66 = v(xbias.w0)[last]
alterparam join66 = $&join66
let join67 = v(xbias.w1)[last]
alterparam join67 = $&join67
let join68 = v(xbias.w2)[last]
alterparam join68 = $&join68
let join69 = v(xbias.w3)[last]
alterparam join69 = $&join69
let join70 = v(xbias.w4)[last]
alterparam join70 = $&join70
let join71 = v(xbias.w5)[last]
alterparam join71 = $&join71
let join72 = v(xldo.d1)[last]
alterparam join72 = $&join72
let join73 = v(xldo.enb)[last]
alterparam join73 = $&join73
let join74 = v(xldo.fb)[last]
alterparam join74 = $&join74
let join75 = v(xldo.gate)[last]
alterparam join75 = $&join75
let join76 = v(xldo.hold)[last]
alterparam join76 = $&join76
let join77 = v(xldo.holdb)[last]
alterparam join77 = $&join77
let join78 = v(xldo.slew)[last]
alterparam join78 = $&join78
let join79 = v(xldo.stack)[last]
alterparam join79 = $&join79
let join80 = v(xldo.sw)[last]
alterparam join80 = $&join80
let join81 = v(xldo.tail)[last]
alterparam join81 = $&join81
let join82 = v(xldo.vbgf)[last]
alterparam join82 = $&join82
delete all
alterparam stage = 4
reset
save v(vring) v(iblf)
tran 1n 370n 0 2n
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
let b_vring = v(vring)[length(time) - 1]
set b_vring = $&b_vring
setplot $edge_plot
let reference = 0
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
let b_time_ns = floor(1e12 * (settle + abs(settle)) / 2 + 0.5) / 1e3
echo b_time_ns = $&b_time_ns
echo b_vring = $b_vring
rusage
.endc
.end

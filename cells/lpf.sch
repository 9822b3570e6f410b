v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -200 180 0 0 {name=p3 lab=VPRE}
C {ipin.sym} -200 220 0 0 {name=p4 lab=PRE_EN}
C {res.sym} 100 100 0 0 {name=R1 value="\{5.9k*rscale\}" m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=C1N}
T {sets the loop gain and the zero} 120 140 0 0 0.15 0.15 {}
C {capa.sym} 420 100 0 0 {name=C1 value="\{7.6p*cscale\}" m=1}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=C1N}
C {lab_pin.sym} 420 130 0 0 {name=l4 lab=VSS}
T {zero at a fifth of the crossover} 440 140 0 0 0.15 0.15 {}
C {capa.sym} 740 100 0 0 {name=C2 value="\{380f*cscale\}" m=1}
C {lab_pin.sym} 740 70 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 740 130 0 0 {name=l6 lab=VSS}
T {one twentieth of c1, pole near 4.5 fc} 760 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 100 0 0 {name=M1 l=20n nfin=32}
C {lab_pin.sym} 1080 70 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} 1040 100 0 0 {name=l8 lab=PRE_EN}
C {lab_pin.sym} 1080 130 0 0 {name=l9 lab=VPRE}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=VSS}
T {32 fins, c2 charges mostly through r} 1100 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 300 0 0 {name=M2 l=20n nfin=192}
C {lab_pin.sym} 120 270 0 0 {name=l11 lab=C1N}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=PRE_EN}
C {lab_pin.sym} 120 330 0 0 {name=l13 lab=VPRE}
C {lab_pin.sym} 120 300 0 0 {name=l14 lab=VSS}
T {192 fins, charges c1 with only 0.2 V of gate drive at vpre_hi} 140 340 0 0 0.15 0.15 {}

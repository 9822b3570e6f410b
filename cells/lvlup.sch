v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VRING}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=IN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=INB}
C {opin.sym} -300 -200 0 0 {name=p6 lab=OUT}
C {sym/nmos_lvt.sym} 100 -300 0 0 {name=M1 l=20n nfin=24}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=AB}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=VSS}
T {24 fins, input, beats M3 from a 0.55 V gate, sets the I-Q skew of the buffer} 40 -255 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 360 -300 0 0 {name=M2 l=20n nfin=24}
C {lab_pin.sym} 380 -330 0 0 {name=l5 lab=A}
C {lab_pin.sym} 340 -300 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 380 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l8 lab=VSS}
T {24 fins, input, matches M1} 300 -255 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 620 -300 0 0 {name=M3 l=20n nfin=6}
C {lab_pin.sym} 640 -330 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 600 -300 0 0 {name=l10 lab=A}
C {lab_pin.sym} 640 -270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -300 0 0 {name=l12 lab=VDD}
T {6 fins, restoring load, weak for fast pull-down} 560 -255 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 880 -300 0 0 {name=M4 l=20n nfin=6}
C {lab_pin.sym} 900 -330 0 0 {name=l13 lab=A}
C {lab_pin.sym} 860 -300 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 900 -270 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 900 -300 0 0 {name=l16 lab=VDD}
T {6 fins, restoring load, matches M3} 820 -255 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 -100 0 0 {name=M5 l=20n nfin=20}
C {lab_pin.sym} 120 -130 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=AB}
C {lab_pin.sym} 120 -70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=VDD}
T {20 fins, drives 20 fF in about 25 ps} 40 -55 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 360 -100 0 0 {name=M6 l=20n nfin=12}
C {lab_pin.sym} 380 -130 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 340 -100 0 0 {name=l22 lab=AB}
C {lab_pin.sym} 380 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l24 lab=VSS}
T {12 fins, drives 20 fF in about 30 ps} 300 -55 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 620 -100 0 0 {name=M7 l=20n nfin=20}
C {lab_pin.sym} 640 -130 0 0 {name=l25 lab=BAL}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=A}
C {lab_pin.sym} 640 -70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 640 -100 0 0 {name=l28 lab=VDD}
T {20 fins, balances the load on A against M5} 560 -55 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 880 -100 0 0 {name=M8 l=20n nfin=12}
C {lab_pin.sym} 900 -130 0 0 {name=l29 lab=BAL}
C {lab_pin.sym} 860 -100 0 0 {name=l30 lab=A}
C {lab_pin.sym} 900 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 900 -100 0 0 {name=l32 lab=VSS}
T {12 fins, balances the load on A against M6} 820 -55 0 0 0.15 0.15 {}
T {OUT rises 23 ps and falls 38 ps after IN crosses 0.275 V, into 20 fF at tt} -300 200 0 0 0.2 0.2 {}
T {52 uA from VDD at 2 GHz, tt} -300 230 0 0 0.2 0.2 {}

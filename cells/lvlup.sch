v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -480 0 0 {name=p1 lab=VRING}
C {iopin.sym} 60 -360 0 1 {name=p2 lab=VDD}
C {iopin.sym} 60 -100 0 1 {name=p3 lab=VSS}
C {ipin.sym} 440 -160 0 0 {name=p4 lab=IN}
C {ipin.sym} 240 -160 0 0 {name=p5 lab=INB}
C {opin.sym} 800 -230 0 0 {name=p6 lab=OUT}
C {lab_pin.sym} 300 -250 0 1 {name=l1 lab=A}
C {lab_pin.sym} 500 -230 0 0 {name=l2 lab=AB}
C {lab_pin.sym} 140 -230 0 1 {name=l3 lab=BAL}
N 60 -360 760 -360 {lab=VDD}
N 60 -100 760 -100 {lab=VSS}
C {sym/pmos_lvt.sym} 160 -300 2 0 {name=M7 l=20n nfin=20}
C {sym/nmos_lvt.sym} 160 -160 0 1 {name=M8 l=20n nfin=12}
N 140 -330 140 -360 {lab=VDD}
N 140 -300 120 -300 {lab=VDD}
N 120 -300 120 -360 {lab=VDD}
N 140 -270 140 -190 {lab=BAL}
N 140 -130 140 -100 {lab=VSS}
N 140 -160 120 -160 {lab=VSS}
N 120 -160 120 -100 {lab=VSS}
N 180 -300 200 -300 {lab=A}
N 180 -160 200 -160 {lab=A}
N 200 -300 200 -160 {lab=A}
N 200 -200 300 -200 {lab=A}
T {20 fins, balances the load on A against M5} 40 -420 0 0 0.15 0.15 {}
T {12 fins, balances the load on A against M6} 40 -60 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 280 -300 2 1 {name=M4 l=20n nfin=6}
C {sym/nmos_lvt.sym} 280 -160 0 0 {name=M2 l=20n nfin=24}
N 300 -330 300 -360 {lab=VDD}
N 300 -300 320 -300 {lab=VDD}
N 320 -300 320 -360 {lab=VDD}
N 300 -270 300 -190 {lab=A}
N 300 -130 300 -100 {lab=VSS}
N 300 -160 320 -160 {lab=VSS}
N 320 -160 320 -100 {lab=VSS}
N 240 -160 260 -160 {lab=INB}
N 260 -300 240 -300 {lab=AB}
N 240 -300 240 -220 {lab=AB}
N 240 -220 500 -220 {lab=AB}
T {6 fins, restoring load, matches M3} 240 -400 0 0 0.15 0.15 {}
T {24 fins, input, matches M1} 240 -60 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 480 -300 2 1 {name=M3 l=20n nfin=6}
C {sym/nmos_lvt.sym} 480 -160 0 0 {name=M1 l=20n nfin=24}
N 500 -330 500 -360 {lab=VDD}
N 500 -300 520 -300 {lab=VDD}
N 520 -300 520 -360 {lab=VDD}
N 500 -270 500 -190 {lab=AB}
N 500 -130 500 -100 {lab=VSS}
N 500 -160 520 -160 {lab=VSS}
N 520 -160 520 -100 {lab=VSS}
N 440 -160 460 -160 {lab=IN}
N 300 -250 440 -250 {lab=A}
N 440 -250 440 -300 {lab=A}
N 440 -300 460 -300 {lab=A}
T {6 fins, restoring load, weak for fast pull-down} 440 -420 0 0 0.15 0.15 {}
T {24 fins, input, beats M3 from a 0.55 V gate, sets the I-Q skew of the buffer} 440 -60 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 680 -300 2 1 {name=M5 l=20n nfin=20}
C {sym/nmos_lvt.sym} 680 -160 0 0 {name=M6 l=20n nfin=12}
N 700 -330 700 -360 {lab=VDD}
N 700 -300 720 -300 {lab=VDD}
N 720 -300 720 -360 {lab=VDD}
N 700 -270 700 -190 {lab=OUT}
N 700 -130 700 -100 {lab=VSS}
N 700 -160 720 -160 {lab=VSS}
N 720 -160 720 -100 {lab=VSS}
N 500 -230 640 -230 {lab=AB}
N 640 -300 640 -160 {lab=AB}
N 640 -300 660 -300 {lab=AB}
N 640 -160 660 -160 {lab=AB}
N 700 -230 800 -230 {lab=OUT}
T {20 fins, drives 20 fF in about 25 ps} 660 -400 0 0 0.15 0.15 {}
T {12 fins, drives 20 fF in about 30 ps} 660 -60 0 0 0.15 0.15 {}
T {OUT rises 23 ps and falls 38 ps after IN crosses 0.275 V, into 20 fF at tt} 40 40 0 0 0.2 0.2 {}
T {52 uA from VDD at 2 GHz, tt} 40 70 0 0 0.2 0.2 {}

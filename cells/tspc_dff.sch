v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VRING}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=D}
C {opin.sym} -200 -40 0 0 {name=p5 lab=Q}
C {sym/pmos_lvt.sym} 0 -200 0 0 {name=M1 l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -200 0 1 {name=l2 lab=D}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VRING}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VRING}
T {2 fins, charges x within half a period at ss_cold} 70 -210 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 -80 0 0 {name=M2 l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=X}
C {lab_pin.sym} -20 -80 0 1 {name=l6 lab=CK}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=VRING}
T {2 fins, next to x so n1 cannot share onto it} 70 -90 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 40 0 0 {name=M3 l=20n nfin=1}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 40 0 1 {name=l10 lab=D}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
T {1 fin, single device pulls x low} 70 30 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 160 0 0 {name=M4 l=20n nfin=1}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=Y}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=CK}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=VRING}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VRING}
T {1 fin, precharge has the whole low phase} 70 150 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 280 0 0 {name=M5 l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 280 0 1 {name=l18 lab=X}
C {lab_pin.sym} 20 310 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 280 0 0 {name=l20 lab=VSS}
T {2 fins, y must fall before the output stage fights} 70 270 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 400 0 0 {name=M6 l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=n2}
C {lab_pin.sym} -20 400 0 1 {name=l22 lab=CK}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VSS}
T {2 fins, evaluate foot, faster than the output stack} 70 390 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 300 -200 0 0 {name=M7 l=20n nfin=2}
C {lab_pin.sym} 320 -230 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 280 -200 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=VRING}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=VRING}
T {2 fins, rising output edge} 370 -210 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 300 -80 0 0 {name=M8 l=20n nfin=1}
C {lab_pin.sym} 320 -110 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 280 -80 0 1 {name=l30 lab=CK}
C {lab_pin.sym} 320 -50 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 320 -80 0 0 {name=l32 lab=VSS}
T {1 fin, weak so the evaluate glitch stays shallow} 370 -90 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 300 40 0 0 {name=M9 l=20n nfin=1}
C {lab_pin.sym} 320 10 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 280 40 0 1 {name=l34 lab=Y}
C {lab_pin.sym} 320 70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=l36 lab=VSS}
T {1 fin, weak so the evaluate glitch stays shallow} 370 30 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 300 160 0 0 {name=M10 l=20n nfin=1}
C {lab_pin.sym} 320 130 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 280 160 0 1 {name=l38 lab=QB}
C {lab_pin.sym} 320 190 0 0 {name=l39 lab=VRING}
C {lab_pin.sym} 320 160 0 0 {name=l40 lab=VRING}
T {1 fin, static output buffers the dynamic node} 370 150 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 300 280 0 0 {name=M11 l=20n nfin=1}
C {lab_pin.sym} 320 250 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 280 280 0 1 {name=l42 lab=QB}
C {lab_pin.sym} 320 310 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 280 0 0 {name=l44 lab=VSS}
T {1 fin, static output buffers the dynamic node} 370 270 0 0 0.2 0.2 {}

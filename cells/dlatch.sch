v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VRING}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=D}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=DB}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -160 0 0 {name=p7 lab=QB}
C {sym/pmos_lvt.sym} 100 -300 0 0 {name=M6 l=20n nfin=10}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=VRING}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=VRING}
T {10 fins, clocked load, sets the rising tau_s, sized for I-Q skew against ring load} 40 -255 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 360 -300 0 0 {name=M7 l=20n nfin=10}
C {lab_pin.sym} 380 -330 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 340 -300 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 380 -270 0 0 {name=l7 lab=VRING}
C {lab_pin.sym} 380 -300 0 0 {name=l8 lab=VRING}
T {10 fins, matches M6, largest I-Q skew term} 300 -255 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 620 -300 0 0 {name=M3 l=20n nfin=10}
C {lab_pin.sym} 640 -330 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 600 -300 0 0 {name=l10 lab=D}
C {lab_pin.sym} 640 -270 0 0 {name=l11 lab=X}
C {lab_pin.sym} 640 -300 0 0 {name=l12 lab=VSS}
T {10 fins, input pair, sets the falling tau_s} 560 -255 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 880 -300 0 0 {name=M4 l=20n nfin=10}
C {lab_pin.sym} 900 -330 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 860 -300 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 900 -270 0 0 {name=l15 lab=X}
C {lab_pin.sym} 900 -300 0 0 {name=l16 lab=VSS}
T {10 fins, input pair, matches M3} 820 -255 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 -100 0 0 {name=M5 l=20n nfin=20}
C {lab_pin.sym} 120 -130 0 0 {name=l17 lab=X}
C {lab_pin.sym} 80 -100 0 0 {name=l18 lab=VRING}
C {lab_pin.sym} 120 -70 0 0 {name=l19 lab=CK}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=VSS}
T {20 fins, clock switch, in series with each input device} 40 -55 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 360 -100 0 0 {name=M1 l=20n nfin=5}
C {lab_pin.sym} 380 -130 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 340 -100 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 380 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l24 lab=VSS}
T {5 fins, hold pair, half the load so that sampling wins, sets tau_h} 300 -55 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 620 -100 0 0 {name=M2 l=20n nfin=5}
C {lab_pin.sym} 640 -130 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 640 -70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 640 -100 0 0 {name=l28 lab=VSS}
T {5 fins, matches M1, fights M7 on the rising edge} 560 -55 0 0 0.15 0.15 {}
T {samples while CK is low (M6, M7 and M5 on), holds while CK is high} -300 200 0 0 0.2 0.2 {}
T {tau_s rising Q, eq. 2: C_Q (r_on7 || r_on2) = 8.4 ps tt, 10.2 ps ss_cold, C_Q 4.8 fF tt} -300 230 0 0 0.2 0.2 {}
T {tau_s falling QB, eq. 1: C_QB (r_on6 || (r_on3 + r_on5)) = 10.8 ps tt, 12.8 ps ss_cold} -300 260 0 0 0.2 0.2 {}
T {tau_h, eqs. 3 and 4: C_Q R_LQ = 190 ns tt, 4.3 ns ff_hot, against 167 ps of hold at 3 GHz} -300 290 0 0 0.2 0.2 {}
T {values from the divider bench (tau_sample_rise_ps, tau_sample_fall_ps, tau_hold_ns)} -300 320 0 0 0.2 0.2 {}

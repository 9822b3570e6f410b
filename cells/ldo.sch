v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/nmos_lvt.sym} 0 0 0 0 {name=M1 l=40n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode for ibl, tail reference} -40 50 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 200 0 0 0 {name=M2 l=40n nfin=12}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IBL}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=SW}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {6x ibl, 36 ua tail for the pair} 160 50 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 400 0 0 0 {name=M3 l=20n nfin=12}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=SW}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {enable switch, wide for a 10 mv drop} 360 50 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 600 0 0 0 {name=M4 l=30n nfin=16}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {pair in weak inversion for gm} 560 50 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 800 0 0 0 {name=M5 l=30n nfin=16}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBGF}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {pair in weak inversion for gm} 760 50 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 0 200 0 0 {name=M6 l=30n nfin=8}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDD}
T {mirror diode, weak inversion for headroom} -40 250 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 200 200 0 0 {name=M7 l=30n nfin=8}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=GATE}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
T {mirror output, stays saturated with the gate high} 160 250 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 400 200 0 0 {name=M8 l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=GATE}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDD}
T {holds the pass gate at vdd when off} 360 250 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 600 200 0 0 {name=M9 l=20n nfin=2000}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=VRING}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=GATE}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VDD}
T {pass, 5 ma at 115 mv dropout at ss_hot} 560 250 0 0 0.2 0.2 {}
C {res.sym} 0 500 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l37 lab=VRING}
C {lab_pin.sym} 0 530 0 0 {name=l38 lab=FB}
T {divider top, 0.55 v to 0.45 v} -40 550 0 0 0.2 0.2 {}
C {res.sym} 200 500 0 0 {name=R2 value="\{90k*rscale\}" m=1}
C {lab_pin.sym} 200 470 0 0 {name=l39 lab=FB}
C {lab_pin.sym} 200 530 0 0 {name=l40 lab=VSS}
T {divider bottom, 5 ua with r1} 160 550 0 0 0.2 0.2 {}
C {capa.sym} 400 500 0 0 {name=C1 value="\{50p*cscale\}" m=1}
C {lab_pin.sym} 400 470 0 0 {name=l41 lab=VRING}
C {lab_pin.sym} 400 530 0 0 {name=l42 lab=VSS}
T {decoupling, output pole above the loop crossover} 360 550 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=C2 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 600 470 0 0 {name=l43 lab=VRING}
C {lab_pin.sym} 600 530 0 0 {name=l44 lab=FB}
T {lead across r1 for phase margin} 560 550 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=C3 value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 800 470 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 800 530 0 0 {name=l46 lab=FB}
T {supply feedforward, see doc/regulator.md} 760 550 0 0 0.2 0.2 {}
C {res.sym} 0 700 0 0 {name=R3 value="\{4.7Meg*rscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=l47 lab=VBG}
C {lab_pin.sym} 0 730 0 0 {name=l48 lab=VBGF}
T {vbg noise filter with c4, corner near 0.34 mhz, large so its own noise is small above the pll bandwidth} -40 750 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=C4 value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 200 670 0 0 {name=l49 lab=VBGF}
C {lab_pin.sym} 200 730 0 0 {name=l50 lab=VSS}
T {small, so it charges through the 2 kohm vbg source within 2 ns of power-up} 160 750 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 400 700 0 0 {name=M10 l=20n nfin=16}
C {lab_pin.sym} 420 670 0 0 {name=l51 lab=VBGF}
C {lab_pin.sym} 380 700 0 0 {name=l52 lab=HOLDB}
C {lab_pin.sym} 420 730 0 0 {name=l53 lab=VBG}
C {lab_pin.sym} 420 700 0 0 {name=l54 lab=VBG}
T {bypasses r3 while hold is high so vbgf follows vbg, 16 fins for ss_cold, body on vbg to keep vdd off vbgf} 360 750 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 600 700 0 0 {name=M11 l=20n nfin=16}
C {lab_pin.sym} 620 670 0 0 {name=l55 lab=VBGF}
C {lab_pin.sym} 580 700 0 0 {name=l56 lab=HOLD}
C {lab_pin.sym} 620 730 0 0 {name=l57 lab=VBG}
C {lab_pin.sym} 620 700 0 0 {name=l58 lab=VSS}
T {charges vbgf from zero, equal to m10 so their charge at turn-off cancels} 560 750 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 800 700 0 0 {name=M12 l=20n nfin=1}
C {lab_pin.sym} 820 670 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 780 700 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 820 730 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 820 700 0 0 {name=l62 lab=VDD}
T {enable complement} 760 750 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 900 0 0 {name=M13 l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=VSS}
T {minimum size, logic level only} -40 950 0 0 0.2 0.2 {}
C {capa.sym} 200 900 0 0 {name=C5 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 200 870 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 200 930 0 0 {name=l68 lab=SLEW}
T {supply slew sense, large against the gates on slew} 160 950 0 0 0.2 0.2 {}
C {res.sym} 400 900 0 0 {name=R4 value="\{20Meg*rscale\}" m=1}
C {lab_pin.sym} 400 870 0 0 {name=l69 lab=SLEW}
C {lab_pin.sym} 400 930 0 0 {name=l70 lab=VSS}
T {leaker, 20 us with c5 so the hold covers ramps up to 30 to 50 us, tracks r3 c4 over rscale and cscale} 360 950 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 600 900 0 0 {name=M14 l=20n nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=STACK}
C {lab_pin.sym} 580 900 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=VDD}
T {hold nor, pull-up} 560 950 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 800 900 0 0 {name=M15 l=20n nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=HOLDB}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=SLEW}
C {lab_pin.sym} 820 930 0 0 {name=l77 lab=STACK}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=VDD}
T {hold nor, pull-up} 760 950 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 1100 0 0 {name=M16 l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=HOLDB}
C {lab_pin.sym} -20 1100 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 20 1130 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=VSS}
T {hold while disabled} -40 1150 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 200 1100 0 0 {name=M17 l=20n nfin=2}
C {lab_pin.sym} 220 1070 0 0 {name=l83 lab=HOLDB}
C {lab_pin.sym} 180 1100 0 0 {name=l84 lab=SLEW}
C {lab_pin.sym} 220 1130 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l86 lab=VSS}
T {hold while the supply moves, twice the pull-up stack so slew trips low} 160 1150 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 400 1100 0 0 {name=M18 l=20n nfin=1}
C {lab_pin.sym} 420 1070 0 0 {name=l87 lab=HOLD}
C {lab_pin.sym} 380 1100 0 0 {name=l88 lab=HOLDB}
C {lab_pin.sym} 420 1130 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 420 1100 0 0 {name=l90 lab=VDD}
T {hold complement for m11} 360 1150 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 600 1100 0 0 {name=M19 l=20n nfin=1}
C {lab_pin.sym} 620 1070 0 0 {name=l91 lab=HOLD}
C {lab_pin.sym} 580 1100 0 0 {name=l92 lab=HOLDB}
C {lab_pin.sym} 620 1130 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l94 lab=VSS}
T {hold complement for m11} 560 1150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=VBG}
C {ipin.sym} -300 20 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 60 0 0 {name=p5 lab=IBL}
C {opin.sym} -300 100 0 0 {name=p6 lab=VRING}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VRING}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=BAND4}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=BAND3}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=BAND2}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=BAND1}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=BAND0}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=INP}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=INN}
C {opin.sym} -300 0 0 0 {name=p11 lab=OUTP}
C {opin.sym} -300 40 0 0 {name=p12 lab=OUTN}
C {sym/pmos_lvt.sym} 0 -300 0 0 {name=M1 l=20n nfin=60}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VRING}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VRING}
T {60 fins, minimum length for the band ratio, its fight with M8 and M10 sets the rail sensitivity} 60 -320 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 -150 0 0 {name=M2 l=20n nfin=96}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {96 fins, flips the cross pair through the footers} 60 -170 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 400 -300 0 0 {name=M3 l=20n nfin=60}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=VRING}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VRING}
T {60 fins, as M1} 460 -320 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 400 -150 0 0 {name=M4 l=20n nfin=96}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=SN}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=VSS}
T {96 fins, as M2} 460 -170 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 0 50 0 0 {name=M5 l=40n nfin=12}
C {lab_pin.sym} 20 20 0 0 {name=l17 lab=SN}
C {lab_pin.sym} -20 50 0 0 {name=l18 lab=VCTRL}
C {lab_pin.sym} 20 80 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l20 lab=VSS}
T {12 fins, starving footer, carries kvco above 0.3 V} 60 30 0 0 0.2 0.2 {}
C {res.sym} 400 50 0 0 {name=R1 value="\{200*rscale\}" m=1}
C {lab_pin.sym} 400 20 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 400 80 0 0 {name=l22 lab=VSS}
T {200 ohm always-on footer, sets the lowest frequency without a rail-driven gate} 430 30 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 800 50 0 0 {name=M6 l=40n nfin=12}
C {lab_pin.sym} 820 20 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 780 50 0 0 {name=l24 lab=VCTRL}
C {lab_pin.sym} 820 80 0 0 {name=l25 lab=VRING}
C {lab_pin.sym} 820 50 0 0 {name=l26 lab=VRING}
T {12 fins, bleeder, carries kvco below 0.3 V where M5 is in weak inversion} 860 30 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 800 -300 0 0 {name=M7 l=20n nfin=96}
C {lab_pin.sym} 820 -330 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 780 -300 0 0 {name=l28 lab=OUTP}
C {lab_pin.sym} 820 -270 0 0 {name=l29 lab=VRING}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=VRING}
T {96 fins, holds the outputs apart, slows the starved fall as the rail rises} 860 -320 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 800 -150 0 0 {name=M8 l=20n nfin=96}
C {lab_pin.sym} 820 -180 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 780 -150 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 820 -120 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=VSS}
T {96 fins, holds the outputs apart, slows the rise as the rail rises} 860 -170 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1200 -300 0 0 {name=M9 l=20n nfin=96}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 1220 -270 0 0 {name=l37 lab=VRING}
C {lab_pin.sym} 1220 -300 0 0 {name=l38 lab=VRING}
T {96 fins, as M7} 1260 -320 0 0 0.2 0.2 {}
C {sym/nmos_lvt.sym} 1200 -150 0 0 {name=M10 l=20n nfin=96}
C {lab_pin.sym} 1220 -180 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 1180 -150 0 0 {name=l40 lab=OUTN}
C {lab_pin.sym} 1220 -120 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 -150 0 0 {name=l42 lab=VSS}
T {96 fins, as M8} 1260 -170 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=C1 value="\{2.14f*cscale\}" m=1}
C {lab_pin.sym} 0 220 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 0 280 0 0 {name=l44 lab=BP0}
T {2.14 fF, band bit 0, binary weight 1} 30 230 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 150 310 0 0 {name=M11 l=20n nfin=5}
C {lab_pin.sym} 170 280 0 0 {name=l45 lab=BP0}
C {lab_pin.sym} 130 310 0 0 {name=l46 lab=BAND0}
C {lab_pin.sym} 170 340 0 0 {name=l47 lab=VRING}
C {lab_pin.sym} 170 310 0 0 {name=l48 lab=VRING}
T {5 fins, minimum length, off for a high band bit, small off-state load} 210 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C2 value="\{2.14f*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=BN0}
T {2.14 fF, band bit 0, binary weight 1} 30 480 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 150 560 0 0 {name=M12 l=20n nfin=5}
C {lab_pin.sym} 170 530 0 0 {name=l51 lab=BN0}
C {lab_pin.sym} 130 560 0 0 {name=l52 lab=BAND0}
C {lab_pin.sym} 170 590 0 0 {name=l53 lab=VRING}
C {lab_pin.sym} 170 560 0 0 {name=l54 lab=VRING}
T {5 fins, minimum length, off for a high band bit, small off-state load} 210 540 0 0 0.2 0.2 {}
C {capa.sym} 400 250 0 0 {name=C3 value="\{4.28f*cscale\}" m=1}
C {lab_pin.sym} 400 220 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 400 280 0 0 {name=l56 lab=BP1}
T {4.28 fF, band bit 1, binary weight 2} 430 230 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 550 310 0 0 {name=M13 l=20n nfin=10}
C {lab_pin.sym} 570 280 0 0 {name=l57 lab=BP1}
C {lab_pin.sym} 530 310 0 0 {name=l58 lab=BAND1}
C {lab_pin.sym} 570 340 0 0 {name=l59 lab=VRING}
C {lab_pin.sym} 570 310 0 0 {name=l60 lab=VRING}
T {10 fins, minimum length, off for a high band bit, small off-state load} 610 290 0 0 0.2 0.2 {}
C {capa.sym} 400 500 0 0 {name=C4 value="\{4.28f*cscale\}" m=1}
C {lab_pin.sym} 400 470 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 400 530 0 0 {name=l62 lab=BN1}
T {4.28 fF, band bit 1, binary weight 2} 430 480 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 550 560 0 0 {name=M14 l=20n nfin=10}
C {lab_pin.sym} 570 530 0 0 {name=l63 lab=BN1}
C {lab_pin.sym} 530 560 0 0 {name=l64 lab=BAND1}
C {lab_pin.sym} 570 590 0 0 {name=l65 lab=VRING}
C {lab_pin.sym} 570 560 0 0 {name=l66 lab=VRING}
T {10 fins, minimum length, off for a high band bit, small off-state load} 610 540 0 0 0.2 0.2 {}
C {capa.sym} 800 250 0 0 {name=C5 value="\{8.56f*cscale\}" m=1}
C {lab_pin.sym} 800 220 0 0 {name=l67 lab=OUTP}
C {lab_pin.sym} 800 280 0 0 {name=l68 lab=BP2}
T {8.56 fF, band bit 2, binary weight 4} 830 230 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 950 310 0 0 {name=M15 l=20n nfin=20}
C {lab_pin.sym} 970 280 0 0 {name=l69 lab=BP2}
C {lab_pin.sym} 930 310 0 0 {name=l70 lab=BAND2}
C {lab_pin.sym} 970 340 0 0 {name=l71 lab=VRING}
C {lab_pin.sym} 970 310 0 0 {name=l72 lab=VRING}
T {20 fins, minimum length, off for a high band bit, small off-state load} 1010 290 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=C6 value="\{8.56f*cscale\}" m=1}
C {lab_pin.sym} 800 470 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 800 530 0 0 {name=l74 lab=BN2}
T {8.56 fF, band bit 2, binary weight 4} 830 480 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 950 560 0 0 {name=M16 l=20n nfin=20}
C {lab_pin.sym} 970 530 0 0 {name=l75 lab=BN2}
C {lab_pin.sym} 930 560 0 0 {name=l76 lab=BAND2}
C {lab_pin.sym} 970 590 0 0 {name=l77 lab=VRING}
C {lab_pin.sym} 970 560 0 0 {name=l78 lab=VRING}
T {20 fins, minimum length, off for a high band bit, small off-state load} 1010 540 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=C7 value="\{17.12f*cscale\}" m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 1200 280 0 0 {name=l80 lab=BP3}
T {17.12 fF, band bit 3, binary weight 8} 1230 230 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1350 310 0 0 {name=M17 l=20n nfin=40}
C {lab_pin.sym} 1370 280 0 0 {name=l81 lab=BP3}
C {lab_pin.sym} 1330 310 0 0 {name=l82 lab=BAND3}
C {lab_pin.sym} 1370 340 0 0 {name=l83 lab=VRING}
C {lab_pin.sym} 1370 310 0 0 {name=l84 lab=VRING}
T {40 fins, minimum length, off for a high band bit, small off-state load} 1410 290 0 0 0.2 0.2 {}
C {capa.sym} 1200 500 0 0 {name=C8 value="\{17.12f*cscale\}" m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 1200 530 0 0 {name=l86 lab=BN3}
T {17.12 fF, band bit 3, binary weight 8} 1230 480 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1350 560 0 0 {name=M18 l=20n nfin=40}
C {lab_pin.sym} 1370 530 0 0 {name=l87 lab=BN3}
C {lab_pin.sym} 1330 560 0 0 {name=l88 lab=BAND3}
C {lab_pin.sym} 1370 590 0 0 {name=l89 lab=VRING}
C {lab_pin.sym} 1370 560 0 0 {name=l90 lab=VRING}
T {40 fins, minimum length, off for a high band bit, small off-state load} 1410 540 0 0 0.2 0.2 {}
C {capa.sym} 1600 250 0 0 {name=C9 value="\{34.24f*cscale\}" m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 1600 280 0 0 {name=l92 lab=BP4}
T {34.24 fF, band bit 4, binary weight 16} 1630 230 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1750 310 0 0 {name=M19 l=20n nfin=80}
C {lab_pin.sym} 1770 280 0 0 {name=l93 lab=BP4}
C {lab_pin.sym} 1730 310 0 0 {name=l94 lab=BAND4}
C {lab_pin.sym} 1770 340 0 0 {name=l95 lab=VRING}
C {lab_pin.sym} 1770 310 0 0 {name=l96 lab=VRING}
T {80 fins, minimum length, off for a high band bit, small off-state load} 1810 290 0 0 0.2 0.2 {}
C {capa.sym} 1600 500 0 0 {name=C10 value="\{34.24f*cscale\}" m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1600 530 0 0 {name=l98 lab=BN4}
T {34.24 fF, band bit 4, binary weight 16} 1630 480 0 0 0.2 0.2 {}
C {sym/pmos_lvt.sym} 1750 560 0 0 {name=M20 l=20n nfin=80}
C {lab_pin.sym} 1770 530 0 0 {name=l99 lab=BN4}
C {lab_pin.sym} 1730 560 0 0 {name=l100 lab=BAND4}
C {lab_pin.sym} 1770 590 0 0 {name=l101 lab=VRING}
C {lab_pin.sym} 1770 560 0 0 {name=l102 lab=VRING}
T {80 fins, minimum length, off for a high band bit, small off-state load} 1810 540 0 0 0.2 0.2 {}

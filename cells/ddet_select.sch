v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=FI}
C {ipin.sym} 0 280 0 0 {name=p4 lab=FIB}
C {ipin.sym} 0 520 0 0 {name=p5 lab=FQ}
C {ipin.sym} 0 760 0 0 {name=p6 lab=FQB}
C {ipin.sym} 0 1000 0 0 {name=p7 lab=FR}
C {ipin.sym} -100 1700 0 0 {name=p8 lab=SEL1}
C {ipin.sym} -100 1860 0 0 {name=p9 lab=SEL0}
C {ipin.sym} -100 1040 0 0 {name=p10 lab=ZERO}
C {opin.sym} 560 500 0 0 {name=p11 lab=SIG}
C {opin.sym} 560 1300 0 0 {name=p12 lab=REFS}
C {sym/nmos_lvt.sym} 120 70 0 0 {name=MS0 l=20n nfin=4}
C {lab_pin.sym} 140 70 0 0 {name=l1 lab=VSS}
C {sym/nmos_lvt.sym} 120 310 0 0 {name=MS1 l=20n nfin=4}
C {lab_pin.sym} 140 310 0 0 {name=l2 lab=VSS}
C {sym/nmos_lvt.sym} 120 550 0 0 {name=MS2 l=20n nfin=4}
C {lab_pin.sym} 140 550 0 0 {name=l3 lab=VSS}
C {sym/nmos_lvt.sym} 120 790 0 0 {name=MS3 l=20n nfin=4}
C {lab_pin.sym} 140 790 0 0 {name=l4 lab=VSS}
C {sym/nmos_lvt.sym} 120 1030 0 0 {name=MSZ l=20n nfin=4}
C {lab_pin.sym} 100 1030 0 1 {name=l5 lab=ZERO}
C {lab_pin.sym} 140 1030 0 0 {name=l6 lab=VSS}
C {sym/nmos_lvt.sym} 120 1180 0 0 {name=MSR l=20n nfin=4}
C {lab_pin.sym} 100 1180 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 140 1180 0 0 {name=l8 lab=VSS}
C {sym/nmos_lvt.sym} 120 1330 0 0 {name=MSD0 l=20n nfin=4}
C {lab_pin.sym} 100 1330 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 140 1330 0 0 {name=l10 lab=VSS}
C {sym/nmos_lvt.sym} 220 1330 0 0 {name=MSD1 l=20n nfin=4}
C {lab_pin.sym} 200 1330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 240 1330 0 0 {name=l12 lab=VSS}
C {sym/nmos_lvt.sym} 320 1330 0 0 {name=MSD2 l=20n nfin=4}
C {lab_pin.sym} 300 1330 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 340 1330 0 0 {name=l14 lab=VSS}
C {sym/nmos_lvt.sym} 420 1330 0 0 {name=MSD3 l=20n nfin=4}
C {lab_pin.sym} 400 1330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 1330 0 0 {name=l16 lab=VSS}
C {sym/pmos_lvt.sym} 100 1700 0 0 {name=XS1P l=20n nfin=2}
C {lab_pin.sym} 120 1670 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 1700 0 1 {name=l18 lab=SEL1}
C {lab_pin.sym} 120 1700 0 0 {name=l19 lab=VDD}
C {sym/nmos_lvt.sym} 100 1800 0 0 {name=XS1N l=20n nfin=2}
C {lab_pin.sym} 80 1800 0 1 {name=l20 lab=SEL1}
C {lab_pin.sym} 120 1830 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 1800 0 0 {name=l22 lab=VSS}
C {sym/pmos_lvt.sym} 240 1700 0 0 {name=XS0P l=20n nfin=2}
C {lab_pin.sym} 260 1670 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 1700 0 1 {name=l24 lab=SEL0}
C {lab_pin.sym} 260 1700 0 0 {name=l25 lab=VDD}
C {sym/nmos_lvt.sym} 240 1800 0 0 {name=XS0N l=20n nfin=2}
C {lab_pin.sym} 220 1800 0 1 {name=l26 lab=SEL0}
C {lab_pin.sym} 260 1830 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 260 1800 0 0 {name=l28 lab=VSS}
C {sym/pmos_lvt.sym} 460 1700 0 0 {name=XD0P0 l=20n nfin=2}
C {lab_pin.sym} 480 1670 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 440 1700 0 1 {name=l30 lab=SEL1}
C {lab_pin.sym} 480 1700 0 0 {name=l31 lab=VDD}
C {sym/pmos_lvt.sym} 460 1780 0 0 {name=XD0P1 l=20n nfin=2}
C {lab_pin.sym} 440 1780 0 1 {name=l32 lab=SEL0}
C {lab_pin.sym} 480 1780 0 0 {name=l33 lab=VDD}
C {sym/pmos_lvt.sym} 460 1860 0 0 {name=XD0P2 l=20n nfin=2}
C {lab_pin.sym} 440 1860 0 1 {name=l34 lab=ZERO}
C {lab_pin.sym} 480 1860 0 0 {name=l35 lab=VDD}
C {sym/nmos_lvt.sym} 460 1980 0 0 {name=XD0N0 l=20n nfin=2}
C {lab_pin.sym} 440 1980 0 1 {name=l36 lab=SEL1}
C {lab_pin.sym} 480 2010 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 480 1980 0 0 {name=l38 lab=VSS}
C {sym/nmos_lvt.sym} 560 1980 0 0 {name=XD0N1 l=20n nfin=2}
C {lab_pin.sym} 540 1980 0 1 {name=l39 lab=SEL0}
C {lab_pin.sym} 580 2010 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 580 1980 0 0 {name=l41 lab=VSS}
C {sym/nmos_lvt.sym} 660 1980 0 0 {name=XD0N2 l=20n nfin=2}
C {lab_pin.sym} 640 1980 0 1 {name=l42 lab=ZERO}
C {lab_pin.sym} 680 2010 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 680 1980 0 0 {name=l44 lab=VSS}
C {sym/pmos_lvt.sym} 820 1700 0 0 {name=XD1P0 l=20n nfin=2}
C {lab_pin.sym} 840 1670 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 800 1700 0 1 {name=l46 lab=SEL1}
C {lab_pin.sym} 840 1700 0 0 {name=l47 lab=VDD}
C {sym/pmos_lvt.sym} 820 1780 0 0 {name=XD1P1 l=20n nfin=2}
C {lab_pin.sym} 840 1780 0 0 {name=l48 lab=VDD}
C {sym/pmos_lvt.sym} 820 1860 0 0 {name=XD1P2 l=20n nfin=2}
C {lab_pin.sym} 800 1860 0 1 {name=l49 lab=ZERO}
C {lab_pin.sym} 840 1860 0 0 {name=l50 lab=VDD}
C {sym/nmos_lvt.sym} 820 1980 0 0 {name=XD1N0 l=20n nfin=2}
C {lab_pin.sym} 800 1980 0 1 {name=l51 lab=SEL1}
C {lab_pin.sym} 840 2010 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 840 1980 0 0 {name=l53 lab=VSS}
C {sym/nmos_lvt.sym} 920 1980 0 0 {name=XD1N1 l=20n nfin=2}
C {lab_pin.sym} 940 2010 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 940 1980 0 0 {name=l55 lab=VSS}
C {sym/nmos_lvt.sym} 1020 1980 0 0 {name=XD1N2 l=20n nfin=2}
C {lab_pin.sym} 1000 1980 0 1 {name=l56 lab=ZERO}
C {lab_pin.sym} 1040 2010 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1040 1980 0 0 {name=l58 lab=VSS}
C {sym/pmos_lvt.sym} 1180 1700 0 0 {name=XD2P0 l=20n nfin=2}
C {lab_pin.sym} 1200 1670 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1200 1700 0 0 {name=l60 lab=VDD}
C {sym/pmos_lvt.sym} 1180 1780 0 0 {name=XD2P1 l=20n nfin=2}
C {lab_pin.sym} 1160 1780 0 1 {name=l61 lab=SEL0}
C {lab_pin.sym} 1200 1780 0 0 {name=l62 lab=VDD}
C {sym/pmos_lvt.sym} 1180 1860 0 0 {name=XD2P2 l=20n nfin=2}
C {lab_pin.sym} 1160 1860 0 1 {name=l63 lab=ZERO}
C {lab_pin.sym} 1200 1860 0 0 {name=l64 lab=VDD}
C {sym/nmos_lvt.sym} 1180 1980 0 0 {name=XD2N0 l=20n nfin=2}
C {lab_pin.sym} 1200 2010 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1200 1980 0 0 {name=l66 lab=VSS}
C {sym/nmos_lvt.sym} 1280 1980 0 0 {name=XD2N1 l=20n nfin=2}
C {lab_pin.sym} 1260 1980 0 1 {name=l67 lab=SEL0}
C {lab_pin.sym} 1300 2010 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1300 1980 0 0 {name=l69 lab=VSS}
C {sym/nmos_lvt.sym} 1380 1980 0 0 {name=XD2N2 l=20n nfin=2}
C {lab_pin.sym} 1360 1980 0 1 {name=l70 lab=ZERO}
C {lab_pin.sym} 1400 2010 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1400 1980 0 0 {name=l72 lab=VSS}
C {sym/pmos_lvt.sym} 1540 1700 0 0 {name=XD3P0 l=20n nfin=2}
C {lab_pin.sym} 1560 1670 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1560 1700 0 0 {name=l74 lab=VDD}
C {sym/pmos_lvt.sym} 1540 1780 0 0 {name=XD3P1 l=20n nfin=2}
C {lab_pin.sym} 1560 1780 0 0 {name=l75 lab=VDD}
C {sym/pmos_lvt.sym} 1540 1860 0 0 {name=XD3P2 l=20n nfin=2}
C {lab_pin.sym} 1520 1860 0 1 {name=l76 lab=ZERO}
C {lab_pin.sym} 1560 1860 0 0 {name=l77 lab=VDD}
C {sym/nmos_lvt.sym} 1540 1980 0 0 {name=XD3N0 l=20n nfin=2}
C {lab_pin.sym} 1560 2010 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1560 1980 0 0 {name=l79 lab=VSS}
C {sym/nmos_lvt.sym} 1640 1980 0 0 {name=XD3N1 l=20n nfin=2}
C {lab_pin.sym} 1660 2010 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1660 1980 0 0 {name=l81 lab=VSS}
C {sym/nmos_lvt.sym} 1740 1980 0 0 {name=XD3N2 l=20n nfin=2}
C {lab_pin.sym} 1720 1980 0 1 {name=l82 lab=ZERO}
C {lab_pin.sym} 1760 2010 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1760 1980 0 0 {name=l84 lab=VSS}
T {4 fins, passes a gate, no dc} 150 108 0 0 0.15 0.15 {}
T {both inputs on the reference} 150 1068 0 0 0.15 0.15 {}
T {matches the select on refs} 150 1218 0 0 0.15 0.15 {}
T {off dummies, equal load on sig and refs} 150 1368 0 0 0.15 0.15 {}
T {minimum 2 fins, static select} 490 2018 0 0 0.15 0.15 {}
T {generated by cells/draw_ddet_select.py} 0 -90 0 0 0.2 0.2 {}
N 140 1000 155 1000 {lab=FR}
N 155 1000 155 1305 {lab=FR}
N 140 1150 155 1150 {lab=FR}
N 155 1150 155 1305 {lab=FR}
N 140 1300 155 1300 {lab=FR}
N 155 1300 155 1305 {lab=FR}
N 240 1300 255 1300 {lab=FR}
N 255 1300 255 1305 {lab=FR}
N 340 1300 355 1300 {lab=FR}
N 355 1300 355 1305 {lab=FR}
N 440 1300 455 1300 {lab=FR}
N 455 1300 455 1305 {lab=FR}
N 0 1000 15 1000 {lab=FR}
N 15 1000 15 1305 {lab=FR}
N 15 1305 455 1305 {lab=FR}
N 140 1210 165 1210 {lab=REFS}
N 165 1210 165 1365 {lab=REFS}
N 140 1360 140 1365 {lab=REFS}
N 240 1360 240 1365 {lab=REFS}
N 340 1360 340 1365 {lab=REFS}
N 440 1360 440 1365 {lab=REFS}
N 560 1300 545 1300 {lab=REFS}
N 545 1300 545 1365 {lab=REFS}
N 140 1365 545 1365 {lab=REFS}
N 140 100 155 100 {lab=SIG}
N 155 100 155 585 {lab=SIG}
N 140 340 155 340 {lab=SIG}
N 155 340 155 585 {lab=SIG}
N 140 580 140 585 {lab=SIG}
N 140 820 155 820 {lab=SIG}
N 155 820 155 585 {lab=SIG}
N 140 1060 165 1060 {lab=SIG}
N 165 1060 165 585 {lab=SIG}
N 560 500 545 500 {lab=SIG}
N 545 500 545 585 {lab=SIG}
N 140 585 545 585 {lab=SIG}
N 260 1730 260 1785 {lab=sel0b}
N 260 1770 275 1770 {lab=sel0b}
N 275 1770 275 1785 {lab=sel0b}
N 800 1780 785 1780 {lab=sel0b}
N 785 1780 785 1785 {lab=sel0b}
N 900 1980 885 1980 {lab=sel0b}
N 885 1980 885 1785 {lab=sel0b}
N 1520 1780 1505 1780 {lab=sel0b}
N 1505 1780 1505 1785 {lab=sel0b}
N 1620 1980 1605 1980 {lab=sel0b}
N 1605 1980 1605 1785 {lab=sel0b}
N 260 1785 1605 1785 {lab=sel0b}
N 120 1730 120 1775 {lab=sel1b}
N 120 1770 135 1770 {lab=sel1b}
N 135 1770 135 1775 {lab=sel1b}
N 1160 1700 1145 1700 {lab=sel1b}
N 1145 1700 1145 1775 {lab=sel1b}
N 1160 1980 1145 1980 {lab=sel1b}
N 1145 1980 1145 1775 {lab=sel1b}
N 1520 1700 1505 1700 {lab=sel1b}
N 1505 1700 1505 1775 {lab=sel1b}
N 1520 1980 1495 1980 {lab=sel1b}
N 1495 1980 1495 1775 {lab=sel1b}
N 120 1775 1505 1775 {lab=sel1b}
N 100 70 85 70 {lab=s0}
N 85 70 85 1955 {lab=s0}
N 480 1890 480 1955 {lab=s0}
N 480 1950 495 1950 {lab=s0}
N 495 1950 495 1955 {lab=s0}
N 580 1950 595 1950 {lab=s0}
N 595 1950 595 1955 {lab=s0}
N 680 1950 695 1950 {lab=s0}
N 695 1950 695 1955 {lab=s0}
N 85 1955 695 1955 {lab=s0}
N 100 310 75 310 {lab=s1}
N 75 310 75 1965 {lab=s1}
N 840 1890 840 1965 {lab=s1}
N 840 1950 855 1950 {lab=s1}
N 855 1950 855 1965 {lab=s1}
N 940 1950 955 1950 {lab=s1}
N 955 1950 955 1965 {lab=s1}
N 1040 1950 1055 1950 {lab=s1}
N 1055 1950 1055 1965 {lab=s1}
N 75 1965 1055 1965 {lab=s1}
N 100 550 65 550 {lab=s2}
N 65 550 65 1945 {lab=s2}
N 1200 1890 1200 1945 {lab=s2}
N 1200 1950 1200 1945 {lab=s2}
N 1300 1950 1300 1945 {lab=s2}
N 1400 1950 1400 1945 {lab=s2}
N 65 1945 1400 1945 {lab=s2}
N 100 790 55 790 {lab=s3}
N 55 790 55 1975 {lab=s3}
N 1560 1890 1560 1975 {lab=s3}
N 1560 1950 1575 1950 {lab=s3}
N 1575 1950 1575 1975 {lab=s3}
N 1660 1950 1675 1950 {lab=s3}
N 1675 1950 1675 1975 {lab=s3}
N 1760 1950 1775 1950 {lab=s3}
N 1775 1950 1775 1975 {lab=s3}
N 55 1975 1775 1975 {lab=s3}
N 0 40 140 40 {lab=FI}
N 0 280 140 280 {lab=FIB}
N 0 520 140 520 {lab=FQ}
N 0 760 140 760 {lab=FQB}
N 480 1730 480 1750 {lab=xd0_0}
N 480 1810 480 1830 {lab=xd0_1}
N 840 1730 840 1750 {lab=xd1_0}
N 840 1810 840 1830 {lab=xd1_1}
N 1200 1730 1200 1750 {lab=xd2_0}
N 1200 1810 1200 1830 {lab=xd2_1}
N 1560 1730 1560 1750 {lab=xd3_0}
N 1560 1810 1560 1830 {lab=xd3_1}

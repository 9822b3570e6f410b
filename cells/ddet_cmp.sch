v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 170 0 0 {name=p3 lab=SIG}
C {ipin.sym} -100 470 0 0 {name=p4 lab=REFS}
C {ipin.sym} 300 760 0 0 {name=p5 lab=REF}
C {ipin.sym} -100 860 0 0 {name=p6 lab=CHOP}
C {ipin.sym} 300 1060 0 0 {name=p7 lab=EN}
C {ipin.sym} 440 400 0 0 {name=p8 lab=VTRIM}
C {ipin.sym} 1140 460 0 0 {name=p9 lab=VMID}
C {opin.sym} 1300 840 0 0 {name=p10 lab=ENB}
C {opin.sym} 2400 160 0 0 {name=p11 lab=CMP}
C {sym/nmos_lvt.sym} 100 200 0 0 {name=MC1 l=20n nfin=4}
C {lab_pin.sym} 80 200 0 1 {name=l1 lab=CHOPB}
C {lab_pin.sym} 120 230 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 200 0 0 {name=l3 lab=VSS}
C {sym/nmos_lvt.sym} 100 500 0 0 {name=MC2 l=20n nfin=4}
C {lab_pin.sym} 80 500 0 1 {name=l4 lab=CHOPB}
C {lab_pin.sym} 120 530 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 120 500 0 0 {name=l6 lab=VSS}
C {sym/nmos_lvt.sym} 220 360 0 0 {name=MC3 l=20n nfin=4}
C {lab_pin.sym} 200 360 0 1 {name=l7 lab=CHOP}
C {lab_pin.sym} 240 360 0 0 {name=l8 lab=VSS}
C {sym/nmos_lvt.sym} 220 640 0 0 {name=MC4 l=20n nfin=4}
C {lab_pin.sym} 200 640 0 1 {name=l9 lab=CHOP}
C {lab_pin.sym} 240 640 0 0 {name=l10 lab=VSS}
C {sym/pmos_lvt.sym} 100 860 0 0 {name=XCP l=20n nfin=2}
C {lab_pin.sym} 120 830 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 80 860 0 1 {name=l12 lab=CHOP}
C {lab_pin.sym} 120 890 0 0 {name=l13 lab=CHOPB}
C {lab_pin.sym} 120 860 0 0 {name=l14 lab=VDD}
C {sym/nmos_lvt.sym} 100 960 0 0 {name=XCN l=20n nfin=2}
C {lab_pin.sym} 120 930 0 0 {name=l15 lab=CHOPB}
C {lab_pin.sym} 80 960 0 1 {name=l16 lab=CHOP}
C {lab_pin.sym} 120 990 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 120 960 0 0 {name=l18 lab=VSS}
C {capa.sym} 420 260 0 0 {name=CINP value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 420 290 0 0 {name=l19 lab=VSS}
C {capa.sym} 420 560 0 0 {name=CINN value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 420 590 0 0 {name=l20 lab=VSS}
C {sym/pmos_lvt.sym} 500 60 0 0 {name=MR1 l=20n nfin=2}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 60 0 1 {name=l22 lab=CLK}
C {lab_pin.sym} 520 90 0 0 {name=l23 lab=dp}
C {lab_pin.sym} 520 60 0 0 {name=l24 lab=VDD}
C {sym/pmos_lvt.sym} 600 60 0 0 {name=MR2 l=20n nfin=2}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 60 0 1 {name=l26 lab=CLK}
C {lab_pin.sym} 620 90 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=VDD}
C {sym/pmos_lvt.sym} 720 60 0 0 {name=ML1 l=20n nfin=4}
C {lab_pin.sym} 740 30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 700 60 0 1 {name=l30 lab=xp}
C {lab_pin.sym} 740 60 0 0 {name=l31 lab=VDD}
C {sym/pmos_lvt.sym} 880 60 0 0 {name=ML2 l=20n nfin=4}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 900 60 0 0 {name=l33 lab=VDD}
C {sym/pmos_lvt.sym} 1000 60 0 0 {name=MR3 l=20n nfin=2}
C {lab_pin.sym} 1020 30 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 980 60 0 1 {name=l35 lab=CLK}
C {lab_pin.sym} 1020 60 0 0 {name=l36 lab=VDD}
C {sym/pmos_lvt.sym} 1100 60 0 0 {name=MR4 l=20n nfin=2}
C {lab_pin.sym} 1120 30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 60 0 1 {name=l38 lab=CLK}
C {lab_pin.sym} 1120 90 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 1120 60 0 0 {name=l40 lab=VDD}
C {sym/nmos_lvt.sym} 720 160 0 0 {name=ML3 l=20n nfin=4}
C {lab_pin.sym} 740 160 0 0 {name=l41 lab=VSS}
C {sym/nmos_lvt.sym} 880 160 0 0 {name=ML4 l=20n nfin=4}
C {lab_pin.sym} 900 160 0 0 {name=l42 lab=VSS}
C {sym/nmos_lvt.sym} 720 400 0 0 {name=MIP l=20n nfin=16}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=VSS}
C {sym/nmos_lvt.sym} 880 400 0 0 {name=MIN l=20n nfin=16}
C {lab_pin.sym} 900 400 0 0 {name=l45 lab=VSS}
C {sym/nmos_lvt.sym} 580 400 0 0 {name=MAP l=20n nfin=12}
C {lab_pin.sym} 600 400 0 0 {name=l46 lab=VSS}
C {sym/nmos_lvt.sym} 1020 400 0 0 {name=MAN l=20n nfin=12}
C {lab_pin.sym} 1040 400 0 0 {name=l47 lab=VSS}
C {sym/nmos_lvt.sym} 800 560 0 0 {name=MT l=20n nfin=24}
C {lab_pin.sym} 780 560 0 1 {name=l48 lab=CLK}
C {lab_pin.sym} 820 590 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 820 560 0 0 {name=l50 lab=VSS}
C {sym/pmos_lvt.sym} 1300 60 0 0 {name=XBNP l=20n nfin=2}
C {lab_pin.sym} 1320 30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1320 60 0 0 {name=l52 lab=VDD}
C {sym/nmos_lvt.sym} 1300 160 0 0 {name=XBNN l=20n nfin=2}
C {lab_pin.sym} 1320 190 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l54 lab=VSS}
C {sym/pmos_lvt.sym} 1420 60 0 0 {name=XBPP l=20n nfin=2}
C {lab_pin.sym} 1440 30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1440 60 0 0 {name=l56 lab=VDD}
C {sym/nmos_lvt.sym} 1420 160 0 0 {name=XBPN l=20n nfin=2}
C {lab_pin.sym} 1440 190 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1440 160 0 0 {name=l58 lab=VSS}
C {sym/pmos_lvt.sym} 1560 60 0 0 {name=XLAP0 l=20n nfin=2}
C {lab_pin.sym} 1580 30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 60 0 0 {name=l60 lab=VDD}
C {sym/pmos_lvt.sym} 1560 140 0 0 {name=XLAP1 l=20n nfin=2}
C {lab_pin.sym} 1540 140 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1580 170 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1580 140 0 0 {name=l63 lab=VDD}
C {sym/nmos_lvt.sym} 1560 260 0 0 {name=XLAN0 l=20n nfin=2}
C {lab_pin.sym} 1580 290 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l65 lab=VSS}
C {sym/nmos_lvt.sym} 1660 260 0 0 {name=XLAN1 l=20n nfin=2}
C {lab_pin.sym} 1680 290 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1680 260 0 0 {name=l67 lab=VSS}
C {sym/pmos_lvt.sym} 1820 60 0 0 {name=XLBP0 l=20n nfin=2}
C {lab_pin.sym} 1840 30 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1840 60 0 0 {name=l69 lab=VDD}
C {sym/pmos_lvt.sym} 1820 140 0 0 {name=XLBP1 l=20n nfin=2}
C {lab_pin.sym} 1840 140 0 0 {name=l70 lab=VDD}
C {sym/nmos_lvt.sym} 1820 260 0 0 {name=XLBN0 l=20n nfin=2}
C {lab_pin.sym} 1840 290 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1840 260 0 0 {name=l72 lab=VSS}
C {sym/nmos_lvt.sym} 1920 260 0 0 {name=XLBN1 l=20n nfin=2}
C {lab_pin.sym} 1940 290 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1940 260 0 0 {name=l74 lab=VSS}
C {sym/nmos_lvt.sym} 1300 520 0 0 {name=MX1 l=20n nfin=2}
C {lab_pin.sym} 1280 520 0 1 {name=l75 lab=CHOPB}
C {lab_pin.sym} 1320 550 0 0 {name=l76 lab=xo}
C {lab_pin.sym} 1320 520 0 0 {name=l77 lab=VSS}
C {sym/pmos_lvt.sym} 1400 520 0 0 {name=MX2 l=20n nfin=2}
C {lab_pin.sym} 1380 520 0 1 {name=l78 lab=CHOP}
C {lab_pin.sym} 1420 520 0 0 {name=l79 lab=VDD}
C {sym/nmos_lvt.sym} 1520 520 0 0 {name=MX3 l=20n nfin=2}
C {lab_pin.sym} 1500 520 0 1 {name=l80 lab=CHOP}
C {lab_pin.sym} 1540 520 0 0 {name=l81 lab=VSS}
C {sym/pmos_lvt.sym} 1620 520 0 0 {name=MX4 l=20n nfin=2}
C {lab_pin.sym} 1600 520 0 1 {name=l82 lab=CHOPB}
C {lab_pin.sym} 1640 520 0 0 {name=l83 lab=VDD}
C {sym/pmos_lvt.sym} 2100 60 0 0 {name=XOP0 l=20n nfin=2}
C {lab_pin.sym} 2120 30 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2120 60 0 0 {name=l85 lab=VDD}
C {sym/pmos_lvt.sym} 2100 140 0 0 {name=XOP1 l=20n nfin=2}
C {lab_pin.sym} 2080 140 0 1 {name=l86 lab=ENB}
C {lab_pin.sym} 2120 140 0 0 {name=l87 lab=VDD}
C {sym/nmos_lvt.sym} 2100 260 0 0 {name=XON0 l=20n nfin=2}
C {lab_pin.sym} 2120 290 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l89 lab=VSS}
C {sym/nmos_lvt.sym} 2200 260 0 0 {name=XON1 l=20n nfin=2}
C {lab_pin.sym} 2180 260 0 1 {name=l90 lab=ENB}
C {lab_pin.sym} 2220 290 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 260 0 0 {name=l92 lab=VSS}
C {sym/pmos_lvt.sym} 500 760 0 0 {name=XKPA l=20n nfin=2}
C {lab_pin.sym} 520 730 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 520 760 0 0 {name=l94 lab=VDD}
C {sym/pmos_lvt.sym} 600 760 0 0 {name=XKPB l=20n nfin=2}
C {lab_pin.sym} 620 730 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 580 760 0 1 {name=l96 lab=EN}
C {lab_pin.sym} 620 760 0 0 {name=l97 lab=VDD}
C {sym/nmos_lvt.sym} 500 860 0 0 {name=XKNA l=20n nfin=2}
C {lab_pin.sym} 520 860 0 0 {name=l98 lab=VSS}
C {sym/nmos_lvt.sym} 500 940 0 0 {name=XKNB l=20n nfin=2}
C {lab_pin.sym} 480 940 0 1 {name=l99 lab=EN}
C {lab_pin.sym} 520 970 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 520 940 0 0 {name=l101 lab=VSS}
C {sym/pmos_lvt.sym} 800 760 0 0 {name=XKIP l=20n nfin=4}
C {lab_pin.sym} 820 730 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 820 790 0 0 {name=l103 lab=CLK}
C {lab_pin.sym} 820 760 0 0 {name=l104 lab=VDD}
C {sym/nmos_lvt.sym} 800 860 0 0 {name=XKIN l=20n nfin=4}
C {lab_pin.sym} 820 830 0 0 {name=l105 lab=CLK}
C {lab_pin.sym} 820 890 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 820 860 0 0 {name=l107 lab=VSS}
C {sym/pmos_lvt.sym} 1000 760 0 0 {name=XEP l=20n nfin=2}
C {lab_pin.sym} 1020 730 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 980 760 0 1 {name=l109 lab=EN}
C {lab_pin.sym} 1020 790 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 1020 760 0 0 {name=l111 lab=VDD}
C {sym/nmos_lvt.sym} 1000 860 0 0 {name=XEN l=20n nfin=2}
C {lab_pin.sym} 1020 830 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 980 860 0 1 {name=l113 lab=EN}
C {lab_pin.sym} 1020 890 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1020 860 0 0 {name=l115 lab=VSS}
T {4 fins, as the select switches} 130 238 0 0 0.15 0.15 {}
T {minimum 2 fins} 130 998 0 0 0.15 0.15 {}
T {takes the kickback, not the switches} 435 295 0 0 0.15 0.15 {}
T {reset, 2 fins} 530 98 0 0 0.15 0.15 {}
T {4 fins, regenerates} 750 98 0 0 0.15 0.15 {}
T {cross-coupled} 750 198 0 0 0.15 0.15 {}
T {16 fins, 3.5 mV sigma} 750 438 0 0 0.15 0.15 {}
T {ncms 0.33-0.39 V, nmos at ss} 910 438 0 0 0.15 0.15 {}
T {12 fins, step 0.34 mV at ss_cold} 610 438 0 0 0.15 0.15 {}
T {tail, off with clk low} 830 598 0 0 0.15 0.15 {}
T {equal loads whatever the held state} 1330 198 0 0 0.15 0.15 {}
T {holds the decision through reset} 1850 298 0 0 0.15 0.15 {}
T {qb with chop low} 1330 558 0 0 0.15 0.15 {}
T {cmp low with en low} 2130 298 0 0 0.15 0.15 {}
T {clk only with en} 530 978 0 0 0.15 0.15 {}
T {4 fins, drives the 24-fin tail} 830 898 0 0 0.15 0.15 {}
T {generated by cells/draw_ddet_cmp.py} 0 -100 0 0 0.2 0.2 {}
N 1580 170 1580 235 {lab=q}
N 1580 230 1595 230 {lab=q}
N 1595 230 1595 235 {lab=q}
N 1680 230 1695 230 {lab=q}
N 1695 230 1695 235 {lab=q}
N 1800 140 1785 140 {lab=q}
N 1785 140 1785 235 {lab=q}
N 1900 260 1885 260 {lab=q}
N 1885 260 1885 235 {lab=q}
N 1540 490 1555 490 {lab=q}
N 1555 490 1555 235 {lab=q}
N 1640 490 1655 490 {lab=q}
N 1655 490 1655 235 {lab=q}
N 1555 235 1885 235 {lab=q}
N 1540 140 1525 140 {lab=qb}
N 1525 140 1525 245 {lab=qb}
N 1640 260 1625 260 {lab=qb}
N 1625 260 1625 245 {lab=qb}
N 1840 170 1840 245 {lab=qb}
N 1840 230 1855 230 {lab=qb}
N 1855 230 1855 245 {lab=qb}
N 1940 230 1955 230 {lab=qb}
N 1955 230 1955 245 {lab=qb}
N 1320 490 1320 245 {lab=qb}
N 1420 490 1420 245 {lab=qb}
N 1320 245 1955 245 {lab=qb}
N 620 90 620 95 {lab=xn}
N 740 90 740 95 {lab=xn}
N 860 60 845 60 {lab=xn}
N 845 60 845 95 {lab=xn}
N 740 130 740 95 {lab=xn}
N 860 160 845 160 {lab=xn}
N 845 160 845 95 {lab=xn}
N 1280 60 1265 60 {lab=xn}
N 1265 60 1265 95 {lab=xn}
N 1280 160 1265 160 {lab=xn}
N 1265 160 1265 95 {lab=xn}
N 620 95 1265 95 {lab=xn}
N 700 60 685 60 {lab=xp}
N 685 60 685 105 {lab=xp}
N 900 90 900 105 {lab=xp}
N 1020 90 1020 105 {lab=xp}
N 700 160 685 160 {lab=xp}
N 685 160 685 105 {lab=xp}
N 900 130 900 105 {lab=xp}
N 1400 60 1385 60 {lab=xp}
N 1385 60 1385 105 {lab=xp}
N 1400 160 1385 160 {lab=xp}
N 1385 160 1385 105 {lab=xp}
N 685 105 1385 105 {lab=xp}
N 1320 550 1320 555 {lab=xo}
N 1420 550 1420 555 {lab=xo}
N 1540 550 1540 555 {lab=xo}
N 1640 550 1640 555 {lab=xo}
N 2080 60 2065 60 {lab=xo}
N 2065 60 2065 555 {lab=xo}
N 2080 260 2065 260 {lab=xo}
N 2065 260 2065 555 {lab=xo}
N 1320 555 2065 555 {lab=xo}
N 520 790 520 795 {lab=clkb}
N 620 790 620 795 {lab=clkb}
N 520 830 520 795 {lab=clkb}
N 780 760 765 760 {lab=clkb}
N 765 760 765 795 {lab=clkb}
N 780 860 765 860 {lab=clkb}
N 765 860 765 795 {lab=clkb}
N 520 795 765 795 {lab=clkb}
N 740 430 740 435 {lab=tail}
N 900 430 900 435 {lab=tail}
N 600 430 600 435 {lab=tail}
N 1040 430 1040 435 {lab=tail}
N 820 530 820 435 {lab=tail}
N 600 435 1040 435 {lab=tail}
N 2120 170 2120 235 {lab=CMP}
N 2120 230 2135 230 {lab=CMP}
N 2135 230 2135 235 {lab=CMP}
N 2220 230 2235 230 {lab=CMP}
N 2235 230 2235 235 {lab=CMP}
N 2400 160 2385 160 {lab=CMP}
N 2385 160 2385 235 {lab=CMP}
N 2120 235 2385 235 {lab=CMP}
N 1120 90 1120 375 {lab=dn}
N 900 190 900 375 {lab=dn}
N 900 370 915 370 {lab=dn}
N 915 370 915 375 {lab=dn}
N 1040 370 1055 370 {lab=dn}
N 1055 370 1055 375 {lab=dn}
N 900 375 1120 375 {lab=dn}
N 520 90 520 375 {lab=dp}
N 740 190 740 375 {lab=dp}
N 740 370 755 370 {lab=dp}
N 755 370 755 375 {lab=dp}
N 600 370 615 370 {lab=dp}
N 615 370 615 375 {lab=dp}
N 520 375 755 375 {lab=dp}
N 120 530 120 535 {lab=inn}
N 240 390 240 535 {lab=inn}
N 420 530 435 530 {lab=inn}
N 435 530 435 535 {lab=inn}
N 860 400 845 400 {lab=inn}
N 845 400 845 535 {lab=inn}
N 120 535 845 535 {lab=inn}
N 120 230 120 405 {lab=inp}
N 240 670 255 670 {lab=inp}
N 255 670 255 405 {lab=inp}
N 420 230 435 230 {lab=inp}
N 435 230 435 405 {lab=inp}
N 700 400 685 400 {lab=inp}
N 685 400 685 405 {lab=inp}
N 120 405 685 405 {lab=inp}
N 1320 90 1320 135 {lab=xnb}
N 1320 130 1335 130 {lab=xnb}
N 1335 130 1335 135 {lab=xnb}
N 1800 60 1785 60 {lab=xnb}
N 1785 60 1785 135 {lab=xnb}
N 1800 260 1775 260 {lab=xnb}
N 1775 260 1775 135 {lab=xnb}
N 1320 135 1785 135 {lab=xnb}
N 1440 90 1545 90 {lab=xpb}
N 1440 130 1545 130 {lab=xpb}
N 1540 60 1545 60 {lab=xpb}
N 1540 260 1545 260 {lab=xpb}
N 1545 60 1545 260 {lab=xpb}
N 480 760 465 760 {lab=REF}
N 465 760 465 765 {lab=REF}
N 480 860 465 860 {lab=REF}
N 465 860 465 765 {lab=REF}
N 300 760 315 760 {lab=REF}
N 315 760 315 765 {lab=REF}
N 315 765 465 765 {lab=REF}
N 120 470 135 470 {lab=REFS}
N 135 470 135 475 {lab=REFS}
N 240 610 265 610 {lab=REFS}
N 265 610 265 475 {lab=REFS}
N -100 470 -85 470 {lab=REFS}
N -85 470 -85 475 {lab=REFS}
N -85 475 265 475 {lab=REFS}
N 120 170 135 170 {lab=SIG}
N 135 170 135 175 {lab=SIG}
N 240 330 240 175 {lab=SIG}
N -100 170 -85 170 {lab=SIG}
N -85 170 -85 175 {lab=SIG}
N -85 175 240 175 {lab=SIG}
N 1000 400 985 400 {lab=VMID}
N 985 400 985 465 {lab=VMID}
N 1140 460 1155 460 {lab=VMID}
N 1155 460 1155 465 {lab=VMID}
N 985 465 1155 465 {lab=VMID}
N 440 400 560 400 {lab=VTRIM}
N 520 890 520 910 {lab=xk_x}
N 1580 90 1580 110 {lab=xla_0}
N 1840 90 1840 110 {lab=xlb_0}
N 2120 90 2120 110 {lab=xo_0}

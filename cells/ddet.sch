v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p3 lab=CKI}
C {ipin.sym} -160 310 0 0 {name=p4 lab=CKIB}
C {ipin.sym} -160 550 0 0 {name=p5 lab=CKQ}
C {ipin.sym} -160 790 0 0 {name=p6 lab=CKQB}
C {ipin.sym} 1300 1000 0 0 {name=p7 lab=REF}
C {ipin.sym} -300 1820 0 0 {name=p8 lab=SEL1}
C {ipin.sym} -300 1900 0 0 {name=p9 lab=SEL0}
C {ipin.sym} 900 1040 0 0 {name=p10 lab=CHOP}
C {ipin.sym} 500 1600 0 0 {name=p11 lab=ZERO}
C {ipin.sym} 2400 2000 0 0 {name=p12 lab=TRIM6}
C {ipin.sym} 2180 2000 0 0 {name=p13 lab=TRIM5}
C {ipin.sym} 1960 2000 0 0 {name=p14 lab=TRIM4}
C {ipin.sym} 1740 2000 0 0 {name=p15 lab=TRIM3}
C {ipin.sym} 1520 2000 0 0 {name=p16 lab=TRIM2}
C {ipin.sym} 1300 2000 0 0 {name=p17 lab=TRIM1}
C {ipin.sym} 1080 2000 0 0 {name=p18 lab=TRIM0}
C {ipin.sym} 1800 1100 0 0 {name=p19 lab=EN}
C {opin.sym} 3300 160 0 0 {name=p20 lab=CMP}
C {res.sym} 0 100 0 0 {name=R1A value="\{73k*rscale\}" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l1 lab=fi1}
C {capa.sym} 120 160 0 0 {name=C1A value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 190 0 0 {name=l2 lab=VSS}
C {res.sym} 300 100 0 0 {name=R1B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 300 130 0 0 {name=l3 lab=fi2}
C {capa.sym} 420 160 0 0 {name=C1B value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 420 190 0 0 {name=l4 lab=VSS}
C {res.sym} 0 340 0 0 {name=R2A value="\{73k*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=fib1}
C {capa.sym} 120 400 0 0 {name=C2A value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 430 0 0 {name=l6 lab=VSS}
C {res.sym} 300 340 0 0 {name=R2B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 300 370 0 0 {name=l7 lab=fib2}
C {capa.sym} 420 400 0 0 {name=C2B value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 420 430 0 0 {name=l8 lab=VSS}
C {res.sym} 0 580 0 0 {name=R3A value="\{73k*rscale\}" m=1}
C {lab_pin.sym} 0 610 0 0 {name=l9 lab=fq1}
C {capa.sym} 120 640 0 0 {name=C3A value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 670 0 0 {name=l10 lab=VSS}
C {res.sym} 300 580 0 0 {name=R3B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 300 610 0 0 {name=l11 lab=fq2}
C {capa.sym} 420 640 0 0 {name=C3B value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 420 670 0 0 {name=l12 lab=VSS}
C {res.sym} 0 820 0 0 {name=R4A value="\{73k*rscale\}" m=1}
C {lab_pin.sym} 0 850 0 0 {name=l13 lab=fqb1}
C {capa.sym} 120 880 0 0 {name=C4A value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 910 0 0 {name=l14 lab=VSS}
C {res.sym} 300 820 0 0 {name=R4B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 300 850 0 0 {name=l15 lab=fqb2}
C {capa.sym} 420 880 0 0 {name=C4B value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 420 910 0 0 {name=l16 lab=VSS}
C {sym/pmos_lvt.sym} -20 1060 0 0 {name=MDP l=20n nfin=16}
C {lab_pin.sym} 0 1030 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -40 1060 0 1 {name=l18 lab=ENB}
C {lab_pin.sym} 0 1060 0 0 {name=l19 lab=VDD}
C {res.sym} 0 1180 0 0 {name=RD1 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 0 1210 0 0 {name=l20 lab=tap}
C {res.sym} 0 1300 0 0 {name=RD2 value="\{400k*rscale\}" m=1}
C {sym/nmos_lvt.sym} -20 1400 0 0 {name=MDN l=20n nfin=16}
C {lab_pin.sym} -40 1400 0 1 {name=l21 lab=EN}
C {lab_pin.sym} 0 1430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 0 1400 0 0 {name=l23 lab=VSS}
C {capa.sym} 120 1300 0 0 {name=C5A value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 120 1330 0 0 {name=l24 lab=VSS}
C {res.sym} 300 1240 0 0 {name=R5B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l25 lab=fr2}
C {capa.sym} 420 1300 0 0 {name=C5B value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 420 1330 0 0 {name=l26 lab=VSS}
C {sym/nmos_lvt.sym} 620 70 0 0 {name=MS0 l=20n nfin=4}
C {lab_pin.sym} 640 100 0 0 {name=l27 lab=sig}
C {lab_pin.sym} 640 70 0 0 {name=l28 lab=VSS}
C {sym/nmos_lvt.sym} 620 310 0 0 {name=MS1 l=20n nfin=4}
C {lab_pin.sym} 640 310 0 0 {name=l29 lab=VSS}
C {sym/nmos_lvt.sym} 620 550 0 0 {name=MS2 l=20n nfin=4}
C {lab_pin.sym} 640 550 0 0 {name=l30 lab=VSS}
C {sym/nmos_lvt.sym} 620 790 0 0 {name=MS3 l=20n nfin=4}
C {lab_pin.sym} 640 790 0 0 {name=l31 lab=VSS}
C {sym/nmos_lvt.sym} 620 1030 0 0 {name=MSZ l=20n nfin=4}
C {lab_pin.sym} 640 1030 0 0 {name=l32 lab=VSS}
C {sym/nmos_lvt.sym} 620 1180 0 0 {name=MSR l=20n nfin=4}
C {lab_pin.sym} 600 1180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 640 1210 0 0 {name=l34 lab=refs}
C {lab_pin.sym} 640 1180 0 0 {name=l35 lab=VSS}
C {sym/nmos_lvt.sym} 620 1330 0 0 {name=MSD0 l=20n nfin=4}
C {lab_pin.sym} 600 1330 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 640 1330 0 0 {name=l37 lab=VSS}
C {sym/nmos_lvt.sym} 720 1330 0 0 {name=MSD1 l=20n nfin=4}
C {lab_pin.sym} 700 1330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 740 1330 0 0 {name=l39 lab=VSS}
C {sym/nmos_lvt.sym} 820 1330 0 0 {name=MSD2 l=20n nfin=4}
C {lab_pin.sym} 800 1330 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 840 1330 0 0 {name=l41 lab=VSS}
C {sym/nmos_lvt.sym} 920 1330 0 0 {name=MSD3 l=20n nfin=4}
C {lab_pin.sym} 900 1330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 940 1330 0 0 {name=l43 lab=VSS}
C {sym/pmos_lvt.sym} -160 1700 0 0 {name=XS1P l=20n nfin=2}
C {lab_pin.sym} -140 1670 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -140 1700 0 0 {name=l45 lab=VDD}
C {sym/nmos_lvt.sym} -160 1820 0 0 {name=XS1N l=20n nfin=2}
C {lab_pin.sym} -140 1850 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -140 1820 0 0 {name=l47 lab=VSS}
C {sym/pmos_lvt.sym} -20 1700 0 0 {name=XS0P l=20n nfin=2}
C {lab_pin.sym} 0 1670 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 0 1700 0 0 {name=l49 lab=VDD}
C {sym/nmos_lvt.sym} -20 1820 0 0 {name=XS0N l=20n nfin=2}
C {lab_pin.sym} 0 1850 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 0 1820 0 0 {name=l51 lab=VSS}
C {sym/pmos_lvt.sym} 200 1700 0 0 {name=XD0P0 l=20n nfin=2}
C {lab_pin.sym} 220 1670 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 220 1700 0 0 {name=l53 lab=VDD}
C {sym/pmos_lvt.sym} 200 1780 0 0 {name=XD0P1 l=20n nfin=2}
C {lab_pin.sym} 220 1780 0 0 {name=l54 lab=VDD}
C {sym/pmos_lvt.sym} 200 1860 0 0 {name=XD0P2 l=20n nfin=2}
C {lab_pin.sym} 220 1860 0 0 {name=l55 lab=VDD}
C {sym/nmos_lvt.sym} 200 1980 0 0 {name=XD0N0 l=20n nfin=2}
C {lab_pin.sym} 220 2010 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 220 1980 0 0 {name=l57 lab=VSS}
C {sym/nmos_lvt.sym} 300 1980 0 0 {name=XD0N1 l=20n nfin=2}
C {lab_pin.sym} 320 2010 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 1980 0 0 {name=l59 lab=VSS}
C {sym/nmos_lvt.sym} 400 1980 0 0 {name=XD0N2 l=20n nfin=2}
C {lab_pin.sym} 420 2010 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 420 1980 0 0 {name=l61 lab=VSS}
C {sym/pmos_lvt.sym} 560 1700 0 0 {name=XD1P0 l=20n nfin=2}
C {lab_pin.sym} 580 1670 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 580 1700 0 0 {name=l63 lab=VDD}
C {sym/pmos_lvt.sym} 560 1780 0 0 {name=XD1P1 l=20n nfin=2}
C {lab_pin.sym} 580 1780 0 0 {name=l64 lab=VDD}
C {sym/pmos_lvt.sym} 560 1860 0 0 {name=XD1P2 l=20n nfin=2}
C {lab_pin.sym} 580 1860 0 0 {name=l65 lab=VDD}
C {sym/nmos_lvt.sym} 560 1980 0 0 {name=XD1N0 l=20n nfin=2}
C {lab_pin.sym} 580 2010 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 580 1980 0 0 {name=l67 lab=VSS}
C {sym/nmos_lvt.sym} 660 1980 0 0 {name=XD1N1 l=20n nfin=2}
C {lab_pin.sym} 680 2010 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 680 1980 0 0 {name=l69 lab=VSS}
C {sym/nmos_lvt.sym} 760 1980 0 0 {name=XD1N2 l=20n nfin=2}
C {lab_pin.sym} 780 2010 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 780 1980 0 0 {name=l71 lab=VSS}
C {sym/pmos_lvt.sym} 920 1700 0 0 {name=XD2P0 l=20n nfin=2}
C {lab_pin.sym} 940 1670 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 940 1700 0 0 {name=l73 lab=VDD}
C {sym/pmos_lvt.sym} 920 1780 0 0 {name=XD2P1 l=20n nfin=2}
C {lab_pin.sym} 940 1780 0 0 {name=l74 lab=VDD}
C {sym/pmos_lvt.sym} 920 1860 0 0 {name=XD2P2 l=20n nfin=2}
C {lab_pin.sym} 940 1860 0 0 {name=l75 lab=VDD}
C {sym/nmos_lvt.sym} 920 1980 0 0 {name=XD2N0 l=20n nfin=2}
C {lab_pin.sym} 940 2010 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 940 1980 0 0 {name=l77 lab=VSS}
C {sym/nmos_lvt.sym} 1020 1980 0 0 {name=XD2N1 l=20n nfin=2}
C {lab_pin.sym} 1040 2010 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1040 1980 0 0 {name=l79 lab=VSS}
C {sym/nmos_lvt.sym} 1120 1980 0 0 {name=XD2N2 l=20n nfin=2}
C {lab_pin.sym} 1140 2010 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1140 1980 0 0 {name=l81 lab=VSS}
C {sym/pmos_lvt.sym} 1280 1700 0 0 {name=XD3P0 l=20n nfin=2}
C {lab_pin.sym} 1300 1670 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1300 1700 0 0 {name=l83 lab=VDD}
C {sym/pmos_lvt.sym} 1280 1780 0 0 {name=XD3P1 l=20n nfin=2}
C {lab_pin.sym} 1300 1780 0 0 {name=l84 lab=VDD}
C {sym/pmos_lvt.sym} 1280 1860 0 0 {name=XD3P2 l=20n nfin=2}
C {lab_pin.sym} 1300 1860 0 0 {name=l85 lab=VDD}
C {sym/nmos_lvt.sym} 1280 1980 0 0 {name=XD3N0 l=20n nfin=2}
C {lab_pin.sym} 1300 2010 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1300 1980 0 0 {name=l87 lab=VSS}
C {sym/nmos_lvt.sym} 1380 1980 0 0 {name=XD3N1 l=20n nfin=2}
C {lab_pin.sym} 1400 2010 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1400 1980 0 0 {name=l89 lab=VSS}
C {sym/nmos_lvt.sym} 1480 1980 0 0 {name=XD3N2 l=20n nfin=2}
C {lab_pin.sym} 1500 2010 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1500 1980 0 0 {name=l91 lab=VSS}
C {sym/nmos_lvt.sym} 1000 200 0 0 {name=MC1 l=20n nfin=4}
C {lab_pin.sym} 980 200 0 1 {name=l92 lab=CHOPB}
C {lab_pin.sym} 1020 230 0 0 {name=l93 lab=inp}
C {lab_pin.sym} 1020 200 0 0 {name=l94 lab=VSS}
C {sym/nmos_lvt.sym} 1000 500 0 0 {name=MC2 l=20n nfin=4}
C {lab_pin.sym} 980 500 0 1 {name=l95 lab=CHOPB}
C {lab_pin.sym} 1020 530 0 0 {name=l96 lab=inn}
C {lab_pin.sym} 1020 500 0 0 {name=l97 lab=VSS}
C {sym/nmos_lvt.sym} 1120 360 0 0 {name=MC3 l=20n nfin=4}
C {lab_pin.sym} 1100 360 0 1 {name=l98 lab=CHOP}
C {lab_pin.sym} 1140 360 0 0 {name=l99 lab=VSS}
C {sym/nmos_lvt.sym} 1120 640 0 0 {name=MC4 l=20n nfin=4}
C {lab_pin.sym} 1100 640 0 1 {name=l100 lab=CHOP}
C {lab_pin.sym} 1140 640 0 0 {name=l101 lab=VSS}
C {sym/pmos_lvt.sym} 1000 860 0 0 {name=XCP l=20n nfin=2}
C {lab_pin.sym} 1020 830 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 980 860 0 1 {name=l103 lab=CHOP}
C {lab_pin.sym} 1020 890 0 0 {name=l104 lab=CHOPB}
C {lab_pin.sym} 1020 860 0 0 {name=l105 lab=VDD}
C {sym/nmos_lvt.sym} 1000 980 0 0 {name=XCN l=20n nfin=2}
C {lab_pin.sym} 1020 950 0 0 {name=l106 lab=CHOPB}
C {lab_pin.sym} 980 980 0 1 {name=l107 lab=CHOP}
C {lab_pin.sym} 1020 1010 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1020 980 0 0 {name=l109 lab=VSS}
C {sym/pmos_lvt.sym} 1400 60 0 0 {name=MR1 l=20n nfin=2}
C {lab_pin.sym} 1420 30 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1380 60 0 1 {name=l111 lab=CLK}
C {lab_pin.sym} 1420 90 0 0 {name=l112 lab=dp}
C {lab_pin.sym} 1420 60 0 0 {name=l113 lab=VDD}
C {sym/pmos_lvt.sym} 1500 60 0 0 {name=MR2 l=20n nfin=2}
C {lab_pin.sym} 1520 30 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1480 60 0 1 {name=l115 lab=CLK}
C {lab_pin.sym} 1520 90 0 0 {name=l116 lab=xn}
C {lab_pin.sym} 1520 60 0 0 {name=l117 lab=VDD}
C {sym/pmos_lvt.sym} 1620 60 0 0 {name=ML1 l=20n nfin=4}
C {lab_pin.sym} 1640 30 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1600 60 0 1 {name=l119 lab=xp}
C {lab_pin.sym} 1640 60 0 0 {name=l120 lab=VDD}
C {sym/pmos_lvt.sym} 1780 60 0 0 {name=ML2 l=20n nfin=4}
C {lab_pin.sym} 1800 30 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1800 60 0 0 {name=l122 lab=VDD}
C {sym/pmos_lvt.sym} 1900 60 0 0 {name=MR3 l=20n nfin=2}
C {lab_pin.sym} 1920 30 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1880 60 0 1 {name=l124 lab=CLK}
C {lab_pin.sym} 1920 60 0 0 {name=l125 lab=VDD}
C {sym/pmos_lvt.sym} 2000 60 0 0 {name=MR4 l=20n nfin=2}
C {lab_pin.sym} 2020 30 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1980 60 0 1 {name=l127 lab=CLK}
C {lab_pin.sym} 2020 90 0 0 {name=l128 lab=dn}
C {lab_pin.sym} 2020 60 0 0 {name=l129 lab=VDD}
C {sym/nmos_lvt.sym} 1620 220 0 0 {name=ML3 l=20n nfin=4}
C {lab_pin.sym} 1640 220 0 0 {name=l130 lab=VSS}
C {sym/nmos_lvt.sym} 1780 220 0 0 {name=ML4 l=20n nfin=4}
C {lab_pin.sym} 1800 220 0 0 {name=l131 lab=VSS}
C {sym/nmos_lvt.sym} 1560 400 0 0 {name=MIP l=20n nfin=8}
C {lab_pin.sym} 1580 430 0 0 {name=l132 lab=tail}
C {lab_pin.sym} 1580 400 0 0 {name=l133 lab=VSS}
C {sym/nmos_lvt.sym} 1840 400 0 0 {name=MIN l=20n nfin=8}
C {lab_pin.sym} 1860 400 0 0 {name=l134 lab=VSS}
C {sym/nmos_lvt.sym} 1440 400 0 0 {name=MAP l=20n nfin=1}
C {lab_pin.sym} 1420 400 0 1 {name=l135 lab=vtrim}
C {lab_pin.sym} 1460 400 0 0 {name=l136 lab=VSS}
C {sym/nmos_lvt.sym} 1960 400 0 0 {name=MAN l=20n nfin=1}
C {lab_pin.sym} 1940 400 0 1 {name=l137 lab=vmid}
C {lab_pin.sym} 1980 400 0 0 {name=l138 lab=VSS}
C {sym/nmos_lvt.sym} 1700 560 0 0 {name=MT l=20n nfin=8}
C {lab_pin.sym} 1680 560 0 1 {name=l139 lab=CLK}
C {lab_pin.sym} 1720 590 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1720 560 0 0 {name=l141 lab=VSS}
C {sym/pmos_lvt.sym} 2200 60 0 0 {name=XBNP l=20n nfin=2}
C {lab_pin.sym} 2220 30 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2220 60 0 0 {name=l143 lab=VDD}
C {sym/nmos_lvt.sym} 2200 180 0 0 {name=XBNN l=20n nfin=2}
C {lab_pin.sym} 2220 210 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 2220 180 0 0 {name=l145 lab=VSS}
C {sym/pmos_lvt.sym} 2320 60 0 0 {name=XBPP l=20n nfin=2}
C {lab_pin.sym} 2340 30 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 2340 60 0 0 {name=l147 lab=VDD}
C {sym/nmos_lvt.sym} 2320 180 0 0 {name=XBPN l=20n nfin=2}
C {lab_pin.sym} 2340 210 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2340 180 0 0 {name=l149 lab=VSS}
C {sym/pmos_lvt.sym} 2460 60 0 0 {name=XLAP0 l=20n nfin=2}
C {lab_pin.sym} 2480 30 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 2480 60 0 0 {name=l151 lab=VDD}
C {sym/pmos_lvt.sym} 2460 140 0 0 {name=XLAP1 l=20n nfin=2}
C {lab_pin.sym} 2440 140 0 1 {name=l152 lab=qb}
C {lab_pin.sym} 2480 170 0 0 {name=l153 lab=q}
C {lab_pin.sym} 2480 140 0 0 {name=l154 lab=VDD}
C {sym/nmos_lvt.sym} 2460 260 0 0 {name=XLAN0 l=20n nfin=2}
C {lab_pin.sym} 2480 290 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2480 260 0 0 {name=l156 lab=VSS}
C {sym/nmos_lvt.sym} 2560 260 0 0 {name=XLAN1 l=20n nfin=2}
C {lab_pin.sym} 2580 290 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2580 260 0 0 {name=l158 lab=VSS}
C {sym/pmos_lvt.sym} 2720 60 0 0 {name=XLBP0 l=20n nfin=2}
C {lab_pin.sym} 2740 30 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2740 60 0 0 {name=l160 lab=VDD}
C {sym/pmos_lvt.sym} 2720 140 0 0 {name=XLBP1 l=20n nfin=2}
C {lab_pin.sym} 2740 140 0 0 {name=l161 lab=VDD}
C {sym/nmos_lvt.sym} 2720 260 0 0 {name=XLBN0 l=20n nfin=2}
C {lab_pin.sym} 2740 290 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2740 260 0 0 {name=l163 lab=VSS}
C {sym/nmos_lvt.sym} 2820 260 0 0 {name=XLBN1 l=20n nfin=2}
C {lab_pin.sym} 2840 290 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 2840 260 0 0 {name=l165 lab=VSS}
C {sym/nmos_lvt.sym} 2200 520 0 0 {name=MX1 l=20n nfin=2}
C {lab_pin.sym} 2180 520 0 1 {name=l166 lab=CHOPB}
C {lab_pin.sym} 2220 550 0 0 {name=l167 lab=xo}
C {lab_pin.sym} 2220 520 0 0 {name=l168 lab=VSS}
C {sym/pmos_lvt.sym} 2300 520 0 0 {name=MX2 l=20n nfin=2}
C {lab_pin.sym} 2280 520 0 1 {name=l169 lab=CHOP}
C {lab_pin.sym} 2320 520 0 0 {name=l170 lab=VDD}
C {sym/nmos_lvt.sym} 2420 520 0 0 {name=MX3 l=20n nfin=2}
C {lab_pin.sym} 2400 520 0 1 {name=l171 lab=CHOP}
C {lab_pin.sym} 2440 520 0 0 {name=l172 lab=VSS}
C {sym/pmos_lvt.sym} 2520 520 0 0 {name=MX4 l=20n nfin=2}
C {lab_pin.sym} 2500 520 0 1 {name=l173 lab=CHOPB}
C {lab_pin.sym} 2540 520 0 0 {name=l174 lab=VDD}
C {sym/pmos_lvt.sym} 3000 60 0 0 {name=XOP0 l=20n nfin=2}
C {lab_pin.sym} 3020 30 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 3020 60 0 0 {name=l176 lab=VDD}
C {sym/pmos_lvt.sym} 3000 140 0 0 {name=XOP1 l=20n nfin=2}
C {lab_pin.sym} 2980 140 0 1 {name=l177 lab=ENB}
C {lab_pin.sym} 3020 140 0 0 {name=l178 lab=VDD}
C {sym/nmos_lvt.sym} 3000 260 0 0 {name=XON0 l=20n nfin=2}
C {lab_pin.sym} 3020 290 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 3020 260 0 0 {name=l180 lab=VSS}
C {sym/nmos_lvt.sym} 3100 260 0 0 {name=XON1 l=20n nfin=2}
C {lab_pin.sym} 3080 260 0 1 {name=l181 lab=ENB}
C {lab_pin.sym} 3120 290 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 3120 260 0 0 {name=l183 lab=VSS}
C {sym/pmos_lvt.sym} 1400 800 0 0 {name=XKPA l=20n nfin=2}
C {lab_pin.sym} 1420 770 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l185 lab=VDD}
C {sym/pmos_lvt.sym} 1500 800 0 0 {name=XKPB l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 1480 800 0 1 {name=l187 lab=EN}
C {lab_pin.sym} 1520 800 0 0 {name=l188 lab=VDD}
C {sym/nmos_lvt.sym} 1400 920 0 0 {name=XKNA l=20n nfin=2}
C {lab_pin.sym} 1420 920 0 0 {name=l189 lab=VSS}
C {sym/nmos_lvt.sym} 1400 1000 0 0 {name=XKNB l=20n nfin=2}
C {lab_pin.sym} 1380 1000 0 1 {name=l190 lab=EN}
C {lab_pin.sym} 1420 1030 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1420 1000 0 0 {name=l192 lab=VSS}
C {sym/pmos_lvt.sym} 1700 800 0 0 {name=XKIP l=20n nfin=4}
C {lab_pin.sym} 1720 770 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1720 830 0 0 {name=l194 lab=CLK}
C {lab_pin.sym} 1720 800 0 0 {name=l195 lab=VDD}
C {sym/nmos_lvt.sym} 1700 920 0 0 {name=XKIN l=20n nfin=4}
C {lab_pin.sym} 1720 890 0 0 {name=l196 lab=CLK}
C {lab_pin.sym} 1720 950 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1720 920 0 0 {name=l198 lab=VSS}
C {sym/pmos_lvt.sym} 1900 800 0 0 {name=XEP l=20n nfin=2}
C {lab_pin.sym} 1920 770 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1880 800 0 1 {name=l200 lab=EN}
C {lab_pin.sym} 1920 830 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 1920 800 0 0 {name=l202 lab=VDD}
C {sym/nmos_lvt.sym} 1900 920 0 0 {name=XEN l=20n nfin=2}
C {lab_pin.sym} 1920 890 0 0 {name=l203 lab=ENB}
C {lab_pin.sym} 1880 920 0 1 {name=l204 lab=EN}
C {lab_pin.sym} 1920 950 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1920 920 0 0 {name=l206 lab=VSS}
C {sym/pmos_lvt.sym} 1000 2100 0 0 {name=MH l=20n nfin=4}
C {lab_pin.sym} 1020 2070 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 980 2100 0 1 {name=l208 lab=ENB}
C {lab_pin.sym} 1020 2130 0 0 {name=l209 lab=VDDT}
C {lab_pin.sym} 1020 2100 0 0 {name=l210 lab=VDD}
C {sym/pmos_lvt.sym} 1200 2100 0 0 {name=XT0P l=20n nfin=2}
C {lab_pin.sym} 1220 2070 0 0 {name=l211 lab=VDDT}
C {lab_pin.sym} 1220 2100 0 0 {name=l212 lab=VDD}
C {sym/nmos_lvt.sym} 1200 2220 0 0 {name=XT0N l=20n nfin=2}
C {lab_pin.sym} 1220 2250 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1220 2220 0 0 {name=l214 lab=VSS}
C {res.sym} 1320 2420 0 0 {name=RL0 value="\{500k*rscale\}" m=1}
C {res.sym} 1380 2560 0 0 {name=RS0 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 1420 2100 0 0 {name=XT1P l=20n nfin=2}
C {lab_pin.sym} 1440 2070 0 0 {name=l215 lab=VDDT}
C {lab_pin.sym} 1440 2100 0 0 {name=l216 lab=VDD}
C {sym/nmos_lvt.sym} 1420 2220 0 0 {name=XT1N l=20n nfin=2}
C {lab_pin.sym} 1440 2250 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1440 2220 0 0 {name=l218 lab=VSS}
C {res.sym} 1540 2420 0 0 {name=RL1 value="\{500k*rscale\}" m=1}
C {res.sym} 1600 2560 0 0 {name=RS1 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 1640 2100 0 0 {name=XT2P l=20n nfin=2}
C {lab_pin.sym} 1660 2070 0 0 {name=l219 lab=VDDT}
C {lab_pin.sym} 1660 2100 0 0 {name=l220 lab=VDD}
C {sym/nmos_lvt.sym} 1640 2220 0 0 {name=XT2N l=20n nfin=2}
C {lab_pin.sym} 1660 2250 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1660 2220 0 0 {name=l222 lab=VSS}
C {res.sym} 1760 2420 0 0 {name=RL2 value="\{500k*rscale\}" m=1}
C {res.sym} 1820 2560 0 0 {name=RS2 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 1860 2100 0 0 {name=XT3P l=20n nfin=2}
C {lab_pin.sym} 1880 2070 0 0 {name=l223 lab=VDDT}
C {lab_pin.sym} 1880 2100 0 0 {name=l224 lab=VDD}
C {sym/nmos_lvt.sym} 1860 2220 0 0 {name=XT3N l=20n nfin=2}
C {lab_pin.sym} 1880 2250 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1880 2220 0 0 {name=l226 lab=VSS}
C {res.sym} 1980 2420 0 0 {name=RL3 value="\{500k*rscale\}" m=1}
C {res.sym} 2040 2560 0 0 {name=RS3 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 2080 2100 0 0 {name=XT4P l=20n nfin=2}
C {lab_pin.sym} 2100 2070 0 0 {name=l227 lab=VDDT}
C {lab_pin.sym} 2100 2100 0 0 {name=l228 lab=VDD}
C {sym/nmos_lvt.sym} 2080 2220 0 0 {name=XT4N l=20n nfin=2}
C {lab_pin.sym} 2100 2250 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 2100 2220 0 0 {name=l230 lab=VSS}
C {res.sym} 2200 2420 0 0 {name=RL4 value="\{500k*rscale\}" m=1}
C {res.sym} 2260 2560 0 0 {name=RS4 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 2300 2100 0 0 {name=XT5P l=20n nfin=2}
C {lab_pin.sym} 2320 2070 0 0 {name=l231 lab=VDDT}
C {lab_pin.sym} 2320 2100 0 0 {name=l232 lab=VDD}
C {sym/nmos_lvt.sym} 2300 2220 0 0 {name=XT5N l=20n nfin=2}
C {lab_pin.sym} 2320 2250 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 2320 2220 0 0 {name=l234 lab=VSS}
C {res.sym} 2420 2420 0 0 {name=RL5 value="\{500k*rscale\}" m=1}
C {res.sym} 2480 2560 0 0 {name=RS5 value="\{250k*rscale\}" m=1}
C {sym/pmos_lvt.sym} 2520 2100 0 0 {name=XT6P l=20n nfin=2}
C {lab_pin.sym} 2540 2070 0 0 {name=l235 lab=VDDT}
C {lab_pin.sym} 2540 2100 0 0 {name=l236 lab=VDD}
C {sym/nmos_lvt.sym} 2520 2220 0 0 {name=XT6N l=20n nfin=2}
C {lab_pin.sym} 2540 2250 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 2540 2220 0 0 {name=l238 lab=VSS}
C {res.sym} 2640 2420 0 0 {name=RL6 value="\{500k*rscale\}" m=1}
C {res.sym} 1100 2560 0 0 {name=RT value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 1100 2530 0 0 {name=l239 lab=VDDT}
C {res.sym} 2800 2420 0 0 {name=RH1 value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 2800 2390 0 0 {name=l240 lab=VDDT}
C {res.sym} 2800 2560 0 0 {name=RH2 value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 2800 2590 0 0 {name=l241 lab=VSS}
C {res.sym} 2950 2420 0 0 {name=RM1 value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 2950 2390 0 0 {name=l242 lab=VDDT}
C {res.sym} 2950 2560 0 0 {name=RM2 value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 2950 2590 0 0 {name=l243 lab=VSS}
T {tau 91 ns with the second pole} 15 135 0 0 0.15 0.15 {}
T {first pole, 1 pF MOS plate to VSS keeps R small} 135 195 0 0 0.15 0.15 {}
T {second pole 9 ns, ripple at the sample under 0.01%} 435 195 0 0 0.15 0.15 {}
T {16 fins, 2 k against 400 k} 10 1098 0 0 0.15 0.15 {}
T {0.9 uA, thevenin 200 k} 15 1215 0 0 0.15 0.15 {}
T {matches mdp on resistance} 10 1438 0 0 0.15 0.15 {}
T {as every clock filter} 315 1275 0 0 0.15 0.15 {}
T {4 fins, passes a gate, no dc} 650 108 0 0 0.15 0.15 {}
T {both inputs on the reference} 650 1068 0 0 0.15 0.15 {}
T {matches the select on refs} 650 1218 0 0 0.15 0.15 {}
T {off dummies, equal load on sig and refs} 650 1368 0 0 0.15 0.15 {}
T {select decode, zero wins} 230 2018 0 0 0.15 0.15 {}
T {chop swaps the inputs} 1030 238 0 0 0.15 0.15 {}
T {reset} 1430 98 0 0 0.15 0.15 {}
T {cross-coupled, regenerates} 1650 258 0 0 0.15 0.15 {}
T {8 fins, 5 mV sigma} 1590 438 0 0 0.15 0.15 {}
T {ncms 0.33-0.39 V, nmos at ss} 1870 438 0 0 0.15 0.15 {}
T {one eighth of mip, trim gain} 1470 438 0 0 0.15 0.15 {}
T {tail, off with clk low} 1730 598 0 0 0.15 0.15 {}
T {equal loads whatever the held state} 2230 218 0 0 0.15 0.15 {}
T {holds the decision through reset} 2750 298 0 0 0.15 0.15 {}
T {qb with chop low} 2230 558 0 0 0.15 0.15 {}
T {cmp low with en low} 3030 298 0 0 0.15 0.15 {}
T {clk only with en} 1430 1038 0 0 0.15 0.15 {}
T {trim rail, off with en low} 1030 2138 0 0 0.15 0.15 {}
T {2r leg} 1335 2455 0 0 0.15 0.15 {}
T {r} 1395 2595 0 0 0.15 0.15 {}
T {termination to the rail, code 64 at vddt/2} 1115 2595 0 0 0.15 0.15 {}
T {halves the dac swing} 2815 2455 0 0 0.15 0.15 {}
T {aux pair's fixed side} 2965 2455 0 0 0.15 0.15 {}
T {generated by cells/draw_ddet.py} -400 -200 0 0 0.2 0.2 {}
N 600 1030 565 1030 {lab=ZERO}
N 565 1030 565 1885 {lab=ZERO}
N 180 1860 175 1860 {lab=ZERO}
N 175 1860 175 1885 {lab=ZERO}
N 380 1980 355 1980 {lab=ZERO}
N 355 1980 355 1885 {lab=ZERO}
N 540 1860 495 1860 {lab=ZERO}
N 495 1860 495 1885 {lab=ZERO}
N 740 1980 705 1980 {lab=ZERO}
N 705 1980 705 1885 {lab=ZERO}
N 900 1860 865 1860 {lab=ZERO}
N 865 1860 865 1885 {lab=ZERO}
N 1100 1980 1075 1980 {lab=ZERO}
N 1075 1980 1075 1885 {lab=ZERO}
N 1260 1860 1225 1860 {lab=ZERO}
N 1225 1860 1225 1885 {lab=ZERO}
N 1460 1980 1435 1980 {lab=ZERO}
N 1435 1980 1435 1885 {lab=ZERO}
N 500 1600 515 1600 {lab=ZERO}
N 515 1600 515 1885 {lab=ZERO}
N 175 1885 1435 1885 {lab=ZERO}
N 300 1270 345 1270 {lab=fr2}
N 345 1270 345 1295 {lab=fr2}
N 420 1270 435 1270 {lab=fr2}
N 435 1270 435 1295 {lab=fr2}
N 640 1000 665 1000 {lab=fr2}
N 665 1000 665 1295 {lab=fr2}
N 640 1150 655 1150 {lab=fr2}
N 655 1150 655 1295 {lab=fr2}
N 640 1300 645 1300 {lab=fr2}
N 645 1300 645 1295 {lab=fr2}
N 740 1300 785 1300 {lab=fr2}
N 785 1300 785 1295 {lab=fr2}
N 840 1300 865 1300 {lab=fr2}
N 865 1300 865 1295 {lab=fr2}
N 940 1300 985 1300 {lab=fr2}
N 985 1300 985 1295 {lab=fr2}
N 345 1295 985 1295 {lab=fr2}
N 640 100 665 100 {lab=sig}
N 665 100 665 325 {lab=sig}
N 640 340 645 340 {lab=sig}
N 645 340 645 325 {lab=sig}
N 640 580 695 580 {lab=sig}
N 695 580 695 325 {lab=sig}
N 640 820 645 820 {lab=sig}
N 645 820 645 325 {lab=sig}
N 640 1060 695 1060 {lab=sig}
N 695 1060 695 325 {lab=sig}
N 1020 170 1045 170 {lab=sig}
N 1045 170 1045 325 {lab=sig}
N 1140 330 1175 330 {lab=sig}
N 1175 330 1175 325 {lab=sig}
N 645 325 1175 325 {lab=sig}
N 640 1210 675 1210 {lab=refs}
N 675 1210 675 1403 {lab=refs}
N 640 1360 675 1360 {lab=refs}
N 675 1360 675 1403 {lab=refs}
N 740 1360 785 1360 {lab=refs}
N 785 1360 785 1403 {lab=refs}
N 840 1360 865 1360 {lab=refs}
N 865 1360 865 1403 {lab=refs}
N 940 1360 945 1360 {lab=refs}
N 945 1360 945 1403 {lab=refs}
N 1020 470 1065 470 {lab=refs}
N 1065 470 1065 1403 {lab=refs}
N 1140 610 1145 610 {lab=refs}
N 1145 610 1145 1403 {lab=refs}
N 675 1403 1145 1403 {lab=refs}
N -180 1700 -235 1700 {lab=SEL1}
N -235 1700 -235 1795 {lab=SEL1}
N -180 1820 -215 1820 {lab=SEL1}
N -215 1820 -215 1795 {lab=SEL1}
N 180 1700 125 1700 {lab=SEL1}
N 125 1700 125 1795 {lab=SEL1}
N 180 1980 125 1980 {lab=SEL1}
N 125 1980 125 1795 {lab=SEL1}
N 540 1700 485 1700 {lab=SEL1}
N 485 1700 485 1795 {lab=SEL1}
N 540 1980 535 1980 {lab=SEL1}
N 535 1980 535 1795 {lab=SEL1}
N -300 1820 -285 1820 {lab=SEL1}
N -285 1820 -285 1795 {lab=SEL1}
N -285 1795 535 1795 {lab=SEL1}
N -40 1700 -55 1700 {lab=SEL0}
N -55 1700 -55 1813 {lab=SEL0}
N -40 1820 -55 1820 {lab=SEL0}
N -55 1820 -55 1813 {lab=SEL0}
N 180 1780 135 1780 {lab=SEL0}
N 135 1780 135 1813 {lab=SEL0}
N 280 1980 245 1980 {lab=SEL0}
N 245 1980 245 1813 {lab=SEL0}
N 900 1780 895 1780 {lab=SEL0}
N 895 1780 895 1813 {lab=SEL0}
N 1000 1980 995 1980 {lab=SEL0}
N 995 1980 995 1813 {lab=SEL0}
N -300 1900 -295 1900 {lab=SEL0}
N -295 1900 -295 1813 {lab=SEL0}
N -295 1813 995 1813 {lab=SEL0}
N 1520 90 1555 90 {lab=xn}
N 1555 90 1555 135 {lab=xn}
N 1640 90 1645 90 {lab=xn}
N 1645 90 1645 135 {lab=xn}
N 1760 60 1735 60 {lab=xn}
N 1735 60 1735 135 {lab=xn}
N 1640 190 1685 190 {lab=xn}
N 1685 190 1685 135 {lab=xn}
N 1760 220 1735 220 {lab=xn}
N 1735 220 1735 135 {lab=xn}
N 2180 60 2125 60 {lab=xn}
N 2125 60 2125 135 {lab=xn}
N 2180 180 2175 180 {lab=xn}
N 2175 180 2175 135 {lab=xn}
N 1555 135 2175 135 {lab=xn}
N 1600 60 1595 60 {lab=xp}
N 1595 60 1595 123 {lab=xp}
N 1800 90 1845 90 {lab=xp}
N 1845 90 1845 123 {lab=xp}
N 1920 90 1955 90 {lab=xp}
N 1955 90 1955 123 {lab=xp}
N 1600 220 1575 220 {lab=xp}
N 1575 220 1575 123 {lab=xp}
N 1800 190 1845 190 {lab=xp}
N 1845 190 1845 123 {lab=xp}
N 2300 60 2285 60 {lab=xp}
N 2285 60 2285 123 {lab=xp}
N 2300 180 2275 180 {lab=xp}
N 2275 180 2275 123 {lab=xp}
N 1575 123 2285 123 {lab=xp}
N 2440 140 2425 140 {lab=qb}
N 2425 140 2425 215 {lab=qb}
N 2540 260 2525 260 {lab=qb}
N 2525 260 2525 215 {lab=qb}
N 2740 170 2745 170 {lab=qb}
N 2745 170 2745 215 {lab=qb}
N 2740 230 2785 230 {lab=qb}
N 2785 230 2785 215 {lab=qb}
N 2840 230 2895 230 {lab=qb}
N 2895 230 2895 215 {lab=qb}
N 2220 490 2245 490 {lab=qb}
N 2245 490 2245 215 {lab=qb}
N 2320 490 2355 490 {lab=qb}
N 2355 490 2355 215 {lab=qb}
N 2245 215 2895 215 {lab=qb}
N 2480 170 2485 170 {lab=q}
N 2485 170 2485 205 {lab=q}
N 2480 230 2535 230 {lab=q}
N 2535 230 2535 205 {lab=q}
N 2580 230 2595 230 {lab=q}
N 2595 230 2595 205 {lab=q}
N 2700 140 2685 140 {lab=q}
N 2685 140 2685 205 {lab=q}
N 2800 260 2795 260 {lab=q}
N 2795 260 2795 205 {lab=q}
N 2440 490 2445 490 {lab=q}
N 2445 490 2445 205 {lab=q}
N 2540 490 2595 490 {lab=q}
N 2595 490 2595 205 {lab=q}
N 2445 205 2795 205 {lab=q}
N -140 1730 -85 1730 {lab=sel1b}
N -85 1730 -85 1835 {lab=sel1b}
N -140 1790 -105 1790 {lab=sel1b}
N -105 1790 -105 1835 {lab=sel1b}
N 900 1700 845 1700 {lab=sel1b}
N 845 1700 845 1835 {lab=sel1b}
N 900 1980 855 1980 {lab=sel1b}
N 855 1980 855 1835 {lab=sel1b}
N 1260 1700 1235 1700 {lab=sel1b}
N 1235 1700 1235 1835 {lab=sel1b}
N 1260 1980 1215 1980 {lab=sel1b}
N 1215 1980 1215 1835 {lab=sel1b}
N -105 1835 1235 1835 {lab=sel1b}
N 0 1730 15 1730 {lab=sel0b}
N 15 1730 15 1785 {lab=sel0b}
N 0 1790 55 1790 {lab=sel0b}
N 55 1790 55 1785 {lab=sel0b}
N 540 1780 495 1780 {lab=sel0b}
N 495 1780 495 1785 {lab=sel0b}
N 640 1980 605 1980 {lab=sel0b}
N 605 1980 605 1785 {lab=sel0b}
N 1260 1780 1215 1780 {lab=sel0b}
N 1215 1780 1215 1785 {lab=sel0b}
N 1360 1980 1335 1980 {lab=sel0b}
N 1335 1980 1335 1785 {lab=sel0b}
N 15 1785 1335 1785 {lab=sel0b}
N 2220 550 2255 550 {lab=xo}
N 2255 550 2255 585 {lab=xo}
N 2320 550 2375 550 {lab=xo}
N 2375 550 2375 585 {lab=xo}
N 2440 550 2495 550 {lab=xo}
N 2495 550 2495 585 {lab=xo}
N 2540 550 2595 550 {lab=xo}
N 2595 550 2595 585 {lab=xo}
N 2980 60 2955 60 {lab=xo}
N 2955 60 2955 585 {lab=xo}
N 2980 260 2975 260 {lab=xo}
N 2975 260 2975 585 {lab=xo}
N 2255 585 2975 585 {lab=xo}
N 600 70 555 70 {lab=s0}
N 555 70 555 1965 {lab=s0}
N 220 1890 225 1890 {lab=s0}
N 225 1890 225 1965 {lab=s0}
N 220 1950 255 1950 {lab=s0}
N 255 1950 255 1965 {lab=s0}
N 320 1950 365 1950 {lab=s0}
N 365 1950 365 1965 {lab=s0}
N 420 1950 475 1950 {lab=s0}
N 475 1950 475 1965 {lab=s0}
N 225 1965 555 1965 {lab=s0}
N 600 310 585 310 {lab=s1}
N 585 310 585 1965 {lab=s1}
N 580 1890 595 1890 {lab=s1}
N 595 1890 595 1965 {lab=s1}
N 580 1950 585 1950 {lab=s1}
N 585 1950 585 1965 {lab=s1}
N 680 1950 735 1950 {lab=s1}
N 735 1950 735 1965 {lab=s1}
N 780 1950 805 1950 {lab=s1}
N 805 1950 805 1965 {lab=s1}
N 585 1965 805 1965 {lab=s1}
N 600 550 545 550 {lab=s2}
N 545 550 545 1925 {lab=s2}
N 940 1890 955 1890 {lab=s2}
N 955 1890 955 1925 {lab=s2}
N 940 1950 965 1950 {lab=s2}
N 965 1950 965 1925 {lab=s2}
N 1040 1950 1055 1950 {lab=s2}
N 1055 1950 1055 1925 {lab=s2}
N 1140 1950 1165 1950 {lab=s2}
N 1165 1950 1165 1925 {lab=s2}
N 545 1925 1165 1925 {lab=s2}
N 600 790 575 790 {lab=s3}
N 575 790 575 1877 {lab=s3}
N 1300 1890 1325 1890 {lab=s3}
N 1325 1890 1325 1877 {lab=s3}
N 1300 1950 1325 1950 {lab=s3}
N 1325 1950 1325 1877 {lab=s3}
N 1400 1950 1425 1950 {lab=s3}
N 1425 1950 1425 1877 {lab=s3}
N 1500 1950 1555 1950 {lab=s3}
N 1555 1950 1555 1877 {lab=s3}
N 575 1877 1555 1877 {lab=s3}
N 1580 430 1605 430 {lab=tail}
N 1605 430 1605 405 {lab=tail}
N 1860 430 1905 430 {lab=tail}
N 1905 430 1905 405 {lab=tail}
N 1460 430 1465 430 {lab=tail}
N 1465 430 1465 405 {lab=tail}
N 1980 430 1985 430 {lab=tail}
N 1985 430 1985 405 {lab=tail}
N 1720 530 1745 530 {lab=tail}
N 1745 530 1745 405 {lab=tail}
N 1465 405 1985 405 {lab=tail}
N 1420 400 1405 400 {lab=vtrim}
N 1405 400 1405 2435 {lab=vtrim}
N 2480 2590 2525 2590 {lab=vtrim}
N 2525 2590 2525 2435 {lab=vtrim}
N 2640 2450 2665 2450 {lab=vtrim}
N 2665 2450 2665 2435 {lab=vtrim}
N 2800 2450 2825 2450 {lab=vtrim}
N 2825 2450 2825 2435 {lab=vtrim}
N 2800 2530 2835 2530 {lab=vtrim}
N 2835 2530 2835 2435 {lab=vtrim}
N 1405 2435 2835 2435 {lab=vtrim}
N 1420 830 1435 830 {lab=clkb}
N 1435 830 1435 875 {lab=clkb}
N 1520 830 1545 830 {lab=clkb}
N 1545 830 1545 875 {lab=clkb}
N 1420 890 1425 890 {lab=clkb}
N 1425 890 1425 875 {lab=clkb}
N 1680 800 1645 800 {lab=clkb}
N 1645 800 1645 875 {lab=clkb}
N 1680 920 1625 920 {lab=clkb}
N 1625 920 1625 875 {lab=clkb}
N 1425 875 1645 875 {lab=clkb}
N 0 1210 5 1210 {lab=tap}
N 5 1210 5 1265 {lab=tap}
N 0 1270 25 1270 {lab=tap}
N 25 1270 25 1265 {lab=tap}
N 120 1270 135 1270 {lab=tap}
N 135 1270 135 1265 {lab=tap}
N 300 1210 345 1210 {lab=tap}
N 345 1210 345 1265 {lab=tap}
N 5 1265 345 1265 {lab=tap}
N 1420 90 1445 90 {lab=dp}
N 1445 90 1445 345 {lab=dp}
N 1640 250 1675 250 {lab=dp}
N 1675 250 1675 345 {lab=dp}
N 1580 370 1605 370 {lab=dp}
N 1605 370 1605 345 {lab=dp}
N 1460 370 1485 370 {lab=dp}
N 1485 370 1485 345 {lab=dp}
N 1445 345 1675 345 {lab=dp}
N 2020 90 2025 90 {lab=dn}
N 2025 90 2025 395 {lab=dn}
N 1800 250 1805 250 {lab=dn}
N 1805 250 1805 395 {lab=dn}
N 1860 370 1905 370 {lab=dn}
N 1905 370 1905 395 {lab=dn}
N 1980 370 2015 370 {lab=dn}
N 2015 370 2015 395 {lab=dn}
N 1805 395 2025 395 {lab=dn}
N 2220 90 2245 90 {lab=xnb}
N 2245 90 2245 185 {lab=xnb}
N 2220 150 2245 150 {lab=xnb}
N 2245 150 2245 185 {lab=xnb}
N 2700 60 2695 60 {lab=xnb}
N 2695 60 2695 185 {lab=xnb}
N 2700 260 2665 260 {lab=xnb}
N 2665 260 2665 185 {lab=xnb}
N 2245 185 2695 185 {lab=xnb}
N 2340 90 2395 90 {lab=xpb}
N 2395 90 2395 125 {lab=xpb}
N 2340 150 2375 150 {lab=xpb}
N 2375 150 2375 125 {lab=xpb}
N 2440 60 2405 60 {lab=xpb}
N 2405 60 2405 125 {lab=xpb}
N 2440 260 2435 260 {lab=xpb}
N 2435 260 2435 125 {lab=xpb}
N 2375 125 2435 125 {lab=xpb}
N 3020 170 3045 170 {lab=CMP}
N 3045 170 3045 235 {lab=CMP}
N 3020 230 3075 230 {lab=CMP}
N 3075 230 3075 235 {lab=CMP}
N 3120 230 3175 230 {lab=CMP}
N 3175 230 3175 235 {lab=CMP}
N 3300 160 3295 160 {lab=CMP}
N 3295 160 3295 235 {lab=CMP}
N 3045 235 3295 235 {lab=CMP}
N 0 130 55 130 {lab=fi1}
N 55 130 55 115 {lab=fi1}
N 120 130 165 130 {lab=fi1}
N 165 130 165 115 {lab=fi1}
N 300 70 335 70 {lab=fi1}
N 335 70 335 115 {lab=fi1}
N 55 115 335 115 {lab=fi1}
N 300 130 305 130 {lab=fi2}
N 305 130 305 105 {lab=fi2}
N 420 130 425 130 {lab=fi2}
N 425 130 425 105 {lab=fi2}
N 640 40 655 40 {lab=fi2}
N 655 40 655 105 {lab=fi2}
N 305 105 655 105 {lab=fi2}
N 0 370 5 370 {lab=fib1}
N 5 370 5 365 {lab=fib1}
N 120 370 155 370 {lab=fib1}
N 155 370 155 365 {lab=fib1}
N 300 310 305 310 {lab=fib1}
N 305 310 305 365 {lab=fib1}
N 5 365 305 365 {lab=fib1}
N 300 370 335 370 {lab=fib2}
N 335 370 335 345 {lab=fib2}
N 420 370 465 370 {lab=fib2}
N 465 370 465 345 {lab=fib2}
N 640 280 685 280 {lab=fib2}
N 685 280 685 345 {lab=fib2}
N 335 345 685 345 {lab=fib2}
N 0 610 35 610 {lab=fq1}
N 35 610 35 615 {lab=fq1}
N 120 610 155 610 {lab=fq1}
N 155 610 155 615 {lab=fq1}
N 300 550 345 550 {lab=fq1}
N 345 550 345 615 {lab=fq1}
N 35 615 345 615 {lab=fq1}
N 300 610 335 610 {lab=fq2}
N 335 610 335 605 {lab=fq2}
N 420 610 425 610 {lab=fq2}
N 425 610 425 605 {lab=fq2}
N 640 520 665 520 {lab=fq2}
N 665 520 665 605 {lab=fq2}
N 335 605 665 605 {lab=fq2}
N 0 850 25 850 {lab=fqb1}
N 25 850 25 845 {lab=fqb1}
N 120 850 165 850 {lab=fqb1}
N 165 850 165 845 {lab=fqb1}
N 300 790 315 790 {lab=fqb1}
N 315 790 315 845 {lab=fqb1}
N 25 845 315 845 {lab=fqb1}
N 300 850 355 850 {lab=fqb2}
N 355 850 355 823 {lab=fqb2}
N 420 850 425 850 {lab=fqb2}
N 425 850 425 823 {lab=fqb2}
N 640 760 685 760 {lab=fqb2}
N 685 760 685 823 {lab=fqb2}
N 355 823 685 823 {lab=fqb2}
N 1020 230 1075 230 {lab=inp}
N 1075 230 1075 435 {lab=inp}
N 1140 670 1155 670 {lab=inp}
N 1155 670 1155 435 {lab=inp}
N 1540 400 1535 400 {lab=inp}
N 1535 400 1535 435 {lab=inp}
N 1075 435 1535 435 {lab=inp}
N 1020 530 1035 530 {lab=inn}
N 1035 530 1035 371 {lab=inn}
N 1140 390 1175 390 {lab=inn}
N 1175 390 1175 371 {lab=inn}
N 1820 400 1785 400 {lab=inn}
N 1785 400 1785 371 {lab=inn}
N 1035 371 1785 371 {lab=inn}
N 1940 400 1895 400 {lab=vmid}
N 1895 400 1895 2465 {lab=vmid}
N 2950 2450 2965 2450 {lab=vmid}
N 2965 2450 2965 2465 {lab=vmid}
N 2950 2530 2955 2530 {lab=vmid}
N 2955 2530 2955 2465 {lab=vmid}
N 1895 2465 2965 2465 {lab=vmid}
N 1380 800 1365 800 {lab=REF}
N 1365 800 1365 955 {lab=REF}
N 1380 920 1335 920 {lab=REF}
N 1335 920 1335 955 {lab=REF}
N 1300 1000 1305 1000 {lab=REF}
N 1305 1000 1305 955 {lab=REF}
N 1305 955 1365 955 {lab=REF}
N 1180 2100 1135 2100 {lab=TRIM0}
N 1135 2100 1135 2125 {lab=TRIM0}
N 1180 2220 1145 2220 {lab=TRIM0}
N 1145 2220 1145 2125 {lab=TRIM0}
N 1080 2000 1095 2000 {lab=TRIM0}
N 1095 2000 1095 2125 {lab=TRIM0}
N 1095 2125 1145 2125 {lab=TRIM0}
N 1220 2130 1255 2130 {lab=tb0}
N 1255 2130 1255 2205 {lab=tb0}
N 1220 2190 1255 2190 {lab=tb0}
N 1255 2190 1255 2205 {lab=tb0}
N 1320 2390 1375 2390 {lab=tb0}
N 1375 2390 1375 2205 {lab=tb0}
N 1255 2205 1375 2205 {lab=tb0}
N 1320 2450 1365 2450 {lab=l0}
N 1365 2450 1365 2525 {lab=l0}
N 1380 2530 1425 2530 {lab=l0}
N 1425 2530 1425 2525 {lab=l0}
N 1100 2590 1115 2590 {lab=l0}
N 1115 2590 1115 2525 {lab=l0}
N 1115 2525 1425 2525 {lab=l0}
N 1380 2590 1405 2590 {lab=l1}
N 1405 2590 1405 2495 {lab=l1}
N 1540 2450 1595 2450 {lab=l1}
N 1595 2450 1595 2495 {lab=l1}
N 1600 2530 1655 2530 {lab=l1}
N 1655 2530 1655 2495 {lab=l1}
N 1405 2495 1655 2495 {lab=l1}
N 1400 2100 1375 2100 {lab=TRIM1}
N 1375 2100 1375 2115 {lab=TRIM1}
N 1400 2220 1395 2220 {lab=TRIM1}
N 1395 2220 1395 2115 {lab=TRIM1}
N 1300 2000 1315 2000 {lab=TRIM1}
N 1315 2000 1315 2115 {lab=TRIM1}
N 1315 2115 1395 2115 {lab=TRIM1}
N 1440 2130 1465 2130 {lab=tb1}
N 1465 2130 1465 2175 {lab=tb1}
N 1440 2190 1485 2190 {lab=tb1}
N 1485 2190 1485 2175 {lab=tb1}
N 1540 2390 1555 2390 {lab=tb1}
N 1555 2390 1555 2175 {lab=tb1}
N 1465 2175 1555 2175 {lab=tb1}
N 1600 2590 1645 2590 {lab=l2}
N 1645 2590 1645 2555 {lab=l2}
N 1760 2450 1785 2450 {lab=l2}
N 1785 2450 1785 2555 {lab=l2}
N 1820 2530 1875 2530 {lab=l2}
N 1875 2530 1875 2555 {lab=l2}
N 1645 2555 1875 2555 {lab=l2}
N 1620 2100 1615 2100 {lab=TRIM2}
N 1615 2100 1615 2135 {lab=TRIM2}
N 1620 2220 1615 2220 {lab=TRIM2}
N 1615 2220 1615 2135 {lab=TRIM2}
N 1520 2000 1535 2000 {lab=TRIM2}
N 1535 2000 1535 2135 {lab=TRIM2}
N 1535 2135 1615 2135 {lab=TRIM2}
N 1660 2130 1665 2130 {lab=tb2}
N 1665 2130 1665 2155 {lab=tb2}
N 1660 2190 1675 2190 {lab=tb2}
N 1675 2190 1675 2155 {lab=tb2}
N 1760 2390 1775 2390 {lab=tb2}
N 1775 2390 1775 2155 {lab=tb2}
N 1665 2155 1775 2155 {lab=tb2}
N 1820 2590 1845 2590 {lab=l3}
N 1845 2590 1845 2495 {lab=l3}
N 1980 2450 1985 2450 {lab=l3}
N 1985 2450 1985 2495 {lab=l3}
N 2040 2530 2075 2530 {lab=l3}
N 2075 2530 2075 2495 {lab=l3}
N 1845 2495 2075 2495 {lab=l3}
N 1840 2100 1825 2100 {lab=TRIM3}
N 1825 2100 1825 2115 {lab=TRIM3}
N 1840 2220 1825 2220 {lab=TRIM3}
N 1825 2220 1825 2115 {lab=TRIM3}
N 1740 2000 1755 2000 {lab=TRIM3}
N 1755 2000 1755 2115 {lab=TRIM3}
N 1755 2115 1825 2115 {lab=TRIM3}
N 1880 2130 1905 2130 {lab=tb3}
N 1905 2130 1905 2225 {lab=tb3}
N 1880 2190 1925 2190 {lab=tb3}
N 1925 2190 1925 2225 {lab=tb3}
N 1980 2390 2015 2390 {lab=tb3}
N 2015 2390 2015 2225 {lab=tb3}
N 1905 2225 2015 2225 {lab=tb3}
N 2040 2590 2085 2590 {lab=l4}
N 2085 2590 2085 2575 {lab=l4}
N 2200 2450 2205 2450 {lab=l4}
N 2205 2450 2205 2575 {lab=l4}
N 2260 2530 2305 2530 {lab=l4}
N 2305 2530 2305 2575 {lab=l4}
N 2085 2575 2305 2575 {lab=l4}
N 2060 2100 2005 2100 {lab=TRIM4}
N 2005 2100 2005 2075 {lab=TRIM4}
N 2060 2220 2015 2220 {lab=TRIM4}
N 2015 2220 2015 2075 {lab=TRIM4}
N 1960 2000 1975 2000 {lab=TRIM4}
N 1975 2000 1975 2075 {lab=TRIM4}
N 1975 2075 2015 2075 {lab=TRIM4}
N 2100 2130 2155 2130 {lab=tb4}
N 2155 2130 2155 2165 {lab=tb4}
N 2100 2190 2135 2190 {lab=tb4}
N 2135 2190 2135 2165 {lab=tb4}
N 2200 2390 2215 2390 {lab=tb4}
N 2215 2390 2215 2165 {lab=tb4}
N 2135 2165 2215 2165 {lab=tb4}
N 2260 2590 2265 2590 {lab=l5}
N 2265 2590 2265 2521 {lab=l5}
N 2420 2450 2475 2450 {lab=l5}
N 2475 2450 2475 2521 {lab=l5}
N 2480 2530 2485 2530 {lab=l5}
N 2485 2530 2485 2521 {lab=l5}
N 2265 2521 2485 2521 {lab=l5}
N 2280 2100 2255 2100 {lab=TRIM5}
N 2255 2100 2255 2085 {lab=TRIM5}
N 2280 2220 2235 2220 {lab=TRIM5}
N 2235 2220 2235 2085 {lab=TRIM5}
N 2180 2000 2195 2000 {lab=TRIM5}
N 2195 2000 2195 2085 {lab=TRIM5}
N 2195 2085 2255 2085 {lab=TRIM5}
N 2320 2130 2345 2130 {lab=tb5}
N 2345 2130 2345 2195 {lab=tb5}
N 2320 2190 2325 2190 {lab=tb5}
N 2325 2190 2325 2195 {lab=tb5}
N 2420 2390 2455 2390 {lab=tb5}
N 2455 2390 2455 2195 {lab=tb5}
N 2325 2195 2455 2195 {lab=tb5}
N 2500 2100 2475 2100 {lab=TRIM6}
N 2475 2100 2475 2105 {lab=TRIM6}
N 2500 2220 2465 2220 {lab=TRIM6}
N 2465 2220 2465 2105 {lab=TRIM6}
N 2400 2000 2405 2000 {lab=TRIM6}
N 2405 2000 2405 2105 {lab=TRIM6}
N 2405 2105 2475 2105 {lab=TRIM6}
N 2540 2130 2545 2130 {lab=tb6}
N 2545 2130 2545 2215 {lab=tb6}
N 2540 2190 2555 2190 {lab=tb6}
N 2555 2190 2555 2215 {lab=tb6}
N 2640 2390 2695 2390 {lab=tb6}
N 2695 2390 2695 2215 {lab=tb6}
N 2545 2215 2695 2215 {lab=tb6}
N 0 70 15 70 {lab=CKI}
N 15 70 15 55 {lab=CKI}
N -160 70 -155 70 {lab=CKI}
N -155 70 -155 55 {lab=CKI}
N -155 55 15 55 {lab=CKI}
N 0 310 5 310 {lab=CKIB}
N 5 310 5 325 {lab=CKIB}
N -160 310 -165 310 {lab=CKIB}
N -165 310 -165 325 {lab=CKIB}
N -165 325 5 325 {lab=CKIB}
N 0 550 35 550 {lab=CKQ}
N 35 550 35 585 {lab=CKQ}
N -160 550 -165 550 {lab=CKQ}
N -165 550 -165 585 {lab=CKQ}
N -165 585 35 585 {lab=CKQ}
N 0 790 45 790 {lab=CKQB}
N 45 790 45 825 {lab=CKQB}
N -160 790 -145 790 {lab=CKQB}
N -145 790 -145 825 {lab=CKQB}
N -145 825 45 825 {lab=CKQB}
N 0 1090 55 1090 {lab=dtop}
N 55 1090 55 1125 {lab=dtop}
N 0 1150 55 1150 {lab=dtop}
N 55 1150 55 1125 {lab=dtop}
N 0 1330 25 1330 {lab=dbot}
N 25 1330 25 1355 {lab=dbot}
N 0 1370 35 1370 {lab=dbot}
N 35 1370 35 1355 {lab=dbot}
N 25 1355 35 1355 {lab=dbot}
N 220 1730 265 1730 {lab=xd0_0}
N 265 1730 265 1715 {lab=xd0_0}
N 220 1750 255 1750 {lab=xd0_0}
N 255 1750 255 1715 {lab=xd0_0}
N 255 1715 265 1715 {lab=xd0_0}
N 220 1810 255 1810 {lab=xd0_1}
N 255 1810 255 1855 {lab=xd0_1}
N 220 1830 225 1830 {lab=xd0_1}
N 225 1830 225 1855 {lab=xd0_1}
N 225 1855 255 1855 {lab=xd0_1}
N 580 1730 615 1730 {lab=xd1_0}
N 615 1730 615 1725 {lab=xd1_0}
N 580 1750 595 1750 {lab=xd1_0}
N 595 1750 595 1725 {lab=xd1_0}
N 595 1725 615 1725 {lab=xd1_0}
N 580 1810 635 1810 {lab=xd1_1}
N 635 1810 635 1801 {lab=xd1_1}
N 580 1830 625 1830 {lab=xd1_1}
N 625 1830 625 1801 {lab=xd1_1}
N 625 1801 635 1801 {lab=xd1_1}
N 940 1730 955 1730 {lab=xd2_0}
N 955 1730 955 1765 {lab=xd2_0}
N 940 1750 975 1750 {lab=xd2_0}
N 975 1750 975 1765 {lab=xd2_0}
N 955 1765 975 1765 {lab=xd2_0}
N 940 1810 945 1810 {lab=xd2_1}
N 945 1810 945 1865 {lab=xd2_1}
N 940 1830 945 1830 {lab=xd2_1}
N 945 1830 945 1865 {lab=xd2_1}
N 1300 1730 1345 1730 {lab=xd3_0}
N 1345 1730 1345 1785 {lab=xd3_0}
N 1300 1750 1355 1750 {lab=xd3_0}
N 1355 1750 1355 1785 {lab=xd3_0}
N 1345 1785 1355 1785 {lab=xd3_0}
N 1300 1810 1355 1810 {lab=xd3_1}
N 1355 1810 1355 1845 {lab=xd3_1}
N 1300 1830 1305 1830 {lab=xd3_1}
N 1305 1830 1305 1845 {lab=xd3_1}
N 1305 1845 1355 1845 {lab=xd3_1}
N 2480 90 2495 90 {lab=xla_0}
N 2495 90 2495 115 {lab=xla_0}
N 2480 110 2515 110 {lab=xla_0}
N 2515 110 2515 115 {lab=xla_0}
N 2495 115 2515 115 {lab=xla_0}
N 2740 90 2795 90 {lab=xlb_0}
N 2795 90 2795 115 {lab=xlb_0}
N 2740 110 2795 110 {lab=xlb_0}
N 2795 110 2795 115 {lab=xlb_0}
N 3020 90 3065 90 {lab=xo_0}
N 3065 90 3065 85 {lab=xo_0}
N 3020 110 3035 110 {lab=xo_0}
N 3035 110 3035 85 {lab=xo_0}
N 3035 85 3065 85 {lab=xo_0}
N 1420 950 1455 950 {lab=xk_x}
N 1455 950 1455 935 {lab=xk_x}
N 1420 970 1455 970 {lab=xk_x}
N 1455 970 1455 935 {lab=xk_x}

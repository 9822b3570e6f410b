v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p3 lab=VBG}
C {ipin.sym} -200 220 0 0 {name=p4 lab=EN}
C {ipin.sym} -200 260 0 0 {name=p5 lab=ICP5}
C {ipin.sym} -200 300 0 0 {name=p6 lab=ICP4}
C {ipin.sym} -200 340 0 0 {name=p7 lab=ICP3}
C {ipin.sym} -200 380 0 0 {name=p8 lab=ICP2}
C {ipin.sym} -200 420 0 0 {name=p9 lab=ICP1}
C {ipin.sym} -200 460 0 0 {name=p10 lab=ICP0}
C {ipin.sym} -200 500 0 0 {name=p11 lab=PRE_SEL1}
C {ipin.sym} -200 540 0 0 {name=p12 lab=PRE_SEL0}
C {opin.sym} -200 580 0 0 {name=p13 lab=IBL}
C {opin.sym} -200 620 0 0 {name=p14 lab=VBP}
C {opin.sym} -200 660 0 0 {name=p15 lab=VBN}
C {opin.sym} -200 700 0 0 {name=p16 lab=VPRE}
C {sym/pmos_lvt.sym} 100 100 0 0 {name=PIEN l=20n nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {enable complement} 140 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 100 0 0 {name=NIEN l=20n nfin=1}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
T {minimum size, logic level only} 460 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 100 0 0 {name=MB1 l=40n nfin=2}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=VGN}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=VGN}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=VSS}
T {unit of the beta multiplier} 780 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 100 0 0 {name=MB2 l=40n nfin=16}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=VGP}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=VGN}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=VSS}
T {eight units, weak inversion} 1100 140 0 0 0.15 0.15 {}
C {res.sym} 1380 100 0 0 {name=RB value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 1380 70 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 1380 130 0 0 {name=l18 lab=VSS}
T {sets about 1.5 uA in the core} 1400 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 100 0 0 {name=MB3 l=40n nfin=4}
C {lab_pin.sym} 1720 70 0 0 {name=l19 lab=VGP}
C {lab_pin.sym} 1680 100 0 0 {name=l20 lab=VGP}
C {lab_pin.sym} 1720 130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l22 lab=VDD}
T {core mirror diode} 1740 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 100 0 0 {name=MB4 l=40n nfin=4}
C {lab_pin.sym} 2040 70 0 0 {name=l23 lab=VGN}
C {lab_pin.sym} 2000 100 0 0 {name=l24 lab=VGP}
C {lab_pin.sym} 2040 130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2040 100 0 0 {name=l26 lab=VDD}
T {core mirror} 2060 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 100 0 0 {name=MOFF1 l=20n nfin=1}
C {lab_pin.sym} 2360 70 0 0 {name=l27 lab=VGP}
C {lab_pin.sym} 2320 100 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 2360 130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2360 100 0 0 {name=l30 lab=VDD}
T {holds the core off} 2380 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 300 0 0 {name=MOFF2 l=20n nfin=1}
C {lab_pin.sym} 120 270 0 0 {name=l31 lab=VGN}
C {lab_pin.sym} 80 300 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 120 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l34 lab=VSS}
T {holds the core off} 140 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 300 0 0 {name=MSU1A l=40n nfin=1}
C {lab_pin.sym} 440 270 0 0 {name=l35 lab=su1}
C {lab_pin.sym} 400 300 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 440 330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=VDD}
T {weak pull-up, four in series} 460 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 300 0 0 {name=MSU1B l=40n nfin=1}
C {lab_pin.sym} 760 270 0 0 {name=l39 lab=su2}
C {lab_pin.sym} 720 300 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 760 330 0 0 {name=l41 lab=su1}
C {lab_pin.sym} 760 300 0 0 {name=l42 lab=VDD}
T {minimum size, logic level only} 780 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 300 0 0 {name=MSU1C l=40n nfin=1}
C {lab_pin.sym} 1080 270 0 0 {name=l43 lab=su3}
C {lab_pin.sym} 1040 300 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 1080 330 0 0 {name=l45 lab=su2}
C {lab_pin.sym} 1080 300 0 0 {name=l46 lab=VDD}
T {minimum size, logic level only} 1100 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 300 0 0 {name=MSU1D l=40n nfin=1}
C {lab_pin.sym} 1400 270 0 0 {name=l47 lab=SU}
C {lab_pin.sym} 1360 300 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1400 330 0 0 {name=l49 lab=su3}
C {lab_pin.sym} 1400 300 0 0 {name=l50 lab=VDD}
T {minimum size, logic level only} 1420 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 300 0 0 {name=MSU2 l=40n nfin=16}
C {lab_pin.sym} 1720 270 0 0 {name=l51 lab=SU}
C {lab_pin.sym} 1680 300 0 0 {name=l52 lab=VGN}
C {lab_pin.sym} 1720 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l54 lab=VSS}
T {eight core copies beat the pull-up once running} 1740 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 300 0 0 {name=MSU3 l=40n nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l55 lab=VGP}
C {lab_pin.sym} 2000 300 0 0 {name=l56 lab=SU}
C {lab_pin.sym} 2040 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2040 300 0 0 {name=l58 lab=VSS}
T {kicks the core on} 2060 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 300 0 0 {name=MSU4 l=20n nfin=1}
C {lab_pin.sym} 2360 270 0 0 {name=l59 lab=SU}
C {lab_pin.sym} 2320 300 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} 2360 330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2360 300 0 0 {name=l62 lab=VSS}
T {start-up off when disabled} 2380 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 500 0 0 {name=MT l=40n nfin=4}
C {lab_pin.sym} 120 470 0 0 {name=l63 lab=ta}
C {lab_pin.sym} 80 500 0 0 {name=l64 lab=VGN}
C {lab_pin.sym} 120 530 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 120 500 0 0 {name=l66 lab=VSS}
T {amplifier tail, twice the core} 140 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 500 0 0 {name=MA1 l=40n nfin=4}
C {lab_pin.sym} 440 470 0 0 {name=l67 lab=oa}
C {lab_pin.sym} 400 500 0 0 {name=l68 lab=T}
C {lab_pin.sym} 440 530 0 0 {name=l69 lab=ta}
C {lab_pin.sym} 440 500 0 0 {name=l70 lab=VSS}
T {input pair, 40n for offset} 460 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 500 0 0 {name=MA2 l=40n nfin=4}
C {lab_pin.sym} 760 470 0 0 {name=l71 lab=VPU}
C {lab_pin.sym} 720 500 0 0 {name=l72 lab=VBG}
C {lab_pin.sym} 760 530 0 0 {name=l73 lab=ta}
C {lab_pin.sym} 760 500 0 0 {name=l74 lab=VSS}
T {matches MA1} 780 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 500 0 0 {name=MA3 l=40n nfin=2}
C {lab_pin.sym} 1080 470 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 1040 500 0 0 {name=l76 lab=oa}
C {lab_pin.sym} 1080 530 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l78 lab=VDD}
T {mirror load} 1100 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 500 0 0 {name=MA4 l=40n nfin=2}
C {lab_pin.sym} 1400 470 0 0 {name=l79 lab=VPU}
C {lab_pin.sym} 1360 500 0 0 {name=l80 lab=oa}
C {lab_pin.sym} 1400 530 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1400 500 0 0 {name=l82 lab=VDD}
T {matches MA3} 1420 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 500 0 0 {name=MOFF3 l=20n nfin=1}
C {lab_pin.sym} 1720 470 0 0 {name=l83 lab=VPU}
C {lab_pin.sym} 1680 500 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 1720 530 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1720 500 0 0 {name=l86 lab=VDD}
T {unit current off when disabled} 1740 540 0 0 0.15 0.15 {}
C {capa.sym} 2020 500 0 0 {name=CPU value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 2020 470 0 0 {name=l87 lab=VPU}
C {lab_pin.sym} 2020 530 0 0 {name=l88 lab=VDD}
T {dominant pole of the unit loop, small enough to settle in a few ns} 2040 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 500 0 0 {name=MKT l=40n nfin=2}
C {lab_pin.sym} 2360 470 0 0 {name=l89 lab=kt}
C {lab_pin.sym} 2320 500 0 0 {name=l90 lab=VGN}
C {lab_pin.sym} 2360 530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2360 500 0 0 {name=l92 lab=VSS}
T {comparator tail, one core unit} 2380 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 700 0 0 {name=MK1 l=40n nfin=16}
C {lab_pin.sym} 120 670 0 0 {name=l93 lab=kd}
C {lab_pin.sym} 80 700 0 0 {name=l94 lab=T}
C {lab_pin.sym} 120 730 0 0 {name=l95 lab=kt}
C {lab_pin.sym} 120 700 0 0 {name=l96 lab=VSS}
T {16 fins against 2, trips 50 to 90 mV below vbg} 140 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 700 0 0 {name=MK2 l=40n nfin=2}
C {lab_pin.sym} 440 670 0 0 {name=l97 lab=KX}
C {lab_pin.sym} 400 700 0 0 {name=l98 lab=VBG}
C {lab_pin.sym} 440 730 0 0 {name=l99 lab=kt}
C {lab_pin.sym} 440 700 0 0 {name=l100 lab=VSS}
T {2 fins, reference side} 460 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 700 0 0 {name=MKL1 l=40n nfin=2}
C {lab_pin.sym} 760 670 0 0 {name=l101 lab=kd}
C {lab_pin.sym} 720 700 0 0 {name=l102 lab=kd}
C {lab_pin.sym} 760 730 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 760 700 0 0 {name=l104 lab=VDD}
T {mirror load} 780 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 700 0 0 {name=MKL2 l=40n nfin=2}
C {lab_pin.sym} 1080 670 0 0 {name=l105 lab=KX}
C {lab_pin.sym} 1040 700 0 0 {name=l106 lab=kd}
C {lab_pin.sym} 1080 730 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1080 700 0 0 {name=l108 lab=VDD}
T {matches MKL1} 1100 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 700 0 0 {name=MKOFF l=20n nfin=1}
C {lab_pin.sym} 1400 670 0 0 {name=l109 lab=KX}
C {lab_pin.sym} 1360 700 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 1400 730 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1400 700 0 0 {name=l112 lab=VDD}
T {holds the kick off when disabled} 1420 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 700 0 0 {name=PIK l=20n nfin=1}
C {lab_pin.sym} 1720 670 0 0 {name=l113 lab=KG}
C {lab_pin.sym} 1680 700 0 0 {name=l114 lab=KX}
C {lab_pin.sym} 1720 730 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1720 700 0 0 {name=l116 lab=VDD}
T {kick gate} 1740 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 700 0 0 {name=NIK l=20n nfin=1}
C {lab_pin.sym} 2040 670 0 0 {name=l117 lab=KG}
C {lab_pin.sym} 2000 700 0 0 {name=l118 lab=KX}
C {lab_pin.sym} 2040 730 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2040 700 0 0 {name=l120 lab=VSS}
T {minimum size, logic level only} 2060 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 700 0 0 {name=MK l=20n nfin=4}
C {lab_pin.sym} 2360 670 0 0 {name=l121 lab=VPU}
C {lab_pin.sym} 2320 700 0 0 {name=l122 lab=KG}
C {lab_pin.sym} 2360 730 0 0 {name=l123 lab=kick_m}
C {lab_pin.sym} 2360 700 0 0 {name=l124 lab=VSS}
T {4 fins, pulls vpu down in about 2 ns} 2380 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 900 0 0 {name=MKE l=20n nfin=4}
C {lab_pin.sym} 120 870 0 0 {name=l125 lab=kick_m}
C {lab_pin.sym} 80 900 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 120 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 120 900 0 0 {name=l128 lab=VSS}
T {kick off when disabled} 140 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 900 0 0 {name=MSA l=40n nfin=8}
C {lab_pin.sym} 440 870 0 0 {name=l129 lab=T}
C {lab_pin.sym} 400 900 0 0 {name=l130 lab=VPU}
C {lab_pin.sym} 440 930 0 0 {name=l131 lab=ms_m}
C {lab_pin.sym} 440 900 0 0 {name=l132 lab=VDD}
T {unit current source} 460 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 900 0 0 {name=MSB l=40n nfin=8}
C {lab_pin.sym} 760 870 0 0 {name=l133 lab=ms_m}
C {lab_pin.sym} 720 900 0 0 {name=l134 lab=VPU}
C {lab_pin.sym} 760 930 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 760 900 0 0 {name=l136 lab=VDD}
T {matches MSA} 780 940 0 0 0.15 0.15 {}
C {res.sym} 1060 900 0 0 {name=RS1 value="\{17.73k*rscale\}" m=1}
C {lab_pin.sym} 1060 870 0 0 {name=l137 lab=T}
C {lab_pin.sym} 1060 930 0 0 {name=l138 lab=MID}
T {vpre_hi minus vpre_mid} 1080 940 0 0 0.15 0.15 {}
C {res.sym} 1380 900 0 0 {name=RS2 value="\{17.73k*rscale\}" m=1}
C {lab_pin.sym} 1380 870 0 0 {name=l139 lab=MID}
C {lab_pin.sym} 1380 930 0 0 {name=l140 lab=LO}
T {vpre_mid minus vpre_lo} 1400 940 0 0 0.15 0.15 {}
C {res.sym} 1700 900 0 0 {name=RS3 value="\{28.37k*rscale\}" m=1}
C {lab_pin.sym} 1700 870 0 0 {name=l141 lab=LO}
C {lab_pin.sym} 1700 930 0 0 {name=l142 lab=VSS}
T {vpre_lo, the string carries vbg over its sum} 1720 940 0 0 0.15 0.15 {}
C {res.sym} 2020 900 0 0 {name=RX value="\{212.7k*rscale\}" m=1}
C {lab_pin.sym} 2020 870 0 0 {name=l143 lab=rx_top}
C {lab_pin.sym} 2020 930 0 0 {name=l144 lab=T}
T {lowers the unit current with the supply, against the resistor spread} 2040 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 900 0 0 {name=MRX l=20n nfin=8}
C {lab_pin.sym} 2360 870 0 0 {name=l145 lab=rx_top}
C {lab_pin.sym} 2320 900 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 2360 930 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2360 900 0 0 {name=l148 lab=VDD}
T {8 fins, cuts rx off when disabled, small against rx when on} 2380 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1100 0 0 {name=MIBLA l=40n nfin=8}
C {lab_pin.sym} 120 1070 0 0 {name=l149 lab=IBL}
C {lab_pin.sym} 80 1100 0 0 {name=l150 lab=VPU}
C {lab_pin.sym} 120 1130 0 0 {name=l151 lab=mibl_m}
C {lab_pin.sym} 120 1100 0 0 {name=l152 lab=VDD}
T {one unit into the regulator} 140 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1100 0 0 {name=MIBLB l=40n nfin=8}
C {lab_pin.sym} 440 1070 0 0 {name=l153 lab=mibl_m}
C {lab_pin.sym} 400 1100 0 0 {name=l154 lab=VPU}
C {lab_pin.sym} 440 1130 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 440 1100 0 0 {name=l156 lab=VDD}
T {matches MIBLA} 460 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 1100 0 0 {name=PIC0 l=20n nfin=1}
C {lab_pin.sym} 760 1070 0 0 {name=l157 lab=ICB0}
C {lab_pin.sym} 720 1100 0 0 {name=l158 lab=ICP0}
C {lab_pin.sym} 760 1130 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 760 1100 0 0 {name=l160 lab=VDD}
T {bit complement} 780 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 1100 0 0 {name=NIC0 l=20n nfin=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l161 lab=ICB0}
C {lab_pin.sym} 1040 1100 0 0 {name=l162 lab=ICP0}
C {lab_pin.sym} 1080 1130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1080 1100 0 0 {name=l164 lab=VSS}
T {minimum size, logic level only} 1100 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1100 0 0 {name=MW0A l=40n nfin=2}
C {lab_pin.sym} 1400 1070 0 0 {name=l165 lab=w0}
C {lab_pin.sym} 1360 1100 0 0 {name=l166 lab=VPU}
C {lab_pin.sym} 1400 1130 0 0 {name=l167 lab=mw0_m}
C {lab_pin.sym} 1400 1100 0 0 {name=l168 lab=VDD}
T {2 fins, weight of bit 0} 1420 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 1100 0 0 {name=MW0B l=40n nfin=2}
C {lab_pin.sym} 1720 1070 0 0 {name=l169 lab=mw0_m}
C {lab_pin.sym} 1680 1100 0 0 {name=l170 lab=VPU}
C {lab_pin.sym} 1720 1130 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1720 1100 0 0 {name=l172 lab=VDD}
T {matches MW0A} 1740 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1100 0 0 {name=MWS0 l=40n nfin=2}
C {lab_pin.sym} 2040 1070 0 0 {name=l173 lab=VBN}
C {lab_pin.sym} 2000 1100 0 0 {name=l174 lab=ICB0}
C {lab_pin.sym} 2040 1130 0 0 {name=l175 lab=w0}
C {lab_pin.sym} 2040 1100 0 0 {name=l176 lab=VDD}
T {bit switch, 40n for leakage} 2060 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1100 0 0 {name=PIC1 l=20n nfin=1}
C {lab_pin.sym} 2360 1070 0 0 {name=l177 lab=ICB1}
C {lab_pin.sym} 2320 1100 0 0 {name=l178 lab=ICP1}
C {lab_pin.sym} 2360 1130 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2360 1100 0 0 {name=l180 lab=VDD}
T {bit complement} 2380 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 1300 0 0 {name=NIC1 l=20n nfin=1}
C {lab_pin.sym} 120 1270 0 0 {name=l181 lab=ICB1}
C {lab_pin.sym} 80 1300 0 0 {name=l182 lab=ICP1}
C {lab_pin.sym} 120 1330 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 120 1300 0 0 {name=l184 lab=VSS}
T {minimum size, logic level only} 140 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1300 0 0 {name=MW1A l=40n nfin=4}
C {lab_pin.sym} 440 1270 0 0 {name=l185 lab=w1}
C {lab_pin.sym} 400 1300 0 0 {name=l186 lab=VPU}
C {lab_pin.sym} 440 1330 0 0 {name=l187 lab=mw1_m}
C {lab_pin.sym} 440 1300 0 0 {name=l188 lab=VDD}
T {4 fins, weight of bit 1} 460 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 1300 0 0 {name=MW1B l=40n nfin=4}
C {lab_pin.sym} 760 1270 0 0 {name=l189 lab=mw1_m}
C {lab_pin.sym} 720 1300 0 0 {name=l190 lab=VPU}
C {lab_pin.sym} 760 1330 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 760 1300 0 0 {name=l192 lab=VDD}
T {matches MW1A} 780 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1300 0 0 {name=MWS1 l=40n nfin=4}
C {lab_pin.sym} 1080 1270 0 0 {name=l193 lab=VBN}
C {lab_pin.sym} 1040 1300 0 0 {name=l194 lab=ICB1}
C {lab_pin.sym} 1080 1330 0 0 {name=l195 lab=w1}
C {lab_pin.sym} 1080 1300 0 0 {name=l196 lab=VDD}
T {bit switch} 1100 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1300 0 0 {name=PIC2 l=20n nfin=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l197 lab=ICB2}
C {lab_pin.sym} 1360 1300 0 0 {name=l198 lab=ICP2}
C {lab_pin.sym} 1400 1330 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1400 1300 0 0 {name=l200 lab=VDD}
T {bit complement} 1420 1340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 1300 0 0 {name=NIC2 l=20n nfin=1}
C {lab_pin.sym} 1720 1270 0 0 {name=l201 lab=ICB2}
C {lab_pin.sym} 1680 1300 0 0 {name=l202 lab=ICP2}
C {lab_pin.sym} 1720 1330 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1720 1300 0 0 {name=l204 lab=VSS}
T {minimum size, logic level only} 1740 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1300 0 0 {name=MW2A l=40n nfin=8}
C {lab_pin.sym} 2040 1270 0 0 {name=l205 lab=w2}
C {lab_pin.sym} 2000 1300 0 0 {name=l206 lab=VPU}
C {lab_pin.sym} 2040 1330 0 0 {name=l207 lab=mw2_m}
C {lab_pin.sym} 2040 1300 0 0 {name=l208 lab=VDD}
T {8 fins, weight of bit 2} 2060 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1300 0 0 {name=MW2B l=40n nfin=8}
C {lab_pin.sym} 2360 1270 0 0 {name=l209 lab=mw2_m}
C {lab_pin.sym} 2320 1300 0 0 {name=l210 lab=VPU}
C {lab_pin.sym} 2360 1330 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 2360 1300 0 0 {name=l212 lab=VDD}
T {matches MW2A} 2380 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1500 0 0 {name=MWS2 l=40n nfin=8}
C {lab_pin.sym} 120 1470 0 0 {name=l213 lab=VBN}
C {lab_pin.sym} 80 1500 0 0 {name=l214 lab=ICB2}
C {lab_pin.sym} 120 1530 0 0 {name=l215 lab=w2}
C {lab_pin.sym} 120 1500 0 0 {name=l216 lab=VDD}
T {bit switch} 140 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1500 0 0 {name=PIC3 l=20n nfin=1}
C {lab_pin.sym} 440 1470 0 0 {name=l217 lab=ICB3}
C {lab_pin.sym} 400 1500 0 0 {name=l218 lab=ICP3}
C {lab_pin.sym} 440 1530 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l220 lab=VDD}
T {bit complement} 460 1540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 1500 0 0 {name=NIC3 l=20n nfin=1}
C {lab_pin.sym} 760 1470 0 0 {name=l221 lab=ICB3}
C {lab_pin.sym} 720 1500 0 0 {name=l222 lab=ICP3}
C {lab_pin.sym} 760 1530 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 760 1500 0 0 {name=l224 lab=VSS}
T {minimum size, logic level only} 780 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1500 0 0 {name=MW3A l=40n nfin=16}
C {lab_pin.sym} 1080 1470 0 0 {name=l225 lab=w3}
C {lab_pin.sym} 1040 1500 0 0 {name=l226 lab=VPU}
C {lab_pin.sym} 1080 1530 0 0 {name=l227 lab=mw3_m}
C {lab_pin.sym} 1080 1500 0 0 {name=l228 lab=VDD}
T {16 fins, weight of bit 3} 1100 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1500 0 0 {name=MW3B l=40n nfin=16}
C {lab_pin.sym} 1400 1470 0 0 {name=l229 lab=mw3_m}
C {lab_pin.sym} 1360 1500 0 0 {name=l230 lab=VPU}
C {lab_pin.sym} 1400 1530 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 1400 1500 0 0 {name=l232 lab=VDD}
T {matches MW3A} 1420 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 1500 0 0 {name=MWS3 l=40n nfin=16}
C {lab_pin.sym} 1720 1470 0 0 {name=l233 lab=VBN}
C {lab_pin.sym} 1680 1500 0 0 {name=l234 lab=ICB3}
C {lab_pin.sym} 1720 1530 0 0 {name=l235 lab=w3}
C {lab_pin.sym} 1720 1500 0 0 {name=l236 lab=VDD}
T {bit switch} 1740 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1500 0 0 {name=PIC4 l=20n nfin=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l237 lab=ICB4}
C {lab_pin.sym} 2000 1500 0 0 {name=l238 lab=ICP4}
C {lab_pin.sym} 2040 1530 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 2040 1500 0 0 {name=l240 lab=VDD}
T {bit complement} 2060 1540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 1500 0 0 {name=NIC4 l=20n nfin=1}
C {lab_pin.sym} 2360 1470 0 0 {name=l241 lab=ICB4}
C {lab_pin.sym} 2320 1500 0 0 {name=l242 lab=ICP4}
C {lab_pin.sym} 2360 1530 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 2360 1500 0 0 {name=l244 lab=VSS}
T {minimum size, logic level only} 2380 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1700 0 0 {name=MW4A l=40n nfin=32}
C {lab_pin.sym} 120 1670 0 0 {name=l245 lab=w4}
C {lab_pin.sym} 80 1700 0 0 {name=l246 lab=VPU}
C {lab_pin.sym} 120 1730 0 0 {name=l247 lab=mw4_m}
C {lab_pin.sym} 120 1700 0 0 {name=l248 lab=VDD}
T {32 fins, weight of bit 4} 140 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1700 0 0 {name=MW4B l=40n nfin=32}
C {lab_pin.sym} 440 1670 0 0 {name=l249 lab=mw4_m}
C {lab_pin.sym} 400 1700 0 0 {name=l250 lab=VPU}
C {lab_pin.sym} 440 1730 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 440 1700 0 0 {name=l252 lab=VDD}
T {matches MW4A} 460 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 1700 0 0 {name=MWS4 l=40n nfin=32}
C {lab_pin.sym} 760 1670 0 0 {name=l253 lab=VBN}
C {lab_pin.sym} 720 1700 0 0 {name=l254 lab=ICB4}
C {lab_pin.sym} 760 1730 0 0 {name=l255 lab=w4}
C {lab_pin.sym} 760 1700 0 0 {name=l256 lab=VDD}
T {bit switch} 780 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1700 0 0 {name=PIC5 l=20n nfin=1}
C {lab_pin.sym} 1080 1670 0 0 {name=l257 lab=ICB5}
C {lab_pin.sym} 1040 1700 0 0 {name=l258 lab=ICP5}
C {lab_pin.sym} 1080 1730 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1080 1700 0 0 {name=l260 lab=VDD}
T {bit complement} 1100 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 1700 0 0 {name=NIC5 l=20n nfin=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l261 lab=ICB5}
C {lab_pin.sym} 1360 1700 0 0 {name=l262 lab=ICP5}
C {lab_pin.sym} 1400 1730 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1400 1700 0 0 {name=l264 lab=VSS}
T {minimum size, logic level only} 1420 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 1700 0 0 {name=MW5A l=40n nfin=64}
C {lab_pin.sym} 1720 1670 0 0 {name=l265 lab=w5}
C {lab_pin.sym} 1680 1700 0 0 {name=l266 lab=VPU}
C {lab_pin.sym} 1720 1730 0 0 {name=l267 lab=mw5_m}
C {lab_pin.sym} 1720 1700 0 0 {name=l268 lab=VDD}
T {64 fins, weight of bit 5} 1740 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1700 0 0 {name=MW5B l=40n nfin=64}
C {lab_pin.sym} 2040 1670 0 0 {name=l269 lab=mw5_m}
C {lab_pin.sym} 2000 1700 0 0 {name=l270 lab=VPU}
C {lab_pin.sym} 2040 1730 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 2040 1700 0 0 {name=l272 lab=VDD}
T {matches MW5A} 2060 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1700 0 0 {name=MWS5 l=40n nfin=64}
C {lab_pin.sym} 2360 1670 0 0 {name=l273 lab=VBN}
C {lab_pin.sym} 2320 1700 0 0 {name=l274 lab=ICB5}
C {lab_pin.sym} 2360 1730 0 0 {name=l275 lab=w5}
C {lab_pin.sym} 2360 1700 0 0 {name=l276 lab=VDD}
T {bit switch} 2380 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 1900 0 0 {name=MDNA l=40n nfin=96}
C {lab_pin.sym} 120 1870 0 0 {name=l277 lab=VBN}
C {lab_pin.sym} 80 1900 0 0 {name=l278 lab=VBN}
C {lab_pin.sym} 120 1930 0 0 {name=l279 lab=mdn_m}
C {lab_pin.sym} 120 1900 0 0 {name=l280 lab=VSS}
T {96 fins, under 1.3 uA a fin at code 63 on the slow hot corner} 140 1940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 1900 0 0 {name=MDNB l=40n nfin=96}
C {lab_pin.sym} 440 1870 0 0 {name=l281 lab=mdn_m}
C {lab_pin.sym} 400 1900 0 0 {name=l282 lab=VBN}
C {lab_pin.sym} 440 1930 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 440 1900 0 0 {name=l284 lab=VSS}
T {matches MDNA} 460 1940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 1900 0 0 {name=MCNA l=40n nfin=96}
C {lab_pin.sym} 760 1870 0 0 {name=l285 lab=VBP}
C {lab_pin.sym} 720 1900 0 0 {name=l286 lab=VBN}
C {lab_pin.sym} 760 1930 0 0 {name=l287 lab=mcn_m}
C {lab_pin.sym} 760 1900 0 0 {name=l288 lab=VSS}
T {copies the reference to the pmos diode} 780 1940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 1900 0 0 {name=MCNB l=40n nfin=96}
C {lab_pin.sym} 1080 1870 0 0 {name=l289 lab=mcn_m}
C {lab_pin.sym} 1040 1900 0 0 {name=l290 lab=VBN}
C {lab_pin.sym} 1080 1930 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 1080 1900 0 0 {name=l292 lab=VSS}
T {matches MCNA} 1100 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1900 0 0 {name=MDPA l=40n nfin=64}
C {lab_pin.sym} 1400 1870 0 0 {name=l293 lab=VBP}
C {lab_pin.sym} 1360 1900 0 0 {name=l294 lab=VBP}
C {lab_pin.sym} 1400 1930 0 0 {name=l295 lab=mdp_m}
C {lab_pin.sym} 1400 1900 0 0 {name=l296 lab=VDD}
T {64 fins, a sixth of the pump source} 1420 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 1900 0 0 {name=MDPB l=40n nfin=64}
C {lab_pin.sym} 1720 1870 0 0 {name=l297 lab=mdp_m}
C {lab_pin.sym} 1680 1900 0 0 {name=l298 lab=VBP}
C {lab_pin.sym} 1720 1930 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 1720 1900 0 0 {name=l300 lab=VDD}
T {matches MDPA} 1740 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 4100 0 0 {name=MWD0 l=40n nfin=2}
C {lab_pin.sym} 120 4070 0 0 {name=l1001 lab=dmp}
C {lab_pin.sym} 80 4100 0 0 {name=l1002 lab=ICP0}
C {lab_pin.sym} 120 4130 0 0 {name=l1003 lab=w0}
C {lab_pin.sym} 120 4100 0 0 {name=l1004 lab=VDD}
T {steers the weight into the dump while the bit is low} 140 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 4100 0 0 {name=MWD1 l=40n nfin=4}
C {lab_pin.sym} 440 4070 0 0 {name=l1005 lab=dmp}
C {lab_pin.sym} 400 4100 0 0 {name=l1006 lab=ICP1}
C {lab_pin.sym} 440 4130 0 0 {name=l1007 lab=w1}
C {lab_pin.sym} 440 4100 0 0 {name=l1008 lab=VDD}
T {matches MWD0} 460 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 4100 0 0 {name=MWD2 l=40n nfin=8}
C {lab_pin.sym} 760 4070 0 0 {name=l1009 lab=dmp}
C {lab_pin.sym} 720 4100 0 0 {name=l1010 lab=ICP2}
C {lab_pin.sym} 760 4130 0 0 {name=l1011 lab=w2}
C {lab_pin.sym} 760 4100 0 0 {name=l1012 lab=VDD}
T {matches MWD0} 780 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 4100 0 0 {name=MWD3 l=40n nfin=16}
C {lab_pin.sym} 1080 4070 0 0 {name=l1013 lab=dmp}
C {lab_pin.sym} 1040 4100 0 0 {name=l1014 lab=ICP3}
C {lab_pin.sym} 1080 4130 0 0 {name=l1015 lab=w3}
C {lab_pin.sym} 1080 4100 0 0 {name=l1016 lab=VDD}
T {matches MWD0} 1100 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 4100 0 0 {name=MWD4 l=40n nfin=32}
C {lab_pin.sym} 1400 4070 0 0 {name=l1017 lab=dmp}
C {lab_pin.sym} 1360 4100 0 0 {name=l1018 lab=ICP4}
C {lab_pin.sym} 1400 4130 0 0 {name=l1019 lab=w4}
C {lab_pin.sym} 1400 4100 0 0 {name=l1020 lab=VDD}
T {matches MWD0} 1420 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 4100 0 0 {name=MWD5 l=40n nfin=64}
C {lab_pin.sym} 1720 4070 0 0 {name=l1021 lab=dmp}
C {lab_pin.sym} 1680 4100 0 0 {name=l1022 lab=ICP5}
C {lab_pin.sym} 1720 4130 0 0 {name=l1023 lab=w5}
C {lab_pin.sym} 1720 4100 0 0 {name=l1024 lab=VDD}
T {matches MWD0} 1740 4140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 4100 0 0 {name=MDDA l=40n nfin=96}
C {lab_pin.sym} 2040 4070 0 0 {name=l1025 lab=dmp}
C {lab_pin.sym} 2000 4100 0 0 {name=l1026 lab=dmp}
C {lab_pin.sym} 2040 4130 0 0 {name=l1027 lab=mdd_m}
C {lab_pin.sym} 2040 4100 0 0 {name=l1028 lab=VSS}
T {dump diode, holds an idle weight near VBN} 2060 4140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 4100 0 0 {name=MDDB l=40n nfin=96}
C {lab_pin.sym} 2360 4070 0 0 {name=l1029 lab=mdd_m}
C {lab_pin.sym} 2320 4100 0 0 {name=l1030 lab=dmp}
C {lab_pin.sym} 2360 4130 0 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 2360 4100 0 0 {name=l1032 lab=VSS}
T {matches MDDA} 2380 4140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1900 0 0 {name=PIS1 l=20n nfin=1}
C {lab_pin.sym} 2040 1870 0 0 {name=l301 lab=S1B}
C {lab_pin.sym} 2000 1900 0 0 {name=l302 lab=PRE_SEL1}
C {lab_pin.sym} 2040 1930 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 2040 1900 0 0 {name=l304 lab=VDD}
T {select complement} 2060 1940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 1900 0 0 {name=NIS1 l=20n nfin=1}
C {lab_pin.sym} 2360 1870 0 0 {name=l305 lab=S1B}
C {lab_pin.sym} 2320 1900 0 0 {name=l306 lab=PRE_SEL1}
C {lab_pin.sym} 2360 1930 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 2360 1900 0 0 {name=l308 lab=VSS}
T {minimum size, logic level only} 2380 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 2100 0 0 {name=PIS0 l=20n nfin=1}
C {lab_pin.sym} 120 2070 0 0 {name=l309 lab=S0B}
C {lab_pin.sym} 80 2100 0 0 {name=l310 lab=PRE_SEL0}
C {lab_pin.sym} 120 2130 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 120 2100 0 0 {name=l312 lab=VDD}
T {select complement} 140 2140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 2100 0 0 {name=NIS0 l=20n nfin=1}
C {lab_pin.sym} 440 2070 0 0 {name=l313 lab=S0B}
C {lab_pin.sym} 400 2100 0 0 {name=l314 lab=PRE_SEL0}
C {lab_pin.sym} 440 2130 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 440 2100 0 0 {name=l316 lab=VSS}
T {minimum size, logic level only} 460 2140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 2100 0 0 {name=MLA l=20n nfin=1}
C {lab_pin.sym} 760 2070 0 0 {name=l317 lab=lo1}
C {lab_pin.sym} 720 2100 0 0 {name=l318 lab=PRE_SEL1}
C {lab_pin.sym} 760 2130 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 760 2100 0 0 {name=l320 lab=VDD}
T {nor for the low select} 780 2140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 2100 0 0 {name=MLB l=20n nfin=1}
C {lab_pin.sym} 1080 2070 0 0 {name=l321 lab=SLO}
C {lab_pin.sym} 1040 2100 0 0 {name=l322 lab=PRE_SEL0}
C {lab_pin.sym} 1080 2130 0 0 {name=l323 lab=lo1}
C {lab_pin.sym} 1080 2100 0 0 {name=l324 lab=VDD}
T {minimum size, logic level only} 1100 2140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 2100 0 0 {name=MLC l=20n nfin=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l325 lab=SLO}
C {lab_pin.sym} 1360 2100 0 0 {name=l326 lab=PRE_SEL1}
C {lab_pin.sym} 1400 2130 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1400 2100 0 0 {name=l328 lab=VSS}
T {minimum size, logic level only} 1420 2140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 2100 0 0 {name=MLD l=20n nfin=1}
C {lab_pin.sym} 1720 2070 0 0 {name=l329 lab=SLO}
C {lab_pin.sym} 1680 2100 0 0 {name=l330 lab=PRE_SEL0}
C {lab_pin.sym} 1720 2130 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1720 2100 0 0 {name=l332 lab=VSS}
T {minimum size, logic level only} 1740 2140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 2100 0 0 {name=PISL l=20n nfin=1}
C {lab_pin.sym} 2040 2070 0 0 {name=l333 lab=SLOB}
C {lab_pin.sym} 2000 2100 0 0 {name=l334 lab=SLO}
C {lab_pin.sym} 2040 2130 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 2040 2100 0 0 {name=l336 lab=VDD}
T {minimum size, logic level only} 2060 2140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 2100 0 0 {name=NISL l=20n nfin=1}
C {lab_pin.sym} 2360 2070 0 0 {name=l337 lab=SLOB}
C {lab_pin.sym} 2320 2100 0 0 {name=l338 lab=SLO}
C {lab_pin.sym} 2360 2130 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 2360 2100 0 0 {name=l340 lab=VSS}
T {minimum size, logic level only} 2380 2140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 2300 0 0 {name=MMA l=20n nfin=1}
C {lab_pin.sym} 120 2270 0 0 {name=l341 lab=mi1}
C {lab_pin.sym} 80 2300 0 0 {name=l342 lab=PRE_SEL1}
C {lab_pin.sym} 120 2330 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 120 2300 0 0 {name=l344 lab=VDD}
T {nor for the middle select} 140 2340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 2300 0 0 {name=MMB l=20n nfin=1}
C {lab_pin.sym} 440 2270 0 0 {name=l345 lab=SMID}
C {lab_pin.sym} 400 2300 0 0 {name=l346 lab=S0B}
C {lab_pin.sym} 440 2330 0 0 {name=l347 lab=mi1}
C {lab_pin.sym} 440 2300 0 0 {name=l348 lab=VDD}
T {minimum size, logic level only} 460 2340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 2300 0 0 {name=MMC l=20n nfin=1}
C {lab_pin.sym} 760 2270 0 0 {name=l349 lab=SMID}
C {lab_pin.sym} 720 2300 0 0 {name=l350 lab=PRE_SEL1}
C {lab_pin.sym} 760 2330 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 760 2300 0 0 {name=l352 lab=VSS}
T {minimum size, logic level only} 780 2340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 2300 0 0 {name=MMD l=20n nfin=1}
C {lab_pin.sym} 1080 2270 0 0 {name=l353 lab=SMID}
C {lab_pin.sym} 1040 2300 0 0 {name=l354 lab=S0B}
C {lab_pin.sym} 1080 2330 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 1080 2300 0 0 {name=l356 lab=VSS}
T {minimum size, logic level only} 1100 2340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 2300 0 0 {name=PISM l=20n nfin=1}
C {lab_pin.sym} 1400 2270 0 0 {name=l357 lab=SMIDB}
C {lab_pin.sym} 1360 2300 0 0 {name=l358 lab=SMID}
C {lab_pin.sym} 1400 2330 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 1400 2300 0 0 {name=l360 lab=VDD}
T {minimum size, logic level only} 1420 2340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 2300 0 0 {name=NISM l=20n nfin=1}
C {lab_pin.sym} 1720 2270 0 0 {name=l361 lab=SMIDB}
C {lab_pin.sym} 1680 2300 0 0 {name=l362 lab=SMID}
C {lab_pin.sym} 1720 2330 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 1720 2300 0 0 {name=l364 lab=VSS}
T {minimum size, logic level only} 1740 2340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 2300 0 0 {name=NGL l=20n nfin=2}
C {lab_pin.sym} 2040 2270 0 0 {name=l365 lab=VSEL}
C {lab_pin.sym} 2000 2300 0 0 {name=l366 lab=SLO}
C {lab_pin.sym} 2040 2330 0 0 {name=l367 lab=LO}
C {lab_pin.sym} 2040 2300 0 0 {name=l368 lab=VSS}
T {passes vpre_lo} 2060 2340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 2300 0 0 {name=PGL l=20n nfin=2}
C {lab_pin.sym} 2360 2270 0 0 {name=l369 lab=VSEL}
C {lab_pin.sym} 2320 2300 0 0 {name=l370 lab=SLOB}
C {lab_pin.sym} 2360 2330 0 0 {name=l371 lab=LO}
C {lab_pin.sym} 2360 2300 0 0 {name=l372 lab=VDD}
T {matches NGL} 2380 2340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 2500 0 0 {name=NGM l=20n nfin=2}
C {lab_pin.sym} 120 2470 0 0 {name=l373 lab=VSEL}
C {lab_pin.sym} 80 2500 0 0 {name=l374 lab=SMID}
C {lab_pin.sym} 120 2530 0 0 {name=l375 lab=MID}
C {lab_pin.sym} 120 2500 0 0 {name=l376 lab=VSS}
T {passes vpre_mid} 140 2540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 2500 0 0 {name=PGM l=20n nfin=2}
C {lab_pin.sym} 440 2470 0 0 {name=l377 lab=VSEL}
C {lab_pin.sym} 400 2500 0 0 {name=l378 lab=SMIDB}
C {lab_pin.sym} 440 2530 0 0 {name=l379 lab=MID}
C {lab_pin.sym} 440 2500 0 0 {name=l380 lab=VDD}
T {matches NGM} 460 2540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 2500 0 0 {name=NGH l=20n nfin=2}
C {lab_pin.sym} 760 2470 0 0 {name=l381 lab=VSEL}
C {lab_pin.sym} 720 2500 0 0 {name=l382 lab=PRE_SEL1}
C {lab_pin.sym} 760 2530 0 0 {name=l383 lab=T}
C {lab_pin.sym} 760 2500 0 0 {name=l384 lab=VSS}
T {passes vpre_hi, also for code 3} 780 2540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 2500 0 0 {name=PGH l=20n nfin=2}
C {lab_pin.sym} 1080 2470 0 0 {name=l385 lab=VSEL}
C {lab_pin.sym} 1040 2500 0 0 {name=l386 lab=S1B}
C {lab_pin.sym} 1080 2530 0 0 {name=l387 lab=T}
C {lab_pin.sym} 1080 2500 0 0 {name=l388 lab=VDD}
T {matches NGH} 1100 2540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 2500 0 0 {name=MNUA l=40n nfin=8}
C {lab_pin.sym} 1400 2470 0 0 {name=l389 lab=VNU}
C {lab_pin.sym} 1360 2500 0 0 {name=l390 lab=VPU}
C {lab_pin.sym} 1400 2530 0 0 {name=l391 lab=mnu_m}
C {lab_pin.sym} 1400 2500 0 0 {name=l392 lab=VDD}
T {one unit for the nmos tail bias} 1420 2540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 2500 0 0 {name=MNUB l=40n nfin=8}
C {lab_pin.sym} 1720 2470 0 0 {name=l393 lab=mnu_m}
C {lab_pin.sym} 1680 2500 0 0 {name=l394 lab=VPU}
C {lab_pin.sym} 1720 2530 0 0 {name=l395 lab=VDD}
C {lab_pin.sym} 1720 2500 0 0 {name=l396 lab=VDD}
T {matches MNUA} 1740 2540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 2500 0 0 {name=MDUA l=40n nfin=2}
C {lab_pin.sym} 2040 2470 0 0 {name=l397 lab=VNU}
C {lab_pin.sym} 2000 2500 0 0 {name=l398 lab=VNU}
C {lab_pin.sym} 2040 2530 0 0 {name=l399 lab=mdu_m}
C {lab_pin.sym} 2040 2500 0 0 {name=l400 lab=VSS}
T {tail bias diode} 2060 2540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 2500 0 0 {name=MDUB l=40n nfin=2}
C {lab_pin.sym} 2360 2470 0 0 {name=l401 lab=mdu_m}
C {lab_pin.sym} 2320 2500 0 0 {name=l402 lab=VNU}
C {lab_pin.sym} 2360 2530 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 2360 2500 0 0 {name=l404 lab=VSS}
T {matches MDUA} 2380 2540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 2700 0 0 {name=MOFF4 l=20n nfin=1}
C {lab_pin.sym} 120 2670 0 0 {name=l405 lab=VNU}
C {lab_pin.sym} 80 2700 0 0 {name=l406 lab=ENB}
C {lab_pin.sym} 120 2730 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 120 2700 0 0 {name=l408 lab=VSS}
T {tail bias off when disabled} 140 2740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 2700 0 0 {name=FTN l=40n nfin=8}
C {lab_pin.sym} 440 2670 0 0 {name=l409 lab=f_tn}
C {lab_pin.sym} 400 2700 0 0 {name=l410 lab=VNU}
C {lab_pin.sym} 440 2730 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 440 2700 0 0 {name=l412 lab=VSS}
T {single tail of eight units, slews the filter and leaves headroom at vpre_hi} 460 2740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 2700 0 0 {name=FN1 l=40n nfin=32}
C {lab_pin.sym} 760 2670 0 0 {name=l413 lab=f_dn}
C {lab_pin.sym} 720 2700 0 0 {name=l414 lab=VSEL}
C {lab_pin.sym} 760 2730 0 0 {name=l415 lab=f_tn}
C {lab_pin.sym} 760 2700 0 0 {name=l416 lab=VSS}
T {input pair, 40n for offset} 780 2740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 2700 0 0 {name=FN2 l=40n nfin=32}
C {lab_pin.sym} 1080 2670 0 0 {name=l417 lab=VPRE}
C {lab_pin.sym} 1040 2700 0 0 {name=l418 lab=VPRE}
C {lab_pin.sym} 1080 2730 0 0 {name=l419 lab=f_tn}
C {lab_pin.sym} 1080 2700 0 0 {name=l420 lab=VSS}
T {matches FN1} 1100 2740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 2700 0 0 {name=FPL1 l=40n nfin=8}
C {lab_pin.sym} 1400 2670 0 0 {name=l421 lab=f_dn}
C {lab_pin.sym} 1360 2700 0 0 {name=l422 lab=f_dn}
C {lab_pin.sym} 1400 2730 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 1400 2700 0 0 {name=l424 lab=VDD}
T {mirror load} 1420 2740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 2700 0 0 {name=FPL2 l=40n nfin=8}
C {lab_pin.sym} 1720 2670 0 0 {name=l425 lab=VPRE}
C {lab_pin.sym} 1680 2700 0 0 {name=l426 lab=f_dn}
C {lab_pin.sym} 1720 2730 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 1720 2700 0 0 {name=l428 lab=VDD}
T {matches FPL1} 1740 2740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 2700 0 0 {name=FTPA l=40n nfin=64}
C {lab_pin.sym} 2040 2670 0 0 {name=l429 lab=f_tp}
C {lab_pin.sym} 2000 2700 0 0 {name=l430 lab=VPU}
C {lab_pin.sym} 2040 2730 0 0 {name=l431 lab=ftp_m}
C {lab_pin.sym} 2040 2700 0 0 {name=l432 lab=VDD}
T {pmos pair tail, covers the low end of the input range} 2060 2740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 2700 0 0 {name=FTPB l=40n nfin=64}
C {lab_pin.sym} 2360 2670 0 0 {name=l433 lab=ftp_m}
C {lab_pin.sym} 2320 2700 0 0 {name=l434 lab=VPU}
C {lab_pin.sym} 2360 2730 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 2360 2700 0 0 {name=l436 lab=VDD}
T {matches FTPA} 2380 2740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 2900 0 0 {name=FP1 l=40n nfin=32}
C {lab_pin.sym} 120 2870 0 0 {name=l437 lab=f_dp}
C {lab_pin.sym} 80 2900 0 0 {name=l438 lab=VSEL}
C {lab_pin.sym} 120 2930 0 0 {name=l439 lab=f_tp}
C {lab_pin.sym} 120 2900 0 0 {name=l440 lab=VDD}
T {input pair} 140 2940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 2900 0 0 {name=FP2 l=40n nfin=32}
C {lab_pin.sym} 440 2870 0 0 {name=l441 lab=VPRE}
C {lab_pin.sym} 400 2900 0 0 {name=l442 lab=VPRE}
C {lab_pin.sym} 440 2930 0 0 {name=l443 lab=f_tp}
C {lab_pin.sym} 440 2900 0 0 {name=l444 lab=VDD}
T {matches FP1} 460 2940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 2900 0 0 {name=FNL1 l=40n nfin=8}
C {lab_pin.sym} 760 2870 0 0 {name=l445 lab=f_dp}
C {lab_pin.sym} 720 2900 0 0 {name=l446 lab=f_dp}
C {lab_pin.sym} 760 2930 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 760 2900 0 0 {name=l448 lab=VSS}
T {mirror load} 780 2940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 2900 0 0 {name=FNL2 l=40n nfin=8}
C {lab_pin.sym} 1080 2870 0 0 {name=l449 lab=VPRE}
C {lab_pin.sym} 1040 2900 0 0 {name=l450 lab=f_dp}
C {lab_pin.sym} 1080 2930 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 1080 2900 0 0 {name=l452 lab=VSS}
T {matches FNL1} 1100 2940 0 0 0.15 0.15 {}
C {capa.sym} 1380 2900 0 0 {name=CV value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 1380 2870 0 0 {name=l453 lab=VPRE}
C {lab_pin.sym} 1380 2930 0 0 {name=l454 lab=VSS}
T {keeps the buffer stable with the filter off} 1400 2940 0 0 0.15 0.15 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p3 lab=UP}
C {ipin.sym} -200 220 0 0 {name=p4 lab=UPB}
C {ipin.sym} -200 260 0 0 {name=p5 lab=DN}
C {ipin.sym} -200 300 0 0 {name=p6 lab=DNB}
C {ipin.sym} -200 340 0 0 {name=p7 lab=VBP}
C {ipin.sym} -200 380 0 0 {name=p8 lab=VBN}
C {ipin.sym} -200 420 0 0 {name=p9 lab=CP_EN}
C {iopin.sym} -200 460 0 0 {name=p10 lab=VCTRL}
C {sym/pmos_lvt.sym} 100 100 0 0 {name=PIEN l=20n nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=CP_ENB}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CP_EN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {enable complement} 140 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 100 0 0 {name=NIEN l=20n nfin=1}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=CP_ENB}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=CP_EN}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
T {minimum size, logic level only} 460 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 100 0 0 {name=PGUA l=20n nfin=4}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=SUB}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=UP}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=VDD}
T {4 fins, turns the up switch on one gate after up} 780 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 100 0 0 {name=PGUB l=20n nfin=4}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=SUB}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=CP_EN}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=VDD}
T {matches PGUA} 1100 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 100 0 0 {name=NGUA l=20n nfin=4}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=SUB}
C {lab_pin.sym} 1360 100 0 0 {name=l18 lab=UP}
C {lab_pin.sym} 1400 130 0 0 {name=l19 lab=gu_m}
C {lab_pin.sym} 1400 100 0 0 {name=l20 lab=VSS}
T {matches PGUA} 1420 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 100 0 0 {name=NGUB l=20n nfin=4}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=gu_m}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=CP_EN}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=VSS}
T {matches PGUA} 1740 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 100 0 0 {name=PIGU l=20n nfin=4}
C {lab_pin.sym} 2040 70 0 0 {name=l25 lab=SU}
C {lab_pin.sym} 2000 100 0 0 {name=l26 lab=SUB}
C {lab_pin.sym} 2040 130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2040 100 0 0 {name=l28 lab=VDD}
T {4 fins, turns the up dump off after the switch is on} 2060 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 100 0 0 {name=NIGU l=20n nfin=4}
C {lab_pin.sym} 2360 70 0 0 {name=l29 lab=SU}
C {lab_pin.sym} 2320 100 0 0 {name=l30 lab=SUB}
C {lab_pin.sym} 2360 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2360 100 0 0 {name=l32 lab=VSS}
T {matches PIGU} 2380 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 300 0 0 {name=PGDA l=20n nfin=4}
C {lab_pin.sym} 120 270 0 0 {name=l33 lab=gd_m}
C {lab_pin.sym} 80 300 0 0 {name=l34 lab=CP_ENB}
C {lab_pin.sym} 120 330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l36 lab=VDD}
T {4 fins, turns the down switch on one gate after dnb} 140 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 300 0 0 {name=PGDB l=20n nfin=4}
C {lab_pin.sym} 440 270 0 0 {name=l37 lab=SD}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=DNB}
C {lab_pin.sym} 440 330 0 0 {name=l39 lab=gd_m}
C {lab_pin.sym} 440 300 0 0 {name=l40 lab=VDD}
T {matches PGDA} 460 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 300 0 0 {name=NGDA l=20n nfin=4}
C {lab_pin.sym} 760 270 0 0 {name=l41 lab=SD}
C {lab_pin.sym} 720 300 0 0 {name=l42 lab=DNB}
C {lab_pin.sym} 760 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 760 300 0 0 {name=l44 lab=VSS}
T {matches PGDA} 780 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 300 0 0 {name=NGDB l=20n nfin=4}
C {lab_pin.sym} 1080 270 0 0 {name=l45 lab=SD}
C {lab_pin.sym} 1040 300 0 0 {name=l46 lab=CP_ENB}
C {lab_pin.sym} 1080 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l48 lab=VSS}
T {matches PGDA} 1100 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 300 0 0 {name=PIGD l=20n nfin=4}
C {lab_pin.sym} 1400 270 0 0 {name=l49 lab=SDB}
C {lab_pin.sym} 1360 300 0 0 {name=l50 lab=SD}
C {lab_pin.sym} 1400 330 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1400 300 0 0 {name=l52 lab=VDD}
T {4 fins, turns the down dump off after the switch is on} 1420 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 300 0 0 {name=NIGD l=20n nfin=4}
C {lab_pin.sym} 1720 270 0 0 {name=l53 lab=SDB}
C {lab_pin.sym} 1680 300 0 0 {name=l54 lab=SD}
C {lab_pin.sym} 1720 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l56 lab=VSS}
T {matches PIGD} 1740 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 300 0 0 {name=MPSA l=40n nfin=384}
C {lab_pin.sym} 2040 270 0 0 {name=l57 lab=PS}
C {lab_pin.sym} 2000 300 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 2040 330 0 0 {name=l59 lab=mps_m}
C {lab_pin.sym} 2040 300 0 0 {name=l60 lab=VDD}
T {384 fins, 1.5 times code x I_u at VBP, bled down to it by MPX} 2060 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 300 0 0 {name=MPSB l=40n nfin=384}
C {lab_pin.sym} 2360 270 0 0 {name=l61 lab=mps_m}
C {lab_pin.sym} 2320 300 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 2360 330 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2360 300 0 0 {name=l64 lab=VDD}
T {matches MPSA} 2380 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 500 0 0 {name=MNSA l=40n nfin=544}
C {lab_pin.sym} 120 470 0 0 {name=l65 lab=NS}
C {lab_pin.sym} 80 500 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 120 530 0 0 {name=l67 lab=mns_m}
C {lab_pin.sym} 120 500 0 0 {name=l68 lab=VSS}
T {544 fins, 1.4 times code x I_u at VBN, fed down to it by MNI} 140 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 500 0 0 {name=MNSB l=40n nfin=544}
C {lab_pin.sym} 440 470 0 0 {name=l69 lab=mns_m}
C {lab_pin.sym} 400 500 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 440 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 440 500 0 0 {name=l72 lab=VSS}
T {matches MNSA} 460 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 500 0 0 {name=MNI l=40n nfin=128}
C {lab_pin.sym} 760 470 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 720 500 0 0 {name=l74 lab=VNX}
C {lab_pin.sym} 760 530 0 0 {name=l75 lab=mns_m}
C {lab_pin.sym} 760 500 0 0 {name=l76 lab=VSS}
T {feeds the sink stack midpoint, set by the replica loop, 40n so it leaks little with VCTRL at ground} 780 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 500 0 0 {name=MPU l=20n nfin=128}
C {lab_pin.sym} 1080 470 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 1040 500 0 0 {name=l78 lab=SUB}
C {lab_pin.sym} 1080 530 0 0 {name=l79 lab=PS}
C {lab_pin.sym} 1080 500 0 0 {name=l80 lab=VDD}
T {128 fins, drops about 60 mV at code 63 on the low supply} 1100 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 500 0 0 {name=MPD l=20n nfin=128}
C {lab_pin.sym} 1400 470 0 0 {name=l81 lab=DUMP}
C {lab_pin.sym} 1360 500 0 0 {name=l82 lab=SU}
C {lab_pin.sym} 1400 530 0 0 {name=l83 lab=PS}
C {lab_pin.sym} 1400 500 0 0 {name=l84 lab=VDD}
T {steers up current into the dump} 1420 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 500 0 0 {name=MNU l=20n nfin=64}
C {lab_pin.sym} 1720 470 0 0 {name=l85 lab=VCTRL}
C {lab_pin.sym} 1680 500 0 0 {name=l86 lab=SD}
C {lab_pin.sym} 1720 530 0 0 {name=l87 lab=NS}
C {lab_pin.sym} 1720 500 0 0 {name=l88 lab=VSS}
T {64 fins, drops about 70 mV at code 63 on the low supply} 1740 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 500 0 0 {name=MND l=20n nfin=64}
C {lab_pin.sym} 2040 470 0 0 {name=l89 lab=DUMP}
C {lab_pin.sym} 2000 500 0 0 {name=l90 lab=SDB}
C {lab_pin.sym} 2040 530 0 0 {name=l91 lab=NS}
C {lab_pin.sym} 2040 500 0 0 {name=l92 lab=VSS}
T {steers down current from the dump} 2060 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 500 0 0 {name=RPSA l=40n nfin=96}
C {lab_pin.sym} 2360 470 0 0 {name=l93 lab=RPS}
C {lab_pin.sym} 2320 500 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 2360 530 0 0 {name=l95 lab=rps_m}
C {lab_pin.sym} 2360 500 0 0 {name=l96 lab=VDD}
T {replica source, quarter scale} 2380 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 700 0 0 {name=RPSB l=40n nfin=96}
C {lab_pin.sym} 120 670 0 0 {name=l97 lab=rps_m}
C {lab_pin.sym} 80 700 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 120 730 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 120 700 0 0 {name=l100 lab=VDD}
T {matches RPSA} 140 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 700 0 0 {name=RPU l=20n nfin=32}
C {lab_pin.sym} 440 670 0 0 {name=l101 lab=RR}
C {lab_pin.sym} 400 700 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 440 730 0 0 {name=l103 lab=RPS}
C {lab_pin.sym} 440 700 0 0 {name=l104 lab=VDD}
T {replica of an on up switch} 460 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 700 0 0 {name=RNU l=20n nfin=16}
C {lab_pin.sym} 760 670 0 0 {name=l105 lab=RR}
C {lab_pin.sym} 720 700 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l107 lab=RNS}
C {lab_pin.sym} 760 700 0 0 {name=l108 lab=VSS}
T {replica of an on down switch} 780 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 700 0 0 {name=RNSA l=40n nfin=136}
C {lab_pin.sym} 1080 670 0 0 {name=l109 lab=RNS}
C {lab_pin.sym} 1040 700 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1080 730 0 0 {name=l111 lab=rns_m}
C {lab_pin.sym} 1080 700 0 0 {name=l112 lab=VSS}
T {replica sink, quarter scale} 1100 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 700 0 0 {name=RNSB l=40n nfin=136}
C {lab_pin.sym} 1400 670 0 0 {name=l113 lab=rns_m}
C {lab_pin.sym} 1360 700 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1400 730 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1400 700 0 0 {name=l116 lab=VSS}
T {matches RNSA} 1420 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 700 0 0 {name=RNI l=40n nfin=32}
C {lab_pin.sym} 1720 670 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1680 700 0 0 {name=l118 lab=VNX}
C {lab_pin.sym} 1720 730 0 0 {name=l119 lab=rns_m}
C {lab_pin.sym} 1720 700 0 0 {name=l120 lab=VSS}
T {replica of the midpoint feed} 1740 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 700 0 0 {name=ATNA l=40n nfin=16}
C {lab_pin.sym} 2040 670 0 0 {name=l121 lab=a_tn}
C {lab_pin.sym} 2000 700 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 2040 730 0 0 {name=l123 lab=atn_m}
C {lab_pin.sym} 2040 700 0 0 {name=l124 lab=VSS}
T {nmos pair tail, a sixth of the pump reference} 2060 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 700 0 0 {name=ATNB l=40n nfin=16}
C {lab_pin.sym} 2360 670 0 0 {name=l125 lab=atn_m}
C {lab_pin.sym} 2320 700 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 2360 730 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2360 700 0 0 {name=l128 lab=VSS}
T {matches ATNA} 2380 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 900 0 0 {name=AN1 l=40n nfin=4}
C {lab_pin.sym} 120 870 0 0 {name=l129 lab=a_dn}
C {lab_pin.sym} 80 900 0 0 {name=l130 lab=VCTRL}
C {lab_pin.sym} 120 930 0 0 {name=l131 lab=a_tn}
C {lab_pin.sym} 120 900 0 0 {name=l132 lab=VSS}
T {input pair, 40n for offset} 140 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 900 0 0 {name=AN2 l=40n nfin=4}
C {lab_pin.sym} 440 870 0 0 {name=l133 lab=a_sn}
C {lab_pin.sym} 400 900 0 0 {name=l134 lab=RR}
C {lab_pin.sym} 440 930 0 0 {name=l135 lab=a_tn}
C {lab_pin.sym} 440 900 0 0 {name=l136 lab=VSS}
T {matches AN1} 460 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 900 0 0 {name=APL1 l=40n nfin=2}
C {lab_pin.sym} 760 870 0 0 {name=l137 lab=a_dn}
C {lab_pin.sym} 720 900 0 0 {name=l138 lab=a_dn}
C {lab_pin.sym} 760 930 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 760 900 0 0 {name=l140 lab=VDD}
T {mirror load} 780 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 900 0 0 {name=APL2 l=40n nfin=2}
C {lab_pin.sym} 1080 870 0 0 {name=l141 lab=VNX}
C {lab_pin.sym} 1040 900 0 0 {name=l142 lab=a_dn}
C {lab_pin.sym} 1080 930 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l144 lab=VDD}
T {matches APL1} 1100 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 900 0 0 {name=ATPA l=40n nfin=10}
C {lab_pin.sym} 1400 870 0 0 {name=l145 lab=a_tp}
C {lab_pin.sym} 1360 900 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 1400 930 0 0 {name=l147 lab=atp_m}
C {lab_pin.sym} 1400 900 0 0 {name=l148 lab=VDD}
T {pmos pair tail, covers the low end of the input range} 1420 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 900 0 0 {name=ATPB l=40n nfin=10}
C {lab_pin.sym} 1720 870 0 0 {name=l149 lab=atp_m}
C {lab_pin.sym} 1680 900 0 0 {name=l150 lab=VBP}
C {lab_pin.sym} 1720 930 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1720 900 0 0 {name=l152 lab=VDD}
T {matches ATPA} 1740 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 900 0 0 {name=AP1 l=40n nfin=4}
C {lab_pin.sym} 2040 870 0 0 {name=l153 lab=a_dp}
C {lab_pin.sym} 2000 900 0 0 {name=l154 lab=VCTRL}
C {lab_pin.sym} 2040 930 0 0 {name=l155 lab=a_tp}
C {lab_pin.sym} 2040 900 0 0 {name=l156 lab=VDD}
T {input pair} 2060 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 900 0 0 {name=AP2 l=40n nfin=4}
C {lab_pin.sym} 2360 870 0 0 {name=l157 lab=VNX}
C {lab_pin.sym} 2320 900 0 0 {name=l158 lab=RR}
C {lab_pin.sym} 2360 930 0 0 {name=l159 lab=a_tp}
C {lab_pin.sym} 2360 900 0 0 {name=l160 lab=VDD}
T {matches AP1} 2380 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 1100 0 0 {name=ANL1 l=40n nfin=16}
C {lab_pin.sym} 120 1070 0 0 {name=l161 lab=a_dp}
C {lab_pin.sym} 80 1100 0 0 {name=l162 lab=a_dp}
C {lab_pin.sym} 120 1130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 120 1100 0 0 {name=l164 lab=VSS}
T {16 fins, low enough for the pmos pair to keep gain with VCTRL near ground} 140 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 1100 0 0 {name=ANL2 l=40n nfin=16}
C {lab_pin.sym} 440 1070 0 0 {name=l165 lab=VNX}
C {lab_pin.sym} 400 1100 0 0 {name=l166 lab=a_dp}
C {lab_pin.sym} 440 1130 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l168 lab=VSS}
T {matches ANL1} 460 1140 0 0 0.15 0.15 {}
C {capa.sym} 740 1100 0 0 {name=CX value="\{1600f*cscale\}" m=1}
C {lab_pin.sym} 740 1070 0 0 {name=l169 lab=VNX}
C {lab_pin.sym} 740 1130 0 0 {name=l170 lab=VSS}
T {1.6 pF, the replica loop oscillated near 350 MHz with 400 fF and the wider replica} 760 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 1100 0 0 {name=BTNA l=40n nfin=16}
C {lab_pin.sym} 1080 1070 0 0 {name=l171 lab=b_tn}
C {lab_pin.sym} 1040 1100 0 0 {name=l172 lab=VBN}
C {lab_pin.sym} 1080 1130 0 0 {name=l173 lab=btn_m}
C {lab_pin.sym} 1080 1100 0 0 {name=l174 lab=VSS}
T {nmos pair tail, a sixth of the pump reference} 1100 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 1100 0 0 {name=BTNB l=40n nfin=16}
C {lab_pin.sym} 1400 1070 0 0 {name=l175 lab=btn_m}
C {lab_pin.sym} 1360 1100 0 0 {name=l176 lab=VBN}
C {lab_pin.sym} 1400 1130 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1400 1100 0 0 {name=l178 lab=VSS}
T {matches BTNA} 1420 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 1100 0 0 {name=BN1 l=40n nfin=4}
C {lab_pin.sym} 1720 1070 0 0 {name=l179 lab=b_dn}
C {lab_pin.sym} 1680 1100 0 0 {name=l180 lab=VCTRL}
C {lab_pin.sym} 1720 1130 0 0 {name=l181 lab=b_tn}
C {lab_pin.sym} 1720 1100 0 0 {name=l182 lab=VSS}
T {input pair, 40n for offset} 1740 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 1100 0 0 {name=BN2 l=40n nfin=4}
C {lab_pin.sym} 2040 1070 0 0 {name=l183 lab=DUMP}
C {lab_pin.sym} 2000 1100 0 0 {name=l184 lab=DUMP}
C {lab_pin.sym} 2040 1130 0 0 {name=l185 lab=b_tn}
C {lab_pin.sym} 2040 1100 0 0 {name=l186 lab=VSS}
T {matches BN1} 2060 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1100 0 0 {name=BPL1 l=40n nfin=2}
C {lab_pin.sym} 2360 1070 0 0 {name=l187 lab=b_dn}
C {lab_pin.sym} 2320 1100 0 0 {name=l188 lab=b_dn}
C {lab_pin.sym} 2360 1130 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2360 1100 0 0 {name=l190 lab=VDD}
T {mirror load} 2380 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1300 0 0 {name=BPL2 l=40n nfin=2}
C {lab_pin.sym} 120 1270 0 0 {name=l191 lab=DUMP}
C {lab_pin.sym} 80 1300 0 0 {name=l192 lab=b_dn}
C {lab_pin.sym} 120 1330 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 120 1300 0 0 {name=l194 lab=VDD}
T {matches BPL1} 140 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1300 0 0 {name=BTPA l=40n nfin=10}
C {lab_pin.sym} 440 1270 0 0 {name=l195 lab=b_tp}
C {lab_pin.sym} 400 1300 0 0 {name=l196 lab=VBP}
C {lab_pin.sym} 440 1330 0 0 {name=l197 lab=btp_m}
C {lab_pin.sym} 440 1300 0 0 {name=l198 lab=VDD}
T {pmos pair tail, covers the low end of the input range} 460 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 1300 0 0 {name=BTPB l=40n nfin=10}
C {lab_pin.sym} 760 1270 0 0 {name=l199 lab=btp_m}
C {lab_pin.sym} 720 1300 0 0 {name=l200 lab=VBP}
C {lab_pin.sym} 760 1330 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 760 1300 0 0 {name=l202 lab=VDD}
T {matches BTPA} 780 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1300 0 0 {name=BP1 l=40n nfin=4}
C {lab_pin.sym} 1080 1270 0 0 {name=l203 lab=b_dp}
C {lab_pin.sym} 1040 1300 0 0 {name=l204 lab=VCTRL}
C {lab_pin.sym} 1080 1330 0 0 {name=l205 lab=b_tp}
C {lab_pin.sym} 1080 1300 0 0 {name=l206 lab=VDD}
T {input pair} 1100 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1300 0 0 {name=BP2 l=40n nfin=4}
C {lab_pin.sym} 1400 1270 0 0 {name=l207 lab=DUMP}
C {lab_pin.sym} 1360 1300 0 0 {name=l208 lab=DUMP}
C {lab_pin.sym} 1400 1330 0 0 {name=l209 lab=b_tp}
C {lab_pin.sym} 1400 1300 0 0 {name=l210 lab=VDD}
T {matches BP1} 1420 1340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 1300 0 0 {name=BNL1 l=40n nfin=2}
C {lab_pin.sym} 1720 1270 0 0 {name=l211 lab=b_dp}
C {lab_pin.sym} 1680 1300 0 0 {name=l212 lab=b_dp}
C {lab_pin.sym} 1720 1330 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1720 1300 0 0 {name=l214 lab=VSS}
T {mirror load} 1740 1340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 1300 0 0 {name=BNL2 l=40n nfin=2}
C {lab_pin.sym} 2040 1270 0 0 {name=l215 lab=DUMP}
C {lab_pin.sym} 2000 1300 0 0 {name=l216 lab=b_dp}
C {lab_pin.sym} 2040 1330 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2040 1300 0 0 {name=l218 lab=VSS}
T {matches BNL1} 2060 1340 0 0 0.15 0.15 {}
C {capa.sym} 2340 1300 0 0 {name=CD value="\{1000f*cscale\}" m=1}
C {lab_pin.sym} 2340 1270 0 0 {name=l219 lab=DUMP}
C {lab_pin.sym} 2340 1330 0 0 {name=l220 lab=VSS}
T {1 pF, because DUMP takes the whole current of one side while the other pulses alone and the sink follows it} 2360 1340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1500 0 0 {name=APL3 l=40n nfin=2}
C {lab_pin.sym} 120 1470 0 0 {name=l1001 lab=a_sn}
C {lab_pin.sym} 80 1500 0 0 {name=l1002 lab=a_sn}
C {lab_pin.sym} 120 1530 0 0 {name=l1003 lab=VDD}
C {lab_pin.sym} 120 1500 0 0 {name=l1004 lab=VDD}
T {folds the rr side of the nmos pair, so vnx can swing below a_tn} 140 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1500 0 0 {name=APL4 l=40n nfin=2}
C {lab_pin.sym} 440 1470 0 0 {name=l1005 lab=a_dp}
C {lab_pin.sym} 400 1500 0 0 {name=l1006 lab=a_sn}
C {lab_pin.sym} 440 1530 0 0 {name=l1007 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l1008 lab=VDD}
T {matches APL3} 460 1540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 1500 0 0 {name=MPX l=20n nfin=32}
C {lab_pin.sym} 1400 1470 0 0 {name=l1017 lab=mps_m}
C {lab_pin.sym} 1360 1500 0 0 {name=l1018 lab=VPX}
C {lab_pin.sym} 1400 1530 0 0 {name=l1019 lab=VSS}
C {lab_pin.sym} 1400 1500 0 0 {name=l1020 lab=VSS}
T {bleeds the up source midpoint, set by amplifier c} 1420 1540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 1500 0 0 {name=RPX l=20n nfin=8}
C {lab_pin.sym} 1720 1470 0 0 {name=l1021 lab=rps_m}
C {lab_pin.sym} 1680 1500 0 0 {name=l1022 lab=VPX}
C {lab_pin.sym} 1720 1530 0 0 {name=l1023 lab=VSS}
C {lab_pin.sym} 1720 1500 0 0 {name=l1024 lab=VSS}
T {replica of the bleed, quarter scale} 1740 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1500 0 0 {name=RQSA l=40n nfin=96}
C {lab_pin.sym} 2040 1470 0 0 {name=l1025 lab=RQS}
C {lab_pin.sym} 2000 1500 0 0 {name=l1026 lab=VBP}
C {lab_pin.sym} 2040 1530 0 0 {name=l1027 lab=rqs_m}
C {lab_pin.sym} 2040 1500 0 0 {name=l1028 lab=VDD}
T {reference source, a copy of RPSA} 2060 1540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1500 0 0 {name=RQSB l=40n nfin=96}
C {lab_pin.sym} 2360 1470 0 0 {name=l1029 lab=rqs_m}
C {lab_pin.sym} 2320 1500 0 0 {name=l1030 lab=VBP}
C {lab_pin.sym} 2360 1530 0 0 {name=l1031 lab=VDD}
C {lab_pin.sym} 2360 1500 0 0 {name=l1032 lab=VDD}
T {matches RQSA} 2380 1540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 1700 0 0 {name=RQX l=20n nfin=8}
C {lab_pin.sym} 120 1670 0 0 {name=l1033 lab=rqs_m}
C {lab_pin.sym} 80 1700 0 0 {name=l1034 lab=VPX}
C {lab_pin.sym} 120 1730 0 0 {name=l1035 lab=VSS}
C {lab_pin.sym} 120 1700 0 0 {name=l1036 lab=VSS}
T {matches RPX} 140 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1700 0 0 {name=RQU l=20n nfin=32}
C {lab_pin.sym} 440 1670 0 0 {name=l1037 lab=RU}
C {lab_pin.sym} 400 1700 0 0 {name=l1038 lab=VSS}
C {lab_pin.sym} 440 1730 0 0 {name=l1039 lab=RQS}
C {lab_pin.sym} 440 1700 0 0 {name=l1040 lab=VDD}
T {matches RPU} 460 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 1700 0 0 {name=RCNA l=40n nfin=96}
C {lab_pin.sym} 760 1670 0 0 {name=l1041 lab=RU}
C {lab_pin.sym} 720 1700 0 0 {name=l1042 lab=VBN}
C {lab_pin.sym} 760 1730 0 0 {name=l1043 lab=rcn_m}
C {lab_pin.sym} 760 1700 0 0 {name=l1044 lab=VSS}
T {copy of the bias diode, sinks code x I_u/4 at VCTRL} 780 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 1700 0 0 {name=RCNB l=40n nfin=96}
C {lab_pin.sym} 1080 1670 0 0 {name=l1045 lab=rcn_m}
C {lab_pin.sym} 1040 1700 0 0 {name=l1046 lab=VBN}
C {lab_pin.sym} 1080 1730 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 1080 1700 0 0 {name=l1048 lab=VSS}
T {matches RCNA} 1100 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 1700 0 0 {name=CTNA l=40n nfin=16}
C {lab_pin.sym} 1400 1670 0 0 {name=l1049 lab=c_tn}
C {lab_pin.sym} 1360 1700 0 0 {name=l1050 lab=VBN}
C {lab_pin.sym} 1400 1730 0 0 {name=l1051 lab=ctn_m}
C {lab_pin.sym} 1400 1700 0 0 {name=l1052 lab=VSS}
T {matches ATNA} 1420 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 1700 0 0 {name=CTNB l=40n nfin=16}
C {lab_pin.sym} 1720 1670 0 0 {name=l1053 lab=ctn_m}
C {lab_pin.sym} 1680 1700 0 0 {name=l1054 lab=VBN}
C {lab_pin.sym} 1720 1730 0 0 {name=l1055 lab=VSS}
C {lab_pin.sym} 1720 1700 0 0 {name=l1056 lab=VSS}
T {matches ATNA} 1740 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2020 1700 0 0 {name=CN1 l=40n nfin=4}
C {lab_pin.sym} 2040 1670 0 0 {name=l1057 lab=c_dn}
C {lab_pin.sym} 2000 1700 0 0 {name=l1058 lab=RU}
C {lab_pin.sym} 2040 1730 0 0 {name=l1059 lab=c_tn}
C {lab_pin.sym} 2040 1700 0 0 {name=l1060 lab=VSS}
T {input pair, 40n for offset} 2060 1740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 1700 0 0 {name=CN2 l=40n nfin=4}
C {lab_pin.sym} 2360 1670 0 0 {name=l1061 lab=c_sn}
C {lab_pin.sym} 2320 1700 0 0 {name=l1062 lab=VCTRL}
C {lab_pin.sym} 2360 1730 0 0 {name=l1063 lab=c_tn}
C {lab_pin.sym} 2360 1700 0 0 {name=l1064 lab=VSS}
T {matches CN1} 2380 1740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1900 0 0 {name=CTPA l=40n nfin=10}
C {lab_pin.sym} 120 1870 0 0 {name=l1065 lab=c_tp}
C {lab_pin.sym} 80 1900 0 0 {name=l1066 lab=VBP}
C {lab_pin.sym} 120 1930 0 0 {name=l1067 lab=ctp_m}
C {lab_pin.sym} 120 1900 0 0 {name=l1068 lab=VDD}
T {matches ATPA} 140 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 1900 0 0 {name=CTPB l=40n nfin=10}
C {lab_pin.sym} 440 1870 0 0 {name=l1069 lab=ctp_m}
C {lab_pin.sym} 400 1900 0 0 {name=l1070 lab=VBP}
C {lab_pin.sym} 440 1930 0 0 {name=l1071 lab=VDD}
C {lab_pin.sym} 440 1900 0 0 {name=l1072 lab=VDD}
T {matches ATPA} 460 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 1900 0 0 {name=CP1 l=40n nfin=4}
C {lab_pin.sym} 760 1870 0 0 {name=l1073 lab=c_dp}
C {lab_pin.sym} 720 1900 0 0 {name=l1074 lab=RU}
C {lab_pin.sym} 760 1930 0 0 {name=l1075 lab=c_tp}
C {lab_pin.sym} 760 1900 0 0 {name=l1076 lab=VDD}
T {input pair} 780 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1900 0 0 {name=CP2 l=40n nfin=4}
C {lab_pin.sym} 1080 1870 0 0 {name=l1077 lab=VPX}
C {lab_pin.sym} 1040 1900 0 0 {name=l1078 lab=VCTRL}
C {lab_pin.sym} 1080 1930 0 0 {name=l1079 lab=c_tp}
C {lab_pin.sym} 1080 1900 0 0 {name=l1080 lab=VDD}
T {matches CP1} 1100 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 1900 0 0 {name=CPL1 l=40n nfin=2}
C {lab_pin.sym} 1400 1870 0 0 {name=l1081 lab=c_dn}
C {lab_pin.sym} 1360 1900 0 0 {name=l1082 lab=c_dn}
C {lab_pin.sym} 1400 1930 0 0 {name=l1083 lab=VDD}
C {lab_pin.sym} 1400 1900 0 0 {name=l1084 lab=VDD}
T {mirror load} 1420 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1700 1900 0 0 {name=CPL2 l=40n nfin=2}
C {lab_pin.sym} 1720 1870 0 0 {name=l1085 lab=VPX}
C {lab_pin.sym} 1680 1900 0 0 {name=l1086 lab=c_dn}
C {lab_pin.sym} 1720 1930 0 0 {name=l1087 lab=VDD}
C {lab_pin.sym} 1720 1900 0 0 {name=l1088 lab=VDD}
T {matches CPL1} 1740 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 1900 0 0 {name=CPL3 l=40n nfin=2}
C {lab_pin.sym} 2040 1870 0 0 {name=l1089 lab=c_sn}
C {lab_pin.sym} 2000 1900 0 0 {name=l1090 lab=c_sn}
C {lab_pin.sym} 2040 1930 0 0 {name=l1091 lab=VDD}
C {lab_pin.sym} 2040 1900 0 0 {name=l1092 lab=VDD}
T {matches CPL1} 2060 1940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2340 1900 0 0 {name=CPL4 l=40n nfin=2}
C {lab_pin.sym} 2360 1870 0 0 {name=l1093 lab=c_dp}
C {lab_pin.sym} 2320 1900 0 0 {name=l1094 lab=c_sn}
C {lab_pin.sym} 2360 1930 0 0 {name=l1095 lab=VDD}
C {lab_pin.sym} 2360 1900 0 0 {name=l1096 lab=VDD}
T {matches CPL1} 2380 1940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 100 2100 0 0 {name=CNL1 l=40n nfin=16}
C {lab_pin.sym} 120 2070 0 0 {name=l1097 lab=c_dp}
C {lab_pin.sym} 80 2100 0 0 {name=l1098 lab=c_dp}
C {lab_pin.sym} 120 2130 0 0 {name=l1099 lab=VSS}
C {lab_pin.sym} 120 2100 0 0 {name=l1100 lab=VSS}
T {as ANL1} 140 2140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 2100 0 0 {name=CNL2 l=40n nfin=16}
C {lab_pin.sym} 440 2070 0 0 {name=l1101 lab=VPX}
C {lab_pin.sym} 400 2100 0 0 {name=l1102 lab=c_dp}
C {lab_pin.sym} 440 2130 0 0 {name=l1103 lab=VSS}
C {lab_pin.sym} 440 2100 0 0 {name=l1104 lab=VSS}
T {matches CNL1} 460 2140 0 0 0.15 0.15 {}
C {capa.sym} 1380 2100 0 0 {name=CY value="\{1600f*cscale\}" m=1}
C {lab_pin.sym} 1380 2070 0 0 {name=l1113 lab=VPX}
C {lab_pin.sym} 1380 2130 0 0 {name=l1114 lab=VSS}
T {dominant pole of the up trim loop, as CX} 1400 2140 0 0 0.15 0.15 {}

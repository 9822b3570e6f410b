v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p3 lab=REF}
C {ipin.sym} -200 220 0 0 {name=p4 lab=DIV}
C {ipin.sym} -200 420 0 0 {name=p9 lab=EN}
C {opin.sym} -200 260 0 0 {name=p5 lab=UP}
C {opin.sym} -200 300 0 0 {name=p6 lab=UPB}
C {opin.sym} -200 340 0 0 {name=p7 lab=DN}
C {opin.sym} -200 380 0 0 {name=p8 lab=DNB}
C {sym/pmos_lvt.sym} 100 100 0 0 {name=P1U l=20n nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=pu}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {2 fins, light load on rst} 140 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 100 0 0 {name=P2U l=20n nfin=2}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=AU}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=pu}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VDD}
T {2 fins, precharges a within half a period} 460 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 100 0 0 {name=N1U l=20n nfin=2}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=AU}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=VSS}
T {2 fins, discharges a quickly at reset} 780 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 100 0 0 {name=P3U l=20n nfin=2}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=BU}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=AU}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=VDD}
T {2 fins, sets the end of the pulse} 1100 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 100 0 0 {name=N2U l=20n nfin=2}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=BU}
C {lab_pin.sym} 1360 100 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 1400 130 0 0 {name=l19 lab=nu}
C {lab_pin.sym} 1400 100 0 0 {name=l20 lab=VSS}
T {2 fins, light load on the clock input} 1420 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 100 0 0 {name=N3U l=20n nfin=2}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=nu}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=AU}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=VSS}
T {matches N2U} 1740 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 100 0 0 {name=PI1U l=20n nfin=2}
C {lab_pin.sym} 2040 70 0 0 {name=l25 lab=QU}
C {lab_pin.sym} 2000 100 0 0 {name=l26 lab=BU}
C {lab_pin.sym} 2040 130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2040 100 0 0 {name=l28 lab=VDD}
T {2 fins, drives the reset nand} 2060 140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 100 0 0 {name=NI1U l=20n nfin=2}
C {lab_pin.sym} 2360 70 0 0 {name=l29 lab=QU}
C {lab_pin.sym} 2320 100 0 0 {name=l30 lab=BU}
C {lab_pin.sym} 2360 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2360 100 0 0 {name=l32 lab=VSS}
T {matches PI1U} 2380 140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 300 0 0 {name=PI2U l=20n nfin=2}
C {lab_pin.sym} 120 270 0 0 {name=l33 lab=RU}
C {lab_pin.sym} 80 300 0 0 {name=l34 lab=BU}
C {lab_pin.sym} 120 330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l36 lab=VDD}
T {2 fins, light load on b} 140 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 300 0 0 {name=NI2U l=20n nfin=2}
C {lab_pin.sym} 440 270 0 0 {name=l37 lab=RU}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=BU}
C {lab_pin.sym} 440 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=l40 lab=VSS}
T {matches PI2U} 460 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 300 0 0 {name=PI3U l=20n nfin=4}
C {lab_pin.sym} 760 270 0 0 {name=l41 lab=UPB}
C {lab_pin.sym} 720 300 0 0 {name=l42 lab=RU}
C {lab_pin.sym} 760 330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 760 300 0 0 {name=l44 lab=VDD}
T {4 fins, drives the 16-fin pump switch gates} 780 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 300 0 0 {name=NI3U l=20n nfin=4}
C {lab_pin.sym} 1080 270 0 0 {name=l45 lab=UPB}
C {lab_pin.sym} 1040 300 0 0 {name=l46 lab=RU}
C {lab_pin.sym} 1080 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l48 lab=VSS}
T {matches PI3U} 1100 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 300 0 0 {name=PI4U l=20n nfin=2}
C {lab_pin.sym} 1400 270 0 0 {name=l49 lab=SU}
C {lab_pin.sym} 1360 300 0 0 {name=l50 lab=QU}
C {lab_pin.sym} 1400 330 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1400 300 0 0 {name=l52 lab=VDD}
T {2 fins, matches the complement path delay} 1420 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 300 0 0 {name=NI4U l=20n nfin=2}
C {lab_pin.sym} 1720 270 0 0 {name=l53 lab=SU}
C {lab_pin.sym} 1680 300 0 0 {name=l54 lab=QU}
C {lab_pin.sym} 1720 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l56 lab=VSS}
T {matches PI4U} 1740 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 300 0 0 {name=PI5U l=20n nfin=4}
C {lab_pin.sym} 2040 270 0 0 {name=l57 lab=UP}
C {lab_pin.sym} 2000 300 0 0 {name=l58 lab=SU}
C {lab_pin.sym} 2040 330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2040 300 0 0 {name=l60 lab=VDD}
T {4 fins, drives the 16-fin pump switch gates} 2060 340 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 300 0 0 {name=NI5U l=20n nfin=4}
C {lab_pin.sym} 2360 270 0 0 {name=l61 lab=UP}
C {lab_pin.sym} 2320 300 0 0 {name=l62 lab=SU}
C {lab_pin.sym} 2360 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2360 300 0 0 {name=l64 lab=VSS}
T {matches PI5U} 2380 340 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 500 0 0 {name=P1D l=20n nfin=2}
C {lab_pin.sym} 120 470 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 80 500 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 120 530 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 120 500 0 0 {name=l68 lab=VDD}
T {2 fins, light load on rst} 140 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 500 0 0 {name=P2D l=20n nfin=2}
C {lab_pin.sym} 440 470 0 0 {name=l69 lab=AD}
C {lab_pin.sym} 400 500 0 0 {name=l70 lab=DIV}
C {lab_pin.sym} 440 530 0 0 {name=l71 lab=pd}
C {lab_pin.sym} 440 500 0 0 {name=l72 lab=VDD}
T {2 fins, precharges a within half a period} 460 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 500 0 0 {name=N1D l=20n nfin=2}
C {lab_pin.sym} 760 470 0 0 {name=l73 lab=AD}
C {lab_pin.sym} 720 500 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 760 530 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 760 500 0 0 {name=l76 lab=VSS}
T {2 fins, discharges a quickly at reset} 780 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 500 0 0 {name=P3D l=20n nfin=2}
C {lab_pin.sym} 1080 470 0 0 {name=l77 lab=BD}
C {lab_pin.sym} 1040 500 0 0 {name=l78 lab=AD}
C {lab_pin.sym} 1080 530 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l80 lab=VDD}
T {2 fins, sets the end of the pulse} 1100 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1380 500 0 0 {name=N2D l=20n nfin=2}
C {lab_pin.sym} 1400 470 0 0 {name=l81 lab=BD}
C {lab_pin.sym} 1360 500 0 0 {name=l82 lab=DIV}
C {lab_pin.sym} 1400 530 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 1400 500 0 0 {name=l84 lab=VSS}
T {2 fins, light load on the clock input} 1420 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 500 0 0 {name=N3D l=20n nfin=2}
C {lab_pin.sym} 1720 470 0 0 {name=l85 lab=nd}
C {lab_pin.sym} 1680 500 0 0 {name=l86 lab=AD}
C {lab_pin.sym} 1720 530 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1720 500 0 0 {name=l88 lab=VSS}
T {matches N2D} 1740 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 500 0 0 {name=PI1D l=20n nfin=2}
C {lab_pin.sym} 2040 470 0 0 {name=l89 lab=QD}
C {lab_pin.sym} 2000 500 0 0 {name=l90 lab=BD}
C {lab_pin.sym} 2040 530 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2040 500 0 0 {name=l92 lab=VDD}
T {2 fins, drives the reset nand} 2060 540 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 500 0 0 {name=NI1D l=20n nfin=2}
C {lab_pin.sym} 2360 470 0 0 {name=l93 lab=QD}
C {lab_pin.sym} 2320 500 0 0 {name=l94 lab=BD}
C {lab_pin.sym} 2360 530 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2360 500 0 0 {name=l96 lab=VSS}
T {matches PI1D} 2380 540 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 700 0 0 {name=PI2D l=20n nfin=2}
C {lab_pin.sym} 120 670 0 0 {name=l97 lab=RD}
C {lab_pin.sym} 80 700 0 0 {name=l98 lab=BD}
C {lab_pin.sym} 120 730 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 120 700 0 0 {name=l100 lab=VDD}
T {2 fins, light load on b} 140 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 700 0 0 {name=NI2D l=20n nfin=2}
C {lab_pin.sym} 440 670 0 0 {name=l101 lab=RD}
C {lab_pin.sym} 400 700 0 0 {name=l102 lab=BD}
C {lab_pin.sym} 440 730 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 440 700 0 0 {name=l104 lab=VSS}
T {matches PI2D} 460 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 740 700 0 0 {name=PI3D l=20n nfin=4}
C {lab_pin.sym} 760 670 0 0 {name=l105 lab=DNB}
C {lab_pin.sym} 720 700 0 0 {name=l106 lab=RD}
C {lab_pin.sym} 760 730 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 760 700 0 0 {name=l108 lab=VDD}
T {4 fins, drives the 16-fin pump switch gates} 780 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 700 0 0 {name=NI3D l=20n nfin=4}
C {lab_pin.sym} 1080 670 0 0 {name=l109 lab=DNB}
C {lab_pin.sym} 1040 700 0 0 {name=l110 lab=RD}
C {lab_pin.sym} 1080 730 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=l112 lab=VSS}
T {matches PI3D} 1100 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 700 0 0 {name=PI4D l=20n nfin=2}
C {lab_pin.sym} 1400 670 0 0 {name=l113 lab=SD}
C {lab_pin.sym} 1360 700 0 0 {name=l114 lab=QD}
C {lab_pin.sym} 1400 730 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1400 700 0 0 {name=l116 lab=VDD}
T {2 fins, matches the complement path delay} 1420 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 700 0 0 {name=NI4D l=20n nfin=2}
C {lab_pin.sym} 1720 670 0 0 {name=l117 lab=SD}
C {lab_pin.sym} 1680 700 0 0 {name=l118 lab=QD}
C {lab_pin.sym} 1720 730 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1720 700 0 0 {name=l120 lab=VSS}
T {matches PI4D} 1740 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 700 0 0 {name=PI5D l=20n nfin=4}
C {lab_pin.sym} 2040 670 0 0 {name=l121 lab=DN}
C {lab_pin.sym} 2000 700 0 0 {name=l122 lab=SD}
C {lab_pin.sym} 2040 730 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2040 700 0 0 {name=l124 lab=VDD}
T {4 fins, drives the 16-fin pump switch gates} 2060 740 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 700 0 0 {name=NI5D l=20n nfin=4}
C {lab_pin.sym} 2360 670 0 0 {name=l125 lab=DN}
C {lab_pin.sym} 2320 700 0 0 {name=l126 lab=SD}
C {lab_pin.sym} 2360 730 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2360 700 0 0 {name=l128 lab=VSS}
T {matches PI5D} 2380 740 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 900 0 0 {name=PNA l=20n nfin=2}
C {lab_pin.sym} 120 870 0 0 {name=l129 lab=RNA}
C {lab_pin.sym} 80 900 0 0 {name=l130 lab=QU}
C {lab_pin.sym} 120 930 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 120 900 0 0 {name=l132 lab=VDD}
T {2 fins, nand of both outputs} 140 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 420 900 0 0 {name=PNB l=20n nfin=2}
C {lab_pin.sym} 440 870 0 0 {name=l133 lab=RNA}
C {lab_pin.sym} 400 900 0 0 {name=l134 lab=QD}
C {lab_pin.sym} 440 930 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 440 900 0 0 {name=l136 lab=VDD}
T {matches PNA} 460 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 900 0 0 {name=NNA l=20n nfin=2}
C {lab_pin.sym} 760 870 0 0 {name=l137 lab=RNA}
C {lab_pin.sym} 720 900 0 0 {name=l138 lab=QU}
C {lab_pin.sym} 760 930 0 0 {name=l139 lab=rnm}
C {lab_pin.sym} 760 900 0 0 {name=l140 lab=VSS}
T {matches PNA} 780 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1060 900 0 0 {name=NNB l=20n nfin=2}
C {lab_pin.sym} 1080 870 0 0 {name=l141 lab=rnm}
C {lab_pin.sym} 1040 900 0 0 {name=l142 lab=QD}
C {lab_pin.sym} 1080 930 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1080 900 0 0 {name=l144 lab=VSS}
T {matches PNA} 1100 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1380 900 0 0 {name=PID0 l=20n nfin=2}
C {lab_pin.sym} 1400 870 0 0 {name=l145 lab=RD0}
C {lab_pin.sym} 1360 900 0 0 {name=l146 lab=RNA}
C {lab_pin.sym} 1400 930 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1400 900 0 0 {name=l148 lab=VDD}
T {2 fins, chain sets the 30 to 60 ps pulse} 1420 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 1700 900 0 0 {name=NID0 l=20n nfin=2}
C {lab_pin.sym} 1720 870 0 0 {name=l149 lab=RD0}
C {lab_pin.sym} 1680 900 0 0 {name=l150 lab=RNA}
C {lab_pin.sym} 1720 930 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1720 900 0 0 {name=l152 lab=VSS}
T {matches PID0} 1740 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2020 900 0 0 {name=PID1 l=20n nfin=2}
C {lab_pin.sym} 2040 870 0 0 {name=l153 lab=RD1}
C {lab_pin.sym} 2000 900 0 0 {name=l154 lab=RD0}
C {lab_pin.sym} 2040 930 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2040 900 0 0 {name=l156 lab=VDD}
T {2 fins, chain sets the 30 to 60 ps pulse} 2060 940 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 2340 900 0 0 {name=NID1 l=20n nfin=2}
C {lab_pin.sym} 2360 870 0 0 {name=l157 lab=RD1}
C {lab_pin.sym} 2320 900 0 0 {name=l158 lab=RD0}
C {lab_pin.sym} 2360 930 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2360 900 0 0 {name=l160 lab=VSS}
T {matches PID1} 2380 940 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 100 1100 0 0 {name=PID2 l=20n nfin=2}
C {lab_pin.sym} 120 1070 0 0 {name=l161 lab=RST}
C {lab_pin.sym} 80 1100 0 0 {name=l162 lab=RD1}
C {lab_pin.sym} 120 1130 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 120 1100 0 0 {name=l164 lab=VDD}
T {2 fins, chain sets the 30 to 60 ps pulse} 140 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 420 1100 0 0 {name=NID2 l=20n nfin=2}
C {lab_pin.sym} 440 1070 0 0 {name=l165 lab=RST}
C {lab_pin.sym} 400 1100 0 0 {name=l166 lab=RD1}
C {lab_pin.sym} 440 1130 0 0 {name=l167 lab=rsn}
C {lab_pin.sym} 440 1100 0 0 {name=l168 lab=VSS}
T {matches PID2, no load added to RD1} 460 1140 0 0 0.15 0.15 {}
C {sym/nmos_lvt.sym} 740 1100 0 0 {name=NEN l=20n nfin=4}
C {lab_pin.sym} 760 1070 0 0 {name=l169 lab=rsn}
C {lab_pin.sym} 720 1100 0 0 {name=l170 lab=EN}
C {lab_pin.sym} 760 1130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 760 1100 0 0 {name=l172 lab=VSS}
T {4 fins, so the stack releases RST nearly as fast as NID2 alone} 780 1140 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1060 1100 0 0 {name=PEN l=20n nfin=1}
C {lab_pin.sym} 1080 1070 0 0 {name=l173 lab=RST}
C {lab_pin.sym} 1040 1100 0 0 {name=l174 lab=EN}
C {lab_pin.sym} 1080 1130 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1080 1100 0 0 {name=l176 lab=VDD}
T {1 fin, holds RST high while EN is low, least drain load on RST} 1100 1140 0 0 0.15 0.15 {}

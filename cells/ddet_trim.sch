v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 100 0 0 {name=p3 lab=ENB}
C {ipin.sym} 1400 0 0 0 {name=p4 lab=TRIM6}
C {ipin.sym} 1180 0 0 0 {name=p5 lab=TRIM5}
C {ipin.sym} 960 0 0 0 {name=p6 lab=TRIM4}
C {ipin.sym} 740 0 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} 520 0 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} 300 0 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} 80 0 0 0 {name=p10 lab=TRIM0}
C {opin.sym} 2100 700 0 0 {name=p11 lab=VTRIM}
C {opin.sym} 2100 1000 0 0 {name=p12 lab=VMID}
C {sym/pmos_lvt.sym} 0 100 0 0 {name=MH l=20n nfin=16}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=VDDT}
C {lab_pin.sym} 20 100 0 0 {name=l3 lab=VDD}
C {sym/pmos_lvt.sym} 200 100 0 0 {name=XT0P l=20n nfin=32}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=VDDT}
C {lab_pin.sym} 220 100 0 0 {name=l5 lab=VDD}
C {sym/nmos_lvt.sym} 200 200 0 0 {name=XT0N l=20n nfin=32}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l7 lab=VSS}
C {sym/pmos_lvt.sym} 200 400 0 0 {name=XU0P l=20n nfin=32}
C {lab_pin.sym} 220 370 0 0 {name=l8 lab=VDDT}
C {lab_pin.sym} 220 400 0 0 {name=l9 lab=VDD}
C {sym/nmos_lvt.sym} 200 500 0 0 {name=XU0N l=20n nfin=32}
C {lab_pin.sym} 220 530 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l11 lab=VSS}
C {sym/pmos_lvt.sym} 420 100 0 0 {name=XT1P l=20n nfin=32}
C {lab_pin.sym} 440 70 0 0 {name=l12 lab=VDDT}
C {lab_pin.sym} 440 100 0 0 {name=l13 lab=VDD}
C {sym/nmos_lvt.sym} 420 200 0 0 {name=XT1N l=20n nfin=32}
C {lab_pin.sym} 440 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l15 lab=VSS}
C {sym/pmos_lvt.sym} 420 400 0 0 {name=XU1P l=20n nfin=32}
C {lab_pin.sym} 440 370 0 0 {name=l16 lab=VDDT}
C {lab_pin.sym} 440 400 0 0 {name=l17 lab=VDD}
C {sym/nmos_lvt.sym} 420 500 0 0 {name=XU1N l=20n nfin=32}
C {lab_pin.sym} 440 530 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 440 500 0 0 {name=l19 lab=VSS}
C {sym/pmos_lvt.sym} 640 100 0 0 {name=XT2P l=20n nfin=32}
C {lab_pin.sym} 660 70 0 0 {name=l20 lab=VDDT}
C {lab_pin.sym} 660 100 0 0 {name=l21 lab=VDD}
C {sym/nmos_lvt.sym} 640 200 0 0 {name=XT2N l=20n nfin=32}
C {lab_pin.sym} 660 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l23 lab=VSS}
C {sym/pmos_lvt.sym} 640 400 0 0 {name=XU2P l=20n nfin=32}
C {lab_pin.sym} 660 370 0 0 {name=l24 lab=VDDT}
C {lab_pin.sym} 660 400 0 0 {name=l25 lab=VDD}
C {sym/nmos_lvt.sym} 640 500 0 0 {name=XU2N l=20n nfin=32}
C {lab_pin.sym} 660 530 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 660 500 0 0 {name=l27 lab=VSS}
C {sym/pmos_lvt.sym} 860 100 0 0 {name=XT3P l=20n nfin=32}
C {lab_pin.sym} 880 70 0 0 {name=l28 lab=VDDT}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=VDD}
C {sym/nmos_lvt.sym} 860 200 0 0 {name=XT3N l=20n nfin=32}
C {lab_pin.sym} 880 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=VSS}
C {sym/pmos_lvt.sym} 860 400 0 0 {name=XU3P l=20n nfin=32}
C {lab_pin.sym} 880 370 0 0 {name=l32 lab=VDDT}
C {lab_pin.sym} 880 400 0 0 {name=l33 lab=VDD}
C {sym/nmos_lvt.sym} 860 500 0 0 {name=XU3N l=20n nfin=32}
C {lab_pin.sym} 880 530 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l35 lab=VSS}
C {sym/pmos_lvt.sym} 1080 100 0 0 {name=XT4P l=20n nfin=32}
C {lab_pin.sym} 1100 70 0 0 {name=l36 lab=VDDT}
C {lab_pin.sym} 1100 100 0 0 {name=l37 lab=VDD}
C {sym/nmos_lvt.sym} 1080 200 0 0 {name=XT4N l=20n nfin=32}
C {lab_pin.sym} 1100 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l39 lab=VSS}
C {sym/pmos_lvt.sym} 1080 400 0 0 {name=XU4P l=20n nfin=32}
C {lab_pin.sym} 1100 370 0 0 {name=l40 lab=VDDT}
C {lab_pin.sym} 1100 400 0 0 {name=l41 lab=VDD}
C {sym/nmos_lvt.sym} 1080 500 0 0 {name=XU4N l=20n nfin=32}
C {lab_pin.sym} 1100 530 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1100 500 0 0 {name=l43 lab=VSS}
C {sym/pmos_lvt.sym} 1300 100 0 0 {name=XT5P l=20n nfin=32}
C {lab_pin.sym} 1320 70 0 0 {name=l44 lab=VDDT}
C {lab_pin.sym} 1320 100 0 0 {name=l45 lab=VDD}
C {sym/nmos_lvt.sym} 1300 200 0 0 {name=XT5N l=20n nfin=32}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l47 lab=VSS}
C {sym/pmos_lvt.sym} 1300 400 0 0 {name=XU5P l=20n nfin=32}
C {lab_pin.sym} 1320 370 0 0 {name=l48 lab=VDDT}
C {lab_pin.sym} 1320 400 0 0 {name=l49 lab=VDD}
C {sym/nmos_lvt.sym} 1300 500 0 0 {name=XU5N l=20n nfin=32}
C {lab_pin.sym} 1320 530 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1320 500 0 0 {name=l51 lab=VSS}
C {sym/pmos_lvt.sym} 1520 100 0 0 {name=XT6P l=20n nfin=32}
C {lab_pin.sym} 1540 70 0 0 {name=l52 lab=VDDT}
C {lab_pin.sym} 1540 100 0 0 {name=l53 lab=VDD}
C {sym/nmos_lvt.sym} 1520 200 0 0 {name=XT6N l=20n nfin=32}
C {lab_pin.sym} 1540 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=VSS}
C {sym/pmos_lvt.sym} 1520 400 0 0 {name=XU6P l=20n nfin=32}
C {lab_pin.sym} 1540 370 0 0 {name=l56 lab=VDDT}
C {lab_pin.sym} 1540 400 0 0 {name=l57 lab=VDD}
C {sym/nmos_lvt.sym} 1520 500 0 0 {name=XU6N l=20n nfin=32}
C {lab_pin.sym} 1540 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1540 500 0 0 {name=l59 lab=VSS}
C {res.sym} 120 760 3 0 {name=RAT value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 90 760 0 0 {name=l60 lab=VDDT}
C {res.sym} 200 700 0 0 {name=RAL0 value="\{250k*rscale\}" m=1}
C {res.sym} 280 760 3 0 {name=RAS0 value="\{125k*rscale\}" m=1}
C {res.sym} 360 700 0 0 {name=RAL1 value="\{250k*rscale\}" m=1}
C {res.sym} 440 760 3 0 {name=RAS1 value="\{125k*rscale\}" m=1}
C {res.sym} 520 700 0 0 {name=RAL2 value="\{250k*rscale\}" m=1}
C {res.sym} 600 760 3 0 {name=RAS2 value="\{125k*rscale\}" m=1}
C {res.sym} 680 700 0 0 {name=RAL3 value="\{250k*rscale\}" m=1}
C {res.sym} 760 760 3 0 {name=RAS3 value="\{125k*rscale\}" m=1}
C {res.sym} 840 700 0 0 {name=RAL4 value="\{250k*rscale\}" m=1}
C {res.sym} 920 760 3 0 {name=RAS4 value="\{125k*rscale\}" m=1}
C {res.sym} 1000 700 0 0 {name=RAL5 value="\{250k*rscale\}" m=1}
C {res.sym} 1080 760 3 0 {name=RAS5 value="\{125k*rscale\}" m=1}
C {res.sym} 1160 700 0 0 {name=RAL6 value="\{250k*rscale\}" m=1}
C {res.sym} 1240 760 3 0 {name=RAS6 value="\{125k*rscale\}" m=1}
C {res.sym} 1320 700 0 0 {name=RAL7 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1320 670 0 0 {name=l61 lab=VDDT}
C {res.sym} 1400 760 3 0 {name=RAS7 value="\{125k*rscale\}" m=1}
C {res.sym} 1480 700 0 0 {name=RAL8 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1480 670 0 0 {name=l62 lab=VDDT}
C {res.sym} 1560 760 3 0 {name=RAS8 value="\{125k*rscale\}" m=1}
C {res.sym} 1640 700 0 0 {name=RAL9 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1640 670 0 0 {name=l63 lab=VDDT}
C {res.sym} 1720 760 3 0 {name=RAS9 value="\{125k*rscale\}" m=1}
C {res.sym} 1800 700 0 0 {name=RAL10 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1800 670 0 0 {name=l64 lab=VSS}
C {capa.sym} 2000 760 0 0 {name=CA value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 2000 790 0 0 {name=l65 lab=VSS}
C {res.sym} 120 1060 3 0 {name=RBT value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 90 1060 0 0 {name=l66 lab=VSS}
C {res.sym} 200 1000 0 0 {name=RBL0 value="\{250k*rscale\}" m=1}
C {res.sym} 280 1060 3 0 {name=RBS0 value="\{125k*rscale\}" m=1}
C {res.sym} 360 1000 0 0 {name=RBL1 value="\{250k*rscale\}" m=1}
C {res.sym} 440 1060 3 0 {name=RBS1 value="\{125k*rscale\}" m=1}
C {res.sym} 520 1000 0 0 {name=RBL2 value="\{250k*rscale\}" m=1}
C {res.sym} 600 1060 3 0 {name=RBS2 value="\{125k*rscale\}" m=1}
C {res.sym} 680 1000 0 0 {name=RBL3 value="\{250k*rscale\}" m=1}
C {res.sym} 760 1060 3 0 {name=RBS3 value="\{125k*rscale\}" m=1}
C {res.sym} 840 1000 0 0 {name=RBL4 value="\{250k*rscale\}" m=1}
C {res.sym} 920 1060 3 0 {name=RBS4 value="\{125k*rscale\}" m=1}
C {res.sym} 1000 1000 0 0 {name=RBL5 value="\{250k*rscale\}" m=1}
C {res.sym} 1080 1060 3 0 {name=RBS5 value="\{125k*rscale\}" m=1}
C {res.sym} 1160 1000 0 0 {name=RBL6 value="\{250k*rscale\}" m=1}
C {res.sym} 1240 1060 3 0 {name=RBS6 value="\{125k*rscale\}" m=1}
C {res.sym} 1320 1000 0 0 {name=RBL7 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1320 970 0 0 {name=l67 lab=VDDT}
C {res.sym} 1400 1060 3 0 {name=RBS7 value="\{125k*rscale\}" m=1}
C {res.sym} 1480 1000 0 0 {name=RBL8 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1480 970 0 0 {name=l68 lab=VDDT}
C {res.sym} 1560 1060 3 0 {name=RBS8 value="\{125k*rscale\}" m=1}
C {res.sym} 1640 1000 0 0 {name=RBL9 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1640 970 0 0 {name=l69 lab=VDDT}
C {res.sym} 1720 1060 3 0 {name=RBS9 value="\{125k*rscale\}" m=1}
C {res.sym} 1800 1000 0 0 {name=RBL10 value="\{250k*rscale\}" m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l70 lab=VSS}
C {capa.sym} 2000 1060 0 0 {name=CB value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 2000 1090 0 0 {name=l71 lab=VSS}
T {16 fins, rail within 0.4% over the codes} 30 138 0 0 0.15 0.15 {}
T {32 fins, even steps across the carry} 230 238 0 0 0.15 0.15 {}
T {termination, code 64 balances the ladders} 135 795 0 0 0.15 0.15 {}
T {2r legs, bits 0-6 at 1/2048 to 1/32, fixed 7/16 above} 215 735 0 0 0.15 0.15 {}
T {holds the trim gate against kickback, 6 ns with the ladder} 2015 795 0 0 0.15 0.15 {}
T {termination} 135 1095 0 0 0.15 0.15 {}
T {generated by cells/draw_ddet_trim.py} -100 -60 0 0 0.2 0.2 {}
N 220 130 235 130 {lab=tb0}
N 235 130 235 405 {lab=tb0}
N 220 170 235 170 {lab=tb0}
N 235 170 235 405 {lab=tb0}
N 180 400 165 400 {lab=tb0}
N 165 400 165 405 {lab=tb0}
N 180 500 165 500 {lab=tb0}
N 165 500 165 405 {lab=tb0}
N 200 670 200 405 {lab=tb0}
N 165 405 235 405 {lab=tb0}
N 440 130 455 130 {lab=tb1}
N 455 130 455 405 {lab=tb1}
N 440 170 455 170 {lab=tb1}
N 455 170 455 405 {lab=tb1}
N 400 400 385 400 {lab=tb1}
N 385 400 385 405 {lab=tb1}
N 400 500 385 500 {lab=tb1}
N 385 500 385 405 {lab=tb1}
N 360 670 360 405 {lab=tb1}
N 360 405 455 405 {lab=tb1}
N 660 130 675 130 {lab=tb2}
N 675 130 675 405 {lab=tb2}
N 660 170 675 170 {lab=tb2}
N 675 170 675 405 {lab=tb2}
N 620 400 605 400 {lab=tb2}
N 605 400 605 405 {lab=tb2}
N 620 500 605 500 {lab=tb2}
N 605 500 605 405 {lab=tb2}
N 520 670 520 405 {lab=tb2}
N 520 405 675 405 {lab=tb2}
N 880 130 895 130 {lab=tb3}
N 895 130 895 405 {lab=tb3}
N 880 170 895 170 {lab=tb3}
N 895 170 895 405 {lab=tb3}
N 840 400 825 400 {lab=tb3}
N 825 400 825 405 {lab=tb3}
N 840 500 825 500 {lab=tb3}
N 825 500 825 405 {lab=tb3}
N 680 670 680 405 {lab=tb3}
N 680 405 895 405 {lab=tb3}
N 1100 130 1115 130 {lab=tb4}
N 1115 130 1115 405 {lab=tb4}
N 1100 170 1115 170 {lab=tb4}
N 1115 170 1115 405 {lab=tb4}
N 1060 400 1045 400 {lab=tb4}
N 1045 400 1045 405 {lab=tb4}
N 1060 500 1045 500 {lab=tb4}
N 1045 500 1045 405 {lab=tb4}
N 840 670 905 670 {lab=tb4}
N 905 670 905 405 {lab=tb4}
N 905 405 1115 405 {lab=tb4}
N 1320 130 1335 130 {lab=tb5}
N 1335 130 1335 415 {lab=tb5}
N 1320 170 1335 170 {lab=tb5}
N 1335 170 1335 415 {lab=tb5}
N 1280 400 1265 400 {lab=tb5}
N 1265 400 1265 415 {lab=tb5}
N 1280 500 1265 500 {lab=tb5}
N 1265 500 1265 415 {lab=tb5}
N 1000 670 1000 415 {lab=tb5}
N 1000 415 1335 415 {lab=tb5}
N 1540 130 1555 130 {lab=tb6}
N 1555 130 1555 405 {lab=tb6}
N 1540 170 1555 170 {lab=tb6}
N 1555 170 1555 405 {lab=tb6}
N 1500 400 1485 400 {lab=tb6}
N 1485 400 1485 405 {lab=tb6}
N 1500 500 1485 500 {lab=tb6}
N 1485 500 1485 405 {lab=tb6}
N 1160 670 1160 405 {lab=tb6}
N 1160 405 1555 405 {lab=tb6}
N 1750 1060 1765 1060 {lab=VMID}
N 1765 1060 1765 1035 {lab=VMID}
N 1800 1030 1800 1035 {lab=VMID}
N 2000 1030 2015 1030 {lab=VMID}
N 2015 1030 2015 1035 {lab=VMID}
N 2100 1000 2085 1000 {lab=VMID}
N 2085 1000 2085 1035 {lab=VMID}
N 1765 1035 2085 1035 {lab=VMID}
N 1750 760 1765 760 {lab=VTRIM}
N 1765 760 1765 735 {lab=VTRIM}
N 1800 730 1800 735 {lab=VTRIM}
N 2000 730 2015 730 {lab=VTRIM}
N 2015 730 2015 735 {lab=VTRIM}
N 2100 700 2085 700 {lab=VTRIM}
N 2085 700 2085 735 {lab=VTRIM}
N 1765 735 2085 735 {lab=VTRIM}
N 180 100 165 100 {lab=TRIM0}
N 165 100 165 105 {lab=TRIM0}
N 180 200 165 200 {lab=TRIM0}
N 165 200 165 105 {lab=TRIM0}
N 80 0 95 0 {lab=TRIM0}
N 95 0 95 105 {lab=TRIM0}
N 95 105 165 105 {lab=TRIM0}
N 400 100 385 100 {lab=TRIM1}
N 385 100 385 105 {lab=TRIM1}
N 400 200 385 200 {lab=TRIM1}
N 385 200 385 105 {lab=TRIM1}
N 300 0 315 0 {lab=TRIM1}
N 315 0 315 105 {lab=TRIM1}
N 315 105 385 105 {lab=TRIM1}
N 620 100 605 100 {lab=TRIM2}
N 605 100 605 105 {lab=TRIM2}
N 620 200 605 200 {lab=TRIM2}
N 605 200 605 105 {lab=TRIM2}
N 520 0 535 0 {lab=TRIM2}
N 535 0 535 105 {lab=TRIM2}
N 535 105 605 105 {lab=TRIM2}
N 840 100 825 100 {lab=TRIM3}
N 825 100 825 105 {lab=TRIM3}
N 840 200 825 200 {lab=TRIM3}
N 825 200 825 105 {lab=TRIM3}
N 740 0 755 0 {lab=TRIM3}
N 755 0 755 105 {lab=TRIM3}
N 755 105 825 105 {lab=TRIM3}
N 1060 100 1045 100 {lab=TRIM4}
N 1045 100 1045 105 {lab=TRIM4}
N 1060 200 1045 200 {lab=TRIM4}
N 1045 200 1045 105 {lab=TRIM4}
N 960 0 975 0 {lab=TRIM4}
N 975 0 975 105 {lab=TRIM4}
N 975 105 1045 105 {lab=TRIM4}
N 1280 100 1265 100 {lab=TRIM5}
N 1265 100 1265 105 {lab=TRIM5}
N 1280 200 1265 200 {lab=TRIM5}
N 1265 200 1265 105 {lab=TRIM5}
N 1180 0 1195 0 {lab=TRIM5}
N 1195 0 1195 105 {lab=TRIM5}
N 1195 105 1265 105 {lab=TRIM5}
N 1500 100 1485 100 {lab=TRIM6}
N 1485 100 1485 105 {lab=TRIM6}
N 1500 200 1485 200 {lab=TRIM6}
N 1485 200 1485 105 {lab=TRIM6}
N 1400 0 1415 0 {lab=TRIM6}
N 1415 0 1415 105 {lab=TRIM6}
N 1415 105 1485 105 {lab=TRIM6}
N 150 760 165 760 {lab=a0}
N 165 760 165 765 {lab=a0}
N 200 730 200 765 {lab=a0}
N 250 760 235 760 {lab=a0}
N 235 760 235 765 {lab=a0}
N 165 765 235 765 {lab=a0}
N 310 760 325 760 {lab=a1}
N 325 760 325 765 {lab=a1}
N 360 730 360 765 {lab=a1}
N 410 760 395 760 {lab=a1}
N 395 760 395 765 {lab=a1}
N 325 765 395 765 {lab=a1}
N 470 760 485 760 {lab=a2}
N 485 760 485 765 {lab=a2}
N 520 730 520 765 {lab=a2}
N 570 760 555 760 {lab=a2}
N 555 760 555 765 {lab=a2}
N 485 765 555 765 {lab=a2}
N 630 760 645 760 {lab=a3}
N 645 760 645 765 {lab=a3}
N 680 730 680 765 {lab=a3}
N 730 760 715 760 {lab=a3}
N 715 760 715 765 {lab=a3}
N 645 765 715 765 {lab=a3}
N 790 760 805 760 {lab=a4}
N 805 760 805 765 {lab=a4}
N 840 730 840 765 {lab=a4}
N 890 760 875 760 {lab=a4}
N 875 760 875 765 {lab=a4}
N 805 765 875 765 {lab=a4}
N 950 760 965 760 {lab=a5}
N 965 760 965 765 {lab=a5}
N 1000 730 1000 765 {lab=a5}
N 1050 760 1035 760 {lab=a5}
N 1035 760 1035 765 {lab=a5}
N 965 765 1035 765 {lab=a5}
N 1110 760 1125 760 {lab=a6}
N 1125 760 1125 765 {lab=a6}
N 1160 730 1160 765 {lab=a6}
N 1210 760 1195 760 {lab=a6}
N 1195 760 1195 765 {lab=a6}
N 1125 765 1195 765 {lab=a6}
N 1270 760 1285 760 {lab=a7}
N 1285 760 1285 765 {lab=a7}
N 1320 730 1320 765 {lab=a7}
N 1370 760 1355 760 {lab=a7}
N 1355 760 1355 765 {lab=a7}
N 1285 765 1355 765 {lab=a7}
N 1430 760 1445 760 {lab=a8}
N 1445 760 1445 765 {lab=a8}
N 1480 730 1480 765 {lab=a8}
N 1530 760 1515 760 {lab=a8}
N 1515 760 1515 765 {lab=a8}
N 1445 765 1515 765 {lab=a8}
N 1590 760 1605 760 {lab=a9}
N 1605 760 1605 765 {lab=a9}
N 1640 730 1640 765 {lab=a9}
N 1690 760 1675 760 {lab=a9}
N 1675 760 1675 765 {lab=a9}
N 1605 765 1675 765 {lab=a9}
N 150 1060 165 1060 {lab=b0}
N 165 1060 165 1065 {lab=b0}
N 200 1030 200 1065 {lab=b0}
N 250 1060 235 1060 {lab=b0}
N 235 1060 235 1065 {lab=b0}
N 165 1065 235 1065 {lab=b0}
N 310 1060 325 1060 {lab=b1}
N 325 1060 325 1065 {lab=b1}
N 360 1030 360 1065 {lab=b1}
N 410 1060 395 1060 {lab=b1}
N 395 1060 395 1065 {lab=b1}
N 325 1065 395 1065 {lab=b1}
N 470 1060 485 1060 {lab=b2}
N 485 1060 485 1065 {lab=b2}
N 520 1030 520 1065 {lab=b2}
N 570 1060 555 1060 {lab=b2}
N 555 1060 555 1065 {lab=b2}
N 485 1065 555 1065 {lab=b2}
N 630 1060 645 1060 {lab=b3}
N 645 1060 645 1065 {lab=b3}
N 680 1030 680 1065 {lab=b3}
N 730 1060 715 1060 {lab=b3}
N 715 1060 715 1065 {lab=b3}
N 645 1065 715 1065 {lab=b3}
N 790 1060 805 1060 {lab=b4}
N 805 1060 805 1065 {lab=b4}
N 840 1030 840 1065 {lab=b4}
N 890 1060 875 1060 {lab=b4}
N 875 1060 875 1065 {lab=b4}
N 805 1065 875 1065 {lab=b4}
N 950 1060 965 1060 {lab=b5}
N 965 1060 965 1065 {lab=b5}
N 1000 1030 1000 1065 {lab=b5}
N 1050 1060 1035 1060 {lab=b5}
N 1035 1060 1035 1065 {lab=b5}
N 965 1065 1035 1065 {lab=b5}
N 1110 1060 1125 1060 {lab=b6}
N 1125 1060 1125 1065 {lab=b6}
N 1160 1030 1160 1065 {lab=b6}
N 1210 1060 1195 1060 {lab=b6}
N 1195 1060 1195 1065 {lab=b6}
N 1125 1065 1195 1065 {lab=b6}
N 1270 1060 1285 1060 {lab=b7}
N 1285 1060 1285 1065 {lab=b7}
N 1320 1030 1320 1065 {lab=b7}
N 1370 1060 1355 1060 {lab=b7}
N 1355 1060 1355 1065 {lab=b7}
N 1285 1065 1355 1065 {lab=b7}
N 1430 1060 1445 1060 {lab=b8}
N 1445 1060 1445 1065 {lab=b8}
N 1480 1030 1480 1065 {lab=b8}
N 1530 1060 1515 1060 {lab=b8}
N 1515 1060 1515 1065 {lab=b8}
N 1445 1065 1515 1065 {lab=b8}
N 1590 1060 1605 1060 {lab=b9}
N 1605 1060 1605 1065 {lab=b9}
N 1640 1030 1640 1065 {lab=b9}
N 1690 1060 1675 1060 {lab=b9}
N 1675 1060 1675 1065 {lab=b9}
N 1605 1065 1675 1065 {lab=b9}
N 220 430 220 475 {lab=tc0}
N 220 470 235 470 {lab=tc0}
N 235 470 235 475 {lab=tc0}
N 200 970 215 970 {lab=tc0}
N 215 970 215 475 {lab=tc0}
N 215 475 235 475 {lab=tc0}
N 440 430 440 475 {lab=tc1}
N 440 470 455 470 {lab=tc1}
N 455 470 455 475 {lab=tc1}
N 360 970 375 970 {lab=tc1}
N 375 970 375 475 {lab=tc1}
N 375 475 455 475 {lab=tc1}
N 660 430 660 475 {lab=tc2}
N 660 470 675 470 {lab=tc2}
N 675 470 675 475 {lab=tc2}
N 520 970 535 970 {lab=tc2}
N 535 970 535 475 {lab=tc2}
N 535 475 675 475 {lab=tc2}
N 880 430 880 475 {lab=tc3}
N 880 470 895 470 {lab=tc3}
N 895 470 895 475 {lab=tc3}
N 680 970 695 970 {lab=tc3}
N 695 970 695 475 {lab=tc3}
N 695 475 895 475 {lab=tc3}
N 1100 430 1100 485 {lab=tc4}
N 1100 470 1115 470 {lab=tc4}
N 1115 470 1115 485 {lab=tc4}
N 840 970 855 970 {lab=tc4}
N 855 970 855 485 {lab=tc4}
N 855 485 1115 485 {lab=tc4}
N 1320 430 1320 475 {lab=tc5}
N 1320 470 1335 470 {lab=tc5}
N 1335 470 1335 475 {lab=tc5}
N 1000 970 1015 970 {lab=tc5}
N 1015 970 1015 475 {lab=tc5}
N 1015 475 1335 475 {lab=tc5}
N 1540 430 1540 485 {lab=tc6}
N 1540 470 1555 470 {lab=tc6}
N 1555 470 1555 485 {lab=tc6}
N 1160 970 1175 970 {lab=tc6}
N 1175 970 1175 485 {lab=tc6}
N 1175 485 1555 485 {lab=tc6}
N -100 100 -20 100 {lab=ENB}

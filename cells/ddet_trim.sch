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
C {sym/pmos_lvt.sym} 0 100 0 0 {name=MH l=20n nfin=4}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=VDDT}
C {lab_pin.sym} 20 100 0 0 {name=l3 lab=VDD}
C {sym/pmos_lvt.sym} 200 100 0 0 {name=XT0P l=20n nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=VDDT}
C {lab_pin.sym} 220 100 0 0 {name=l5 lab=VDD}
C {sym/nmos_lvt.sym} 200 200 0 0 {name=XT0N l=20n nfin=2}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l7 lab=VSS}
C {sym/pmos_lvt.sym} 200 400 0 0 {name=XU0P l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l8 lab=VDDT}
C {lab_pin.sym} 220 400 0 0 {name=l9 lab=VDD}
C {sym/nmos_lvt.sym} 200 500 0 0 {name=XU0N l=20n nfin=2}
C {lab_pin.sym} 220 530 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l11 lab=VSS}
C {sym/pmos_lvt.sym} 420 100 0 0 {name=XT1P l=20n nfin=2}
C {lab_pin.sym} 440 70 0 0 {name=l12 lab=VDDT}
C {lab_pin.sym} 440 100 0 0 {name=l13 lab=VDD}
C {sym/nmos_lvt.sym} 420 200 0 0 {name=XT1N l=20n nfin=2}
C {lab_pin.sym} 440 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l15 lab=VSS}
C {sym/pmos_lvt.sym} 420 400 0 0 {name=XU1P l=20n nfin=2}
C {lab_pin.sym} 440 370 0 0 {name=l16 lab=VDDT}
C {lab_pin.sym} 440 400 0 0 {name=l17 lab=VDD}
C {sym/nmos_lvt.sym} 420 500 0 0 {name=XU1N l=20n nfin=2}
C {lab_pin.sym} 440 530 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 440 500 0 0 {name=l19 lab=VSS}
C {sym/pmos_lvt.sym} 640 100 0 0 {name=XT2P l=20n nfin=2}
C {lab_pin.sym} 660 70 0 0 {name=l20 lab=VDDT}
C {lab_pin.sym} 660 100 0 0 {name=l21 lab=VDD}
C {sym/nmos_lvt.sym} 640 200 0 0 {name=XT2N l=20n nfin=2}
C {lab_pin.sym} 660 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=l23 lab=VSS}
C {sym/pmos_lvt.sym} 640 400 0 0 {name=XU2P l=20n nfin=2}
C {lab_pin.sym} 660 370 0 0 {name=l24 lab=VDDT}
C {lab_pin.sym} 660 400 0 0 {name=l25 lab=VDD}
C {sym/nmos_lvt.sym} 640 500 0 0 {name=XU2N l=20n nfin=2}
C {lab_pin.sym} 660 530 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 660 500 0 0 {name=l27 lab=VSS}
C {sym/pmos_lvt.sym} 860 100 0 0 {name=XT3P l=20n nfin=2}
C {lab_pin.sym} 880 70 0 0 {name=l28 lab=VDDT}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=VDD}
C {sym/nmos_lvt.sym} 860 200 0 0 {name=XT3N l=20n nfin=2}
C {lab_pin.sym} 880 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l31 lab=VSS}
C {sym/pmos_lvt.sym} 860 400 0 0 {name=XU3P l=20n nfin=2}
C {lab_pin.sym} 880 370 0 0 {name=l32 lab=VDDT}
C {lab_pin.sym} 880 400 0 0 {name=l33 lab=VDD}
C {sym/nmos_lvt.sym} 860 500 0 0 {name=XU3N l=20n nfin=2}
C {lab_pin.sym} 880 530 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l35 lab=VSS}
C {sym/pmos_lvt.sym} 1080 100 0 0 {name=XT4P l=20n nfin=2}
C {lab_pin.sym} 1100 70 0 0 {name=l36 lab=VDDT}
C {lab_pin.sym} 1100 100 0 0 {name=l37 lab=VDD}
C {sym/nmos_lvt.sym} 1080 200 0 0 {name=XT4N l=20n nfin=2}
C {lab_pin.sym} 1100 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l39 lab=VSS}
C {sym/pmos_lvt.sym} 1080 400 0 0 {name=XU4P l=20n nfin=2}
C {lab_pin.sym} 1100 370 0 0 {name=l40 lab=VDDT}
C {lab_pin.sym} 1100 400 0 0 {name=l41 lab=VDD}
C {sym/nmos_lvt.sym} 1080 500 0 0 {name=XU4N l=20n nfin=2}
C {lab_pin.sym} 1100 530 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1100 500 0 0 {name=l43 lab=VSS}
C {sym/pmos_lvt.sym} 1300 100 0 0 {name=XT5P l=20n nfin=2}
C {lab_pin.sym} 1320 70 0 0 {name=l44 lab=VDDT}
C {lab_pin.sym} 1320 100 0 0 {name=l45 lab=VDD}
C {sym/nmos_lvt.sym} 1300 200 0 0 {name=XT5N l=20n nfin=2}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l47 lab=VSS}
C {sym/pmos_lvt.sym} 1300 400 0 0 {name=XU5P l=20n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l48 lab=VDDT}
C {lab_pin.sym} 1320 400 0 0 {name=l49 lab=VDD}
C {sym/nmos_lvt.sym} 1300 500 0 0 {name=XU5N l=20n nfin=2}
C {lab_pin.sym} 1320 530 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1320 500 0 0 {name=l51 lab=VSS}
C {sym/pmos_lvt.sym} 1520 100 0 0 {name=XT6P l=20n nfin=2}
C {lab_pin.sym} 1540 70 0 0 {name=l52 lab=VDDT}
C {lab_pin.sym} 1540 100 0 0 {name=l53 lab=VDD}
C {sym/nmos_lvt.sym} 1520 200 0 0 {name=XT6N l=20n nfin=2}
C {lab_pin.sym} 1540 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=VSS}
C {sym/pmos_lvt.sym} 1520 400 0 0 {name=XU6P l=20n nfin=2}
C {lab_pin.sym} 1540 370 0 0 {name=l56 lab=VDDT}
C {lab_pin.sym} 1540 400 0 0 {name=l57 lab=VDD}
C {sym/nmos_lvt.sym} 1520 500 0 0 {name=XU6N l=20n nfin=2}
C {lab_pin.sym} 1540 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1540 500 0 0 {name=l59 lab=VSS}
C {res.sym} 100 840 0 0 {name=RAT value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 100 810 0 0 {name=l60 lab=VDDT}
C {res.sym} 200 700 0 0 {name=RAL0 value="\{125k*rscale\}" m=1}
C {res.sym} 280 840 0 0 {name=RAS0 value="\{62.5k*rscale\}" m=1}
C {res.sym} 360 700 0 0 {name=RAL1 value="\{125k*rscale\}" m=1}
C {res.sym} 440 840 0 0 {name=RAS1 value="\{62.5k*rscale\}" m=1}
C {res.sym} 520 700 0 0 {name=RAL2 value="\{125k*rscale\}" m=1}
C {res.sym} 600 840 0 0 {name=RAS2 value="\{62.5k*rscale\}" m=1}
C {res.sym} 680 700 0 0 {name=RAL3 value="\{125k*rscale\}" m=1}
C {res.sym} 760 840 0 0 {name=RAS3 value="\{62.5k*rscale\}" m=1}
C {res.sym} 840 700 0 0 {name=RAL4 value="\{125k*rscale\}" m=1}
C {res.sym} 920 840 0 0 {name=RAS4 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1000 700 0 0 {name=RAL5 value="\{125k*rscale\}" m=1}
C {res.sym} 1080 840 0 0 {name=RAS5 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1160 700 0 0 {name=RAL6 value="\{125k*rscale\}" m=1}
C {res.sym} 1240 840 0 0 {name=RAS6 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1320 700 0 0 {name=RAL7 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1320 670 0 0 {name=l61 lab=VDDT}
C {res.sym} 1400 840 0 0 {name=RAS7 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1480 700 0 0 {name=RAL8 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1480 670 0 0 {name=l62 lab=VDDT}
C {res.sym} 1560 840 0 0 {name=RAS8 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1640 700 0 0 {name=RAL9 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1640 670 0 0 {name=l63 lab=VDDT}
C {res.sym} 1720 840 0 0 {name=RAS9 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1800 700 0 0 {name=RAL10 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1800 670 0 0 {name=l64 lab=VSS}
C {capa.sym} 2000 760 0 0 {name=CA value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 2000 790 0 0 {name=l65 lab=VSS}
C {res.sym} 100 1140 0 0 {name=RBT value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 100 1110 0 0 {name=l66 lab=VSS}
C {res.sym} 200 1000 0 0 {name=RBL0 value="\{125k*rscale\}" m=1}
C {res.sym} 280 1140 0 0 {name=RBS0 value="\{62.5k*rscale\}" m=1}
C {res.sym} 360 1000 0 0 {name=RBL1 value="\{125k*rscale\}" m=1}
C {res.sym} 440 1140 0 0 {name=RBS1 value="\{62.5k*rscale\}" m=1}
C {res.sym} 520 1000 0 0 {name=RBL2 value="\{125k*rscale\}" m=1}
C {res.sym} 600 1140 0 0 {name=RBS2 value="\{62.5k*rscale\}" m=1}
C {res.sym} 680 1000 0 0 {name=RBL3 value="\{125k*rscale\}" m=1}
C {res.sym} 760 1140 0 0 {name=RBS3 value="\{62.5k*rscale\}" m=1}
C {res.sym} 840 1000 0 0 {name=RBL4 value="\{125k*rscale\}" m=1}
C {res.sym} 920 1140 0 0 {name=RBS4 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1000 1000 0 0 {name=RBL5 value="\{125k*rscale\}" m=1}
C {res.sym} 1080 1140 0 0 {name=RBS5 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1160 1000 0 0 {name=RBL6 value="\{125k*rscale\}" m=1}
C {res.sym} 1240 1140 0 0 {name=RBS6 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1320 1000 0 0 {name=RBL7 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1320 970 0 0 {name=l67 lab=VDDT}
C {res.sym} 1400 1140 0 0 {name=RBS7 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1480 1000 0 0 {name=RBL8 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1480 970 0 0 {name=l68 lab=VDDT}
C {res.sym} 1560 1140 0 0 {name=RBS8 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1640 1000 0 0 {name=RBL9 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1640 970 0 0 {name=l69 lab=VDDT}
C {res.sym} 1720 1140 0 0 {name=RBS9 value="\{62.5k*rscale\}" m=1}
C {res.sym} 1800 1000 0 0 {name=RBL10 value="\{125k*rscale\}" m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l70 lab=VSS}
C {capa.sym} 2000 1060 0 0 {name=CB value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 2000 1090 0 0 {name=l71 lab=VSS}
T {trim rail, off with en low} 30 138 0 0 0.15 0.15 {}
T {minimum 2 fins, static} 230 238 0 0 0.15 0.15 {}
T {termination, code 64 balances the ladders} 115 875 0 0 0.15 0.15 {}
T {2r legs, bits 0-6 at 1/2048 to 1/32, fixed 7/16 above} 215 735 0 0 0.15 0.15 {}
T {holds the trim gate against kickback, 6 ns with the ladder} 2015 795 0 0 0.15 0.15 {}
T {termination} 115 1175 0 0 0.15 0.15 {}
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
N 1720 1170 1735 1170 {lab=VMID}
N 1735 1170 1735 1035 {lab=VMID}
N 1800 1030 1800 1035 {lab=VMID}
N 2000 1030 2015 1030 {lab=VMID}
N 2015 1030 2015 1035 {lab=VMID}
N 2100 1000 2085 1000 {lab=VMID}
N 2085 1000 2085 1035 {lab=VMID}
N 1735 1035 2085 1035 {lab=VMID}
N 1720 870 1735 870 {lab=VTRIM}
N 1735 870 1735 735 {lab=VTRIM}
N 1800 730 1800 735 {lab=VTRIM}
N 2000 730 2015 730 {lab=VTRIM}
N 2015 730 2015 735 {lab=VTRIM}
N 2100 700 2085 700 {lab=VTRIM}
N 2085 700 2085 735 {lab=VTRIM}
N 1735 735 2085 735 {lab=VTRIM}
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
N 100 870 115 870 {lab=a0}
N 115 870 115 815 {lab=a0}
N 200 730 200 815 {lab=a0}
N 280 810 295 810 {lab=a0}
N 295 810 295 815 {lab=a0}
N 115 815 295 815 {lab=a0}
N 280 870 305 870 {lab=a1}
N 305 870 305 815 {lab=a1}
N 360 730 360 815 {lab=a1}
N 440 810 455 810 {lab=a1}
N 455 810 455 815 {lab=a1}
N 305 815 455 815 {lab=a1}
N 440 870 465 870 {lab=a2}
N 465 870 465 815 {lab=a2}
N 520 730 520 815 {lab=a2}
N 600 810 615 810 {lab=a2}
N 615 810 615 815 {lab=a2}
N 465 815 615 815 {lab=a2}
N 600 870 625 870 {lab=a3}
N 625 870 625 815 {lab=a3}
N 680 730 680 815 {lab=a3}
N 760 810 775 810 {lab=a3}
N 775 810 775 815 {lab=a3}
N 625 815 775 815 {lab=a3}
N 760 870 785 870 {lab=a4}
N 785 870 785 815 {lab=a4}
N 840 730 840 815 {lab=a4}
N 920 810 935 810 {lab=a4}
N 935 810 935 815 {lab=a4}
N 785 815 935 815 {lab=a4}
N 920 870 945 870 {lab=a5}
N 945 870 945 815 {lab=a5}
N 1000 730 1000 815 {lab=a5}
N 1080 810 1095 810 {lab=a5}
N 1095 810 1095 815 {lab=a5}
N 945 815 1095 815 {lab=a5}
N 1080 870 1105 870 {lab=a6}
N 1105 870 1105 815 {lab=a6}
N 1160 730 1160 815 {lab=a6}
N 1240 810 1255 810 {lab=a6}
N 1255 810 1255 815 {lab=a6}
N 1105 815 1255 815 {lab=a6}
N 1240 870 1265 870 {lab=a7}
N 1265 870 1265 815 {lab=a7}
N 1320 730 1320 815 {lab=a7}
N 1400 810 1415 810 {lab=a7}
N 1415 810 1415 815 {lab=a7}
N 1265 815 1415 815 {lab=a7}
N 1400 870 1425 870 {lab=a8}
N 1425 870 1425 815 {lab=a8}
N 1480 730 1480 815 {lab=a8}
N 1560 810 1575 810 {lab=a8}
N 1575 810 1575 815 {lab=a8}
N 1425 815 1575 815 {lab=a8}
N 1560 870 1585 870 {lab=a9}
N 1585 870 1585 815 {lab=a9}
N 1640 730 1640 815 {lab=a9}
N 1720 810 1745 810 {lab=a9}
N 1745 810 1745 815 {lab=a9}
N 1585 815 1745 815 {lab=a9}
N 100 1170 115 1170 {lab=b0}
N 115 1170 115 1115 {lab=b0}
N 200 1030 200 1115 {lab=b0}
N 280 1110 295 1110 {lab=b0}
N 295 1110 295 1115 {lab=b0}
N 115 1115 295 1115 {lab=b0}
N 280 1170 305 1170 {lab=b1}
N 305 1170 305 1115 {lab=b1}
N 360 1030 360 1115 {lab=b1}
N 440 1110 455 1110 {lab=b1}
N 455 1110 455 1115 {lab=b1}
N 305 1115 455 1115 {lab=b1}
N 440 1170 465 1170 {lab=b2}
N 465 1170 465 1115 {lab=b2}
N 520 1030 520 1115 {lab=b2}
N 600 1110 615 1110 {lab=b2}
N 615 1110 615 1115 {lab=b2}
N 465 1115 615 1115 {lab=b2}
N 600 1170 625 1170 {lab=b3}
N 625 1170 625 1115 {lab=b3}
N 680 1030 680 1115 {lab=b3}
N 760 1110 775 1110 {lab=b3}
N 775 1110 775 1115 {lab=b3}
N 625 1115 775 1115 {lab=b3}
N 760 1170 785 1170 {lab=b4}
N 785 1170 785 1115 {lab=b4}
N 840 1030 840 1115 {lab=b4}
N 920 1110 935 1110 {lab=b4}
N 935 1110 935 1115 {lab=b4}
N 785 1115 935 1115 {lab=b4}
N 920 1170 945 1170 {lab=b5}
N 945 1170 945 1115 {lab=b5}
N 1000 1030 1000 1115 {lab=b5}
N 1080 1110 1095 1110 {lab=b5}
N 1095 1110 1095 1115 {lab=b5}
N 945 1115 1095 1115 {lab=b5}
N 1080 1170 1105 1170 {lab=b6}
N 1105 1170 1105 1115 {lab=b6}
N 1160 1030 1160 1115 {lab=b6}
N 1240 1110 1255 1110 {lab=b6}
N 1255 1110 1255 1115 {lab=b6}
N 1105 1115 1255 1115 {lab=b6}
N 1240 1170 1265 1170 {lab=b7}
N 1265 1170 1265 1115 {lab=b7}
N 1320 1030 1320 1115 {lab=b7}
N 1400 1110 1415 1110 {lab=b7}
N 1415 1110 1415 1115 {lab=b7}
N 1265 1115 1415 1115 {lab=b7}
N 1400 1170 1425 1170 {lab=b8}
N 1425 1170 1425 1115 {lab=b8}
N 1480 1030 1480 1115 {lab=b8}
N 1560 1110 1575 1110 {lab=b8}
N 1575 1110 1575 1115 {lab=b8}
N 1425 1115 1575 1115 {lab=b8}
N 1560 1170 1585 1170 {lab=b9}
N 1585 1170 1585 1115 {lab=b9}
N 1640 1030 1640 1115 {lab=b9}
N 1720 1110 1745 1110 {lab=b9}
N 1745 1110 1745 1115 {lab=b9}
N 1585 1115 1745 1115 {lab=b9}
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

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -480 0 0 {name=p1 lab=VRING}
C {iopin.sym} 60 -360 0 1 {name=p2 lab=VDD}
C {iopin.sym} 60 -100 0 1 {name=p3 lab=VSS}
C {ipin.sym} 440 -160 0 0 {name=p4 lab=IN}
C {ipin.sym} 240 -160 0 0 {name=p5 lab=INB}
C {ipin.sym} 840 150 0 0 {name=p6 lab=D5}
C {ipin.sym} 1060 150 0 0 {name=p7 lab=D4}
C {ipin.sym} 1280 150 0 0 {name=p8 lab=D3}
C {ipin.sym} 1500 150 0 0 {name=p9 lab=D2}
C {ipin.sym} 1720 150 0 0 {name=p10 lab=D1}
C {ipin.sym} 1940 150 0 0 {name=p11 lab=D0}
C {opin.sym} 1300 -230 0 0 {name=p12 lab=OUT}
N 60 -360 1240 -360 {}
N 60 -100 1240 -100 {}
N 60 0 2180 0 {}
N 60 300 2180 300 {}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -250 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 -230 0 0 {name=l4 sig_type=std_logic lab=AB}
C {lab_pin.sym} 340 -40 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 -20 0 1 {name=l6 sig_type=std_logic lab=OBD}
C {sym/pmos_lvt.sym} 280 -300 2 1 {name=M4 l=20n nfin=6}
C {sym/nmos_lvt.sym} 280 -160 0 0 {name=M2 l=20n nfin=24}
C {sym/pmos_lvt.sym} 480 -300 2 1 {name=M3 l=20n nfin=6}
C {sym/nmos_lvt.sym} 480 -160 0 0 {name=M1 l=20n nfin=24}
N 300 -330 300 -360 {}
N 300 -300 320 -300 {}
N 320 -300 320 -360 {}
N 300 -130 300 -100 {}
N 300 -160 320 -160 {}
N 320 -160 320 -100 {}
N 500 -330 500 -360 {}
N 500 -300 520 -300 {}
N 520 -300 520 -360 {}
N 500 -130 500 -100 {}
N 500 -160 520 -160 {}
N 520 -160 520 -100 {}
N 300 -270 300 -190 {}
N 500 -270 500 -190 {}
N 240 -160 260 -160 {}
N 440 -160 460 -160 {}
N 300 -250 440 -250 {}
N 440 -250 440 -300 {}
N 440 -300 460 -300 {}
N 260 -300 240 -300 {}
N 240 -300 240 -220 {}
N 240 -220 500 -220 {}
T {6 fins, restoring load, matches M3} 240 -420 0 0 0.15 0.15 {}
T {24 fins, input, matches M1} 240 -60 0 0 0.15 0.15 {}
T {6 fins, restoring load, weak for fast pull-down} 440 -420 0 0 0.15 0.15 {}
T {24 fins, input, beats M3 from a 0.55 V gate} 440 -60 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 680 -300 2 1 {name=M5 l=20n nfin=16}
N 700 -330 700 -360 {}
N 700 -300 720 -300 {}
N 720 -300 720 -360 {}
C {sym/pmos_lvt.sym} 680 -210 2 1 {name=M36 l=20n nfin=16}
N 700 -270 700 -240 {}
N 700 -210 720 -210 {}
N 720 -210 720 -300 {}
C {sym/nmos_lvt.sym} 680 -140 0 0 {name=M6 l=20n nfin=1}
N 700 -180 700 -170 {}
N 700 -110 700 -100 {}
N 700 -140 720 -140 {}
N 720 -140 720 -100 {}
N 500 -230 640 -230 {}
N 640 -300 640 -140 {}
N 640 -300 660 -300 {}
N 640 -140 660 -140 {}
C {lab_pin.sym} 660 -210 0 1 {name=l7 sig_type=std_logic lab=G}
C {sym/nmos_lvt.sym} 880 -140 0 0 {name=M11 l=20n nfin=20}
N 900 -110 900 -100 {}
N 900 -140 920 -140 {}
N 920 -140 920 -100 {}
N 700 -170 900 -170 {}
N 860 -140 840 -140 {}
N 840 -140 840 -40 {}
T {16 fins, rise path, strong stage for the I-Q skew} 560 -420 0 0 0.15 0.15 {}
T {16 fins, opens the pull-up while G is high, so nothing fights the fall} 560 -400 0 0 0.15 0.15 {}
T {1 fin, holds the node low; the fall is left to G at every code} 720 -200 0 0 0.15 0.15 {}
T {20 fins, falls as soon as G rises} 930 -190 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1040 -300 2 1 {name=M37 l=20n nfin=36}
C {sym/nmos_lvt.sym} 1040 -160 0 0 {name=M38 l=20n nfin=8}
N 1060 -330 1060 -360 {}
N 1060 -300 1080 -300 {}
N 1080 -300 1080 -360 {}
N 1060 -130 1060 -100 {}
N 1060 -160 1080 -160 {}
N 1080 -160 1080 -100 {}
N 1060 -270 1060 -190 {}
N 1000 -300 1000 -160 {}
N 1000 -300 1020 -300 {}
N 1000 -160 1020 -160 {}
C {sym/pmos_lvt.sym} 1200 -300 2 1 {name=M39 l=20n nfin=36}
C {sym/nmos_lvt.sym} 1200 -160 0 0 {name=M40 l=20n nfin=28}
N 1220 -330 1220 -360 {}
N 1220 -300 1240 -300 {}
N 1240 -300 1240 -360 {}
N 1220 -130 1220 -100 {}
N 1220 -160 1240 -160 {}
N 1240 -160 1240 -100 {}
N 1220 -270 1220 -190 {}
N 1160 -300 1160 -160 {}
N 1160 -300 1180 -300 {}
N 1160 -160 1180 -160 {}
N 900 -170 1000 -170 {}
N 1060 -230 1160 -230 {}
N 1220 -230 1300 -230 {}
T {36 and 8 fins, fast rise for the trimmed fall, slow fall for the rise} 980 -440 0 0 0.15 0.15 {}
T {36 and 28 fins, rise and fall of the same shape, so the mean of OUT over VDD is its duty} 980 -420 0 0 0.15 0.15 {}
N 400 -250 400 -80 {}
N 160 -80 400 -80 {}
N 1260 -230 1260 -60 {}
N 460 -60 1260 -60 {}
N 340 -40 2080 -40 {}
N 120 -20 800 -20 {}
C {sym/pmos_lvt.sym} 200 60 2 1 {name=M9 l=20n nfin=64}
C {sym/pmos_lvt.sym} 200 140 2 1 {name=M7 l=20n nfin=32}
C {sym/nmos_lvt.sym} 200 240 0 0 {name=M8 l=20n nfin=4}
C {sym/nmos_lvt.sym} 320 240 0 0 {name=M10 l=20n nfin=8}
N 220 30 220 0 {}
N 220 90 220 110 {}
N 220 170 220 210 {}
N 220 190 340 190 {}
N 340 190 340 210 {}
N 340 190 340 -40 {}
N 220 270 220 300 {}
N 340 270 340 300 {}
C {lab_pin.sym} 220 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 140 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 160 -80 160 240 {}
N 160 140 180 140 {}
N 160 240 180 240 {}
N 180 60 120 60 {}
N 120 60 120 -20 {}
N 300 240 280 240 {}
N 280 240 280 -20 {}
T {64 fins, off once OBD rises, so G stays low through the rising edge} 40 330 0 0 0.15 0.15 {}
T {32 fins, pulls G up as A falls, sized so that code 63 reaches 50% at ff_cold} 40 350 0 0 0.15 0.15 {}
T {4 and 8 fins, hold G low; M10 empties the varactors after the fall} 40 370 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 500 60 2 1 {name=M12 l=20n nfin=2}
C {sym/nmos_lvt.sym} 500 240 0 0 {name=M13 l=20n nfin=2}
N 520 30 520 0 {}
N 520 270 520 300 {}
C {lab_pin.sym} 520 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 240 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 520 90 520 210 {}
N 460 60 460 240 {}
N 460 60 480 60 {}
N 460 240 480 240 {}
C {sym/pmos_lvt.sym} 620 60 2 1 {name=M14 l=20n nfin=2}
C {sym/nmos_lvt.sym} 620 240 0 0 {name=M15 l=20n nfin=2}
N 640 30 640 0 {}
N 640 270 640 300 {}
C {lab_pin.sym} 640 60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 240 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 640 90 640 210 {}
N 580 60 580 240 {}
N 580 60 600 60 {}
N 580 240 600 240 {}
C {sym/pmos_lvt.sym} 740 60 2 1 {name=M16 l=20n nfin=8}
C {sym/nmos_lvt.sym} 740 240 0 0 {name=M17 l=20n nfin=8}
N 760 30 760 0 {}
N 760 270 760 300 {}
C {lab_pin.sym} 760 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 240 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 760 90 760 210 {}
N 700 60 700 240 {}
N 700 60 720 60 {}
N 700 240 720 240 {}
N 460 -60 460 60 {}
N 520 150 580 150 {}
N 640 150 700 150 {}
N 760 130 800 130 {}
N 800 130 800 -20 {}
T {2, 2 and 8 fins, OBD follows OUT about three gate delays late} 460 330 0 0 0.15 0.15 {}
T {the last is strong, so that G is low again before the next rise at code 0} 460 350 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 900 60 2 1 {name=M18 l=20n nfin=32}
C {sym/nmos_lvt.sym} 900 240 0 0 {name=M19 l=20n nfin=4}
N 920 30 920 0 {}
N 920 270 920 300 {}
C {lab_pin.sym} 920 60 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 240 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 920 90 920 210 {}
N 860 60 860 240 {}
N 860 60 880 60 {}
N 860 240 880 240 {}
N 840 150 860 150 {}
C {sym/pmos_lvt.sym} 1000 150 2 1 {name=M30 l=200n nfin=64}
N 980 -40 980 150 {}
N 1020 120 1040 120 {}
N 1040 120 1040 180 {}
N 1040 180 1020 180 {}
N 920 200 1040 200 {}
N 1040 200 1040 180 {}
C {lab_pin.sym} 1020 150 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {64 fins at 200n} 960 220 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1120 60 2 1 {name=M20 l=20n nfin=16}
C {sym/nmos_lvt.sym} 1120 240 0 0 {name=M21 l=20n nfin=2}
N 1140 30 1140 0 {}
N 1140 270 1140 300 {}
C {lab_pin.sym} 1140 60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 240 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1140 90 1140 210 {}
N 1080 60 1080 240 {}
N 1080 60 1100 60 {}
N 1080 240 1100 240 {}
N 1060 150 1080 150 {}
C {sym/pmos_lvt.sym} 1220 150 2 1 {name=M31 l=200n nfin=32}
N 1200 -40 1200 150 {}
N 1240 120 1260 120 {}
N 1260 120 1260 180 {}
N 1260 180 1240 180 {}
N 1140 200 1260 200 {}
N 1260 200 1260 180 {}
C {lab_pin.sym} 1240 150 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {32 fins at 200n} 1180 220 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1340 60 2 1 {name=M22 l=20n nfin=8}
C {sym/nmos_lvt.sym} 1340 240 0 0 {name=M23 l=20n nfin=1}
N 1360 30 1360 0 {}
N 1360 270 1360 300 {}
C {lab_pin.sym} 1360 60 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 240 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1360 90 1360 210 {}
N 1300 60 1300 240 {}
N 1300 60 1320 60 {}
N 1300 240 1320 240 {}
N 1280 150 1300 150 {}
C {sym/pmos_lvt.sym} 1440 150 2 1 {name=M32 l=200n nfin=16}
N 1420 -40 1420 150 {}
N 1460 120 1480 120 {}
N 1480 120 1480 180 {}
N 1480 180 1460 180 {}
N 1360 200 1480 200 {}
N 1480 200 1480 180 {}
C {lab_pin.sym} 1460 150 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {16 fins at 200n} 1400 220 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1560 60 2 1 {name=M24 l=20n nfin=4}
C {sym/nmos_lvt.sym} 1560 240 0 0 {name=M25 l=20n nfin=1}
N 1580 30 1580 0 {}
N 1580 270 1580 300 {}
C {lab_pin.sym} 1580 60 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 1580 90 1580 210 {}
N 1520 60 1520 240 {}
N 1520 60 1540 60 {}
N 1520 240 1540 240 {}
N 1500 150 1520 150 {}
C {sym/pmos_lvt.sym} 1660 150 2 1 {name=M33 l=200n nfin=8}
N 1640 -40 1640 150 {}
N 1680 120 1700 120 {}
N 1700 120 1700 180 {}
N 1700 180 1680 180 {}
N 1580 200 1700 200 {}
N 1700 200 1700 180 {}
C {lab_pin.sym} 1680 150 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {8 fins at 200n} 1620 220 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 1780 60 2 1 {name=M26 l=20n nfin=2}
C {sym/nmos_lvt.sym} 1780 240 0 0 {name=M27 l=20n nfin=1}
N 1800 30 1800 0 {}
N 1800 270 1800 300 {}
C {lab_pin.sym} 1800 60 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 240 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1800 90 1800 210 {}
N 1740 60 1740 240 {}
N 1740 60 1760 60 {}
N 1740 240 1760 240 {}
N 1720 150 1740 150 {}
C {sym/pmos_lvt.sym} 1880 150 2 1 {name=M34 l=200n nfin=4}
N 1860 -40 1860 150 {}
N 1900 120 1920 120 {}
N 1920 120 1920 180 {}
N 1920 180 1900 180 {}
N 1800 200 1920 200 {}
N 1920 200 1920 180 {}
C {lab_pin.sym} 1900 150 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {4 fins at 200n} 1840 220 0 0 0.15 0.15 {}
C {sym/pmos_lvt.sym} 2000 60 2 1 {name=M28 l=20n nfin=1}
C {sym/nmos_lvt.sym} 2000 240 0 0 {name=M29 l=20n nfin=1}
N 2020 30 2020 0 {}
N 2020 270 2020 300 {}
C {lab_pin.sym} 2020 60 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 240 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 2020 90 2020 210 {}
N 1960 60 1960 240 {}
N 1960 60 1980 60 {}
N 1960 240 1980 240 {}
N 1940 150 1960 150 {}
C {sym/pmos_lvt.sym} 2100 150 2 1 {name=M35 l=200n nfin=2}
N 2080 -40 2080 150 {}
N 2120 120 2140 120 {}
N 2140 120 2140 180 {}
N 2140 180 2120 180 {}
N 2020 200 2140 200 {}
N 2140 200 2140 180 {}
C {lab_pin.sym} 2120 150 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {2 fins at 200n} 2060 220 0 0 0.15 0.15 {}
T {varactor weights 1:2:4:8:16:32; a code bit at 1 takes its varactor off G (channel held off), which advances the fall} 900 330 0 0 0.15 0.15 {}
T {inverter pullups scale with the weight, so every varactor charges through the same resistance per fin} 900 350 0 0 0.15 0.15 {}
T {OUT rises 37 ps after IN crosses 0.275 V into 20 fF at tt, within 0.4 ps at every code} 40 420 0 0 0.2 0.2 {}
T {code 0 to 63 moves the fall by 20 ps at tt and 22 ps at ss_hot, in steps of 0.29 to 0.38 ps at ss_hot} 40 450 0 0 0.2 0.2 {}
T {90 uA from VDD at 2 GHz at code 63 and 133 uA at code 0, tt} 40 480 0 0 0.2 0.2 {}

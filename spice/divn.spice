.subckt divn VRING VSS CK NSEL1 NSEL0 DIV DIVB

* prescaler, divides by 3 while MC is high
Xpre1 VRING VSS CK Q1B Q2B Q1B tspc_dff_nand
Xpre2 VRING VSS CK Q1 MC Q2B tspc_dff_nand
* 2 fins, Q1 drives Xpre2 and the counter clock inverter
Nq1p Q1 Q1B VRING VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nq1n Q1 Q1B VSS VSS nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}

* counter clock, rises when Q1 falls so MC has two input periods to settle
* 2 fins, drives both counter clock pins
Npckp PCK Q1 VRING VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Npckn PCK Q1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}

* counter of 3 or 4 prescaler cycles
Xcnt1 VRING VSS PCK BB HOLD AB tspc_dff_nand
Xcnt2 VRING VSS PCK AB BB tspc_dff
* 1 fin, the counter runs at half the input rate or less
Nap A AB VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nan A AB VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nholdpa HOLD A VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nholdpb HOLD P3 VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nholdna HOLD A hold_n VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nholdnb hold_n P3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}

* swallow one input cycle in the counter state B
* series pmos 2 fins, so MC rises well inside its two input periods
Nmcpa mc_p SB VRING VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nmcpb MC BB mc_p VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nmcna MC SB VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nmcnb MC BB VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}

* ratio decode from full-swing NSEL, static, 1 fin
Np3p P3 NSEL1 VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Np3n P3 NSEL1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nsbpa SB NSEL0 VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nsbpb SB P3 VRING VRING pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nsbna SB NSEL0 sb_n VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}
Nsbnb sb_n P3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*54e-9} pdej={1*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(1)}

* outputs
* 2 fins, buffer the counter state ahead of the output drivers
Nbp B BB VRING VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nbn B BB VSS VSS nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nbxp BX B VRING VRING pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
Nbxn BX B VSS VSS nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*54e-9} pdej={2*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(2)}
* 6 fins, each output drives the 24-fin lvlup input
Ndivp DIV BX VRING VRING pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}
Ndivn DIV BX VSS VSS nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}
Ndivbp DIVB B VRING VRING pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}
Ndivbn DIVB B VSS VSS nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}

* wire load
Cw_Q1B Q1B VSS {cwire*cscale}
Cw_Q1 Q1 VSS {cwire*cscale}
Cw_Q2B Q2B VSS {cwire*cscale}
Cw_MC MC VSS {cwire*cscale}
Cw_PCK PCK VSS {cwire*cscale}
Cw_AB AB VSS {cwire*cscale}
Cw_BB BB VSS {cwire*cscale}
Cw_A A VSS {cwire*cscale}
Cw_HOLD HOLD VSS {cwire*cscale}
Cw_hold_n hold_n VSS {cwire*cscale}
Cw_mc_p mc_p VSS {cwire*cscale}
Cw_P3 P3 VSS {cwire*cscale}
Cw_SB SB VSS {cwire*cscale}
Cw_sb_n sb_n VSS {cwire*cscale}
Cw_B B VSS {cwire*cscale}
Cw_BX BX VSS {cwire*cscale}
.ends

.subckt passives VDD VSS A B
C1 A VSS {10p*cscale} m=1
C2 A B {1p*cscale} m=1
R1 A B {50k*rscale} m=1
Cw_A A VSS {cwire*cscale}
Cw_B B VSS {cwire*cscale}
.ends

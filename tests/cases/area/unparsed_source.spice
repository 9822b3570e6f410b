.subckt source VDD VSS A
N1 A A VSS VSS nmos_lvt l=20n nfin=4
V1 A VSS 0.7
.ends

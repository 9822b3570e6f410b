.subckt wrongmodel VDD VSS A
N1 A A VSS VSS nmos_nokit l=20n nfin=4
.ends

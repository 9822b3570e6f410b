.subckt nofin VDD VSS A
N1 A A VSS VSS nmos_lvt l=20n
.ends

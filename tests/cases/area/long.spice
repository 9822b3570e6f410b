.subckt long VDD VSS A
N1 A A VDD VDD pmos_lvt l=40n nfin=16
.ends

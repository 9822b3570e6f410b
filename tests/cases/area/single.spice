.subckt single VDD VSS A
xa VDD VSS A leaf
.ends

.subckt orphan VDD VSS A
xa VDD VSS A absent
.ends

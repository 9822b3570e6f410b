.subckt top VDD VSS
x1 VDD VSS mid
x2 VDD VSS mid m=2
.ends

.subckt mid VDD VSS
xa VDD VSS A leaf
xb VDD VSS B leaf
xc VDD VSS C leaf
.ends

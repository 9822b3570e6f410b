.subckt garbled VDD VSS A B
C1 A B {1p*cscale
.ends

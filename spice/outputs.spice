* output buffers on the ring rail phases, restored to VDD

* gate load of the divn clock input, two tspc_dff_nand clock pins of 3 pmos and 3 nmos fins each
.subckt ckload VRING VSS CK
Nmp VRING CK VRING VRING pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}
Nmn VSS CK VSS VSS nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={6*54e-9} pdej={6*54e-9} delvtrand={mm*agauss(0,0.01,1)/sqrt(6)}
.ends

.subckt outputs VRING VDD VSS I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV
+ DCCI5 DCCI4 DCCI3 DCCI2 DCCI1 DCCI0 DCCIB5 DCCIB4 DCCIB3 DCCIB2 DCCIB1 DCCIB0
+ DCCQ5 DCCQ4 DCCQ3 DCCQ2 DCCQ1 DCCQ0 DCCQB5 DCCQB4 DCCQB3 DCCQB2 DCCQB1 DCCQB0

* quadrature phases, each with its own duty-cycle code
XCKI VRING VDD VSS I IB DCCI5 DCCI4 DCCI3 DCCI2 DCCI1 DCCI0 CKI lvlup_dcc
XCKIB VRING VDD VSS IB I DCCIB5 DCCIB4 DCCIB3 DCCIB2 DCCIB1 DCCIB0 CKIB lvlup_dcc
XCKQ VRING VDD VSS Q QB DCCQ5 DCCQ4 DCCQ3 DCCQ2 DCCQ1 DCCQ0 CKQ lvlup_dcc
XCKQB VRING VDD VSS QB Q DCCQB5 DCCQB4 DCCQB3 DCCQB2 DCCQB1 DCCQB0 CKQB lvlup_dcc

* count clock and divided clock
XCNT VRING VDD VSS I IB CNT lvlup
XDIV VRING VDD VSS DIVR DIVRB DIV lvlup

* dummy loads
* the count buffer on I and IB is copied onto Q and QB, and the divn clock input on I onto IB, Q and QB
XCNTQ VRING VDD VSS Q QB CNTQ lvlup
XCKLOADIB VRING VSS IB ckload
XCKLOADQ VRING VSS Q ckload
XCKLOADQB VRING VSS QB ckload

* wire loads
Cw_CNTQ CNTQ VSS {cwire*cscale}
.ends

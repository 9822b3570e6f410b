* three-stage pseudo-differential ring, CKP CKN from the third stage
.subckt ring VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKP CKN

* the pair swaps at the wrap, which gives the loop its odd inversion
X1 VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKN CKP P1 N1 ring_stage
X2 VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 P1 N1 P2 N2 ring_stage
X3 VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 P2 N2 CKP CKN ring_stage

* dummy divide-by-two latches, so that every stage drives the load that CKP CKN drive
XD1I VRING VSS P1 DQB1 DQ1 DI1 DIB1 dlatch
XD1Q VRING VSS N1 DI1 DIB1 DQ1 DQB1 dlatch
XD2I VRING VSS P2 DQB2 DQ2 DI2 DIB2 dlatch
XD2Q VRING VSS N2 DI2 DIB2 DQ2 DQB2 dlatch

* wire load
Cw_P1 P1 VSS {cwire*cscale}
Cw_N1 N1 VSS {cwire*cscale}
Cw_P2 P2 VSS {cwire*cscale}
Cw_N2 N2 VSS {cwire*cscale}
Cw_DI1 DI1 VSS {cwire*cscale}
Cw_DIB1 DIB1 VSS {cwire*cscale}
Cw_DQ1 DQ1 VSS {cwire*cscale}
Cw_DQB1 DQB1 VSS {cwire*cscale}
Cw_DI2 DI2 VSS {cwire*cscale}
Cw_DIB2 DIB2 VSS {cwire*cscale}
Cw_DQ2 DQ2 VSS {cwire*cscale}
Cw_DQB2 DQB2 VSS {cwire*cscale}
.ends

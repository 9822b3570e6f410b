.subckt aucqua VDD VSS VBG REF LDO_EN BAND4 BAND3 BAND2 BAND1 BAND0
+ ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 NSEL1 NSEL0 PRE_EN PRE_SEL1 PRE_SEL0 CP_EN
+ DCCI5 DCCI4 DCCI3 DCCI2 DCCI1 DCCI0 DCCIB5 DCCIB4 DCCIB3 DCCIB2 DCCIB1 DCCIB0 DCCQ5 DCCQ4 DCCQ3 DCCQ2 DCCQ1 DCCQ0 DCCQB5 DCCQB4 DCCQB3 DCCQB2 DCCQB1 DCCQB0
+ DDET_EN SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CKI CKIB CKQ CKQB DIV CNT VCTRL DCC_CMP

* bias and ring rail
xbias VDD VSS VBG LDO_EN ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 PRE_SEL1 PRE_SEL0 IBL VBP VBN VPRE bias
xldo VDD VSS VBG LDO_EN IBL VRING ldo

* oscillator and dividers
xring VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKP CKN ring
xdiv2 VRING VSS CKP CKN I IB Q QB div2
xdivn VRING VSS I NSEL1 NSEL0 DIVR DIVRB divn
xout VRING VDD VSS I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV
+ DCCI5 DCCI4 DCCI3 DCCI2 DCCI1 DCCI0 DCCIB5 DCCIB4 DCCIB3 DCCIB2 DCCIB1 DCCIB0 DCCQ5 DCCQ4 DCCQ3 DCCQ2 DCCQ1 DCCQ0 DCCQB5 DCCQB4 DCCQB3 DCCQB2 DCCQB1 DCCQB0 outputs

* duty detector
xddet VDD VSS CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DDET_EN DCC_CMP ddet

* detector, pump and filter
xpfd VDD VSS REF DIV CP_EN UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB VBP VBN CP_EN VCTRL cp
xlpf VSS VCTRL VPRE PRE_EN lpf

* wire loads
Cw_IBL IBL VSS {cwire*cscale}
Cw_VBP VBP VSS {cwire*cscale}
Cw_VBN VBN VSS {cwire*cscale}
Cw_VPRE VPRE VSS {cwire*cscale}
Cw_VRING VRING VSS {cwire*cscale}
Cw_CKP CKP VSS {cwire*cscale}
Cw_CKN CKN VSS {cwire*cscale}
Cw_I I VSS {cwire*cscale}
Cw_IB IB VSS {cwire*cscale}
Cw_Q Q VSS {cwire*cscale}
Cw_QB QB VSS {cwire*cscale}
Cw_DIVR DIVR VSS {cwire*cscale}
Cw_DIVRB DIVRB VSS {cwire*cscale}
Cw_UP UP VSS {cwire*cscale}
Cw_UPB UPB VSS {cwire*cscale}
Cw_DN DN VSS {cwire*cscale}
Cw_DNB DNB VSS {cwire*cscale}
.ends aucqua

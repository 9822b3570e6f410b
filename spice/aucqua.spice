.subckt aucqua VDD VSS VBG REF LDO_EN BAND4 BAND3 BAND2 BAND1 BAND0
+ ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 NSEL1 NSEL0 PRE_EN PRE_SEL1 PRE_SEL0 CP_EN
+ CKI CKIB CKQ CKQB DIV CNT VCTRL

* bias and ring rail
xbias VDD VSS VBG LDO_EN ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 PRE_SEL1 PRE_SEL0 IBL VBP VBN VPRE bias
xldo VDD VSS VBG LDO_EN IBL VRING ldo

* oscillator and dividers
xring VRING VSS VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 CKP CKN ring
xdiv2 VRING VSS CKP CKN I IB Q QB div2
xdivn VRING VSS I NSEL1 NSEL0 DIVR DIVRB divn
xout VRING VDD VSS I IB Q QB DIVR DIVRB CKI CKIB CKQ CKQB CNT DIV outputs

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

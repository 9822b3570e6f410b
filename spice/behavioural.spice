.subckt ring_divider_model VCTRL DIV VSS params: f0=3.5e9 kvco=1.5e9 kvco2=0 v0=0.325 ratio=7 vhigh=0.7 delay=100p
* ring phase in cycles, integrated on a 1 F node
Bfreq VSS phase I = f0 + kvco*(v(VCTRL)-v0) + kvco2*(v(VCTRL)-v0)*(v(VCTRL)-v0)
Cphase phase VSS 1
* div2 and divn as a phase division, their delay as a phase lag at f0
Bdiv DIVI VSS V = vhigh*(0.5 + 0.5*tanh(12*sin(2*pi*(v(phase)/(2*ratio) - delay*f0/(2*ratio) - 0.25))))
Rdiv DIVI DIV 100
Cdiv DIV VSS 2f
.ends ring_divider_model

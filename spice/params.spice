.param mm=0
.param cwire=0.15f

.param mm=0
.param divider_mismatch=0

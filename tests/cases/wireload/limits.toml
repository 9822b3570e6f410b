[[spec]]
name = "spur"
max = -35
unit = "dBc"

[[spec]]
name = "window"
min = 12
max = 25
unit = "MHz"

[[spec]]
name = "floor"
min = 4
unit = "GHz"
stretch = true

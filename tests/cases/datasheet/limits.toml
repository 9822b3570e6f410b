[[spec]]
name = "speed"
figure = "ring.f_high_ghz"
min = 4.0
unit = "GHz"
about = "highest ring frequency"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"
about = "reference spur"

[[spec]]
name = "window"
figure = "model.bw_mhz"
min = 12
max = 25
unit = "MHz"
about = "bandwidth after trim"

[[spec]]
name = "route"
figure = "flow.route_drc"
max = 0
about = "detailed-route violations"

[[spec]]
name = "gain"
figure = "bench.gain_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "droop"
figure = "bench.droop_mv"
max = 250
unit = "mV"

[[spec]]
name = "margin"
figure = "bench.margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "model"
figure = "model.error_pct"
min = -20
max = 20
unit = "%"

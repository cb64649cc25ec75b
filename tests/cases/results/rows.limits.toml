# Three rows of the results table's test: one at every corner, one at typical alone, one with a window
[[spec]]
name = "tuning_low"
figure = "vco.fmin_ghz"
max = 5.85
unit = "GHz"
about = "lowest frequency"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
about = "supply power"
corners = ["tt"]

[[spec]]
name = "static_phase_error"
figure = "pump.static_phase_error_ps"
min = -25
max = 25
unit = "ps"
about = "static phase error"

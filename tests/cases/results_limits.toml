# Limits for the results-table tests, in the form of signoff/clockgen.limits.toml.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "lock"
figure = "loop.lock_cycles"
min = 20
unit = "cycles"

[[spec]]
name = "period"
figure = "loop.period_ns"
min = 3.97
max = 4.03
unit = "ns"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 25
unit = "mW"
corners = ["tt"]
reason = "power is set at the typical corner alone"

[[spec]]
name = "span"
figure = "ctrl.glitches"
max = 0
unit = "periods"
at = { vtile = [0.9, 1.26] }

[[spec]]
name = "mismatch"
figure = "dll.interval_err_ps"
max = 10
unit = "ps"
samples = 3

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 15
max = 25
unit = "MHz"

[[spec]]
name = "interval_stretch"
figure = "loop.interval_err_ps"
max = 5
unit = "ps"
stretch = true

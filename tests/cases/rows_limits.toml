kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "access_fast"
figure = "access_fast.tac_ns"
max = 6.0
unit = "ns"
at = {vdd = 1.62}

[[spec]]
name = "hold_margin_mean"
figure = "hold.snm_over_150mv"
min = 0
unit = "mV"
samples = 100
statistic = "mean"

[[spec]]
name = "array_leakage"
figure = "leakage.array_na_per_bit"
max = 1.0
unit = "nA"
stretch = true

[[spec]]
name = "model_fast"
figure = "model.fast_error_pct"
max = 15
unit = "%"

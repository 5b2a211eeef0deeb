include = "tests/cases/rows_limits.toml"

[[cell]]
name = "bitcell8t"
layout = "build/layout/bitcell8t.gds"
parasitics = "c"

[[bench]]
name = "access_fast"
deck = "benches/access_fast.sp"

[[bench]]
name = "hold"
command = "python3 benches/hold.py"
cell = "bitcell8t"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"

[[spec]]
name = "replica_skew_fast"
figure = "access_fast.wl_skew_ps"
max = 50
unit = "ps"

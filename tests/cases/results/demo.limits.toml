# demo.limits.toml -- corners and a lower-bound row for the results tests
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.425
temp    = -20

[[spec]]
name   = "cg"
figure = "chain.cg_db"
min    = -6
unit   = "dB"

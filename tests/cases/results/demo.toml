# demo.toml -- a configuration for the results tests
include = "tests/cases/results/demo.limits.toml"

[[spec]]
name   = "power"
figure = "chain.power_mw"
max    = 50
unit   = "mW"

[[spec]]
name    = "flatness"
figure  = "model.flatness_db"
max     = 4
unit    = "dB"

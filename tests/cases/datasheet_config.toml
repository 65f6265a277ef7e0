# Project rows for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_db"
min = 10
unit = "dB"
samples = 30
about = "Gain at code 0 under mismatch"

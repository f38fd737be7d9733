# ============================================================================
# datasheet_unknown_bench.toml  macro configuration with a row of no source
# ============================================================================
include = "signoff/intapt.toml"

[[spec]]
name = "mystery"
figure = "nosuch.gain_db"
min = 1
unit = "dB"
about = "a figure of a bench whose netlist the datasheet cannot name"

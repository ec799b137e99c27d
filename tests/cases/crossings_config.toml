include = "tests/cases/crossings_limits.toml"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.14
temp    = -40
params  = {vbot = 0.304, vtop = 0.608}

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
params  = {vbot = 0.32, vtop = 0.64}

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.14
temp    = 85
params  = {vbot = 0.304, vtop = 0.608}

[[spec]]
name   = "pout"
figure = "drive.pout_dbm"
min    = 8.0
unit   = "dBm"
about  = "Output power, both drain supplies at 95 %"
at     = {vbot = 0.304, vtop = 0.608}

[[spec]]
name   = "dc_power"
figure = "drive.ptotal_mw"
max    = 50.0
unit   = "mW"
about  = "Total DC power"

[[spec]]
name    = "efficiency_stretch"
figure  = "drive.de_pct"
min     = 40.0
unit    = "%"
about   = "Drain efficiency, typical (stretch)"
corners = ["tt"]
reason  = "stated at the typical corner"
stretch = true

[[spec]]
name   = "function"
figure = "function.step_db"
min    = 4.02
max    = 8.02
unit   = "dB"
about  = "Output power step"

[[spec]]
name   = "model_line"
figure = "model.line_err_db"
max    = 1.0
unit   = "dB"
about  = "Model: fundamental from a line through the origin"

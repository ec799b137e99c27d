include = "tests/cases/characteristics_limits.toml"

[library]
cells     = ["pa_predriver", "pa_core", "pa_bias", "pa_network"]
schematic = "pa/{cell}.spice"

[[cell]]
name       = "pa_core"
layout     = "build/gds/pa_core.gds"
parasitics = "c"
extracted  = "build/extract/pa_core.spice"

[[bench]]
name = "drive"
deck = "benches/drive.spice"

[[bench]]
name = "function"
deck = "benches/function.spice"

[[bench]]
name = "network"
deck = "benches/network.spice"

[[spec]]
name    = "network_za_im"
figure  = "network.za_im_ohm"
min     = -0.96
max     = 0.96
unit    = "ohm"
about   = "M_A branch, imaginary part"
corners = ["tt"]
reason  = "a design check at nominal capacitors"

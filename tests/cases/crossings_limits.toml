[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name    = "pout"
figure  = "drive.pout_dbm"
min     = 8.0

[[spec]]
name    = "network_za_re"
figure  = "network.za_re_ohm"
min     = 10.45
corners = ["tt"]

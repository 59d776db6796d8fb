# Crossings test parts
[[bench]]
name    = "cmlbuf"
command = "python3 -m kisora.benches.cmlbuf"
cell    = ["cml_buf", "bias"]
minutes = 3

[[spec]]
name   = "swing"
figure = "cmlbuf.swing_vppd"
min    = 0.6
unit   = "Vppd"

[[spec]]
name    = "power"
figure  = "cmlbuf.power_mw"
max     = 10
unit    = "mW"
corners = ["tt"]
reason  = "power is budgeted at the typical corner"

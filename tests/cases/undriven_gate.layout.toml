# ------------------------------------------------------------------------------
# undriven_gate.layout.toml   Inverter whose gate net is never driven
# ------------------------------------------------------------------------------

[cell]
name     = "undriven_gate"
kind     = "logic"
pins     = ["Z"]

[[stage]]
output   = "Z"
pulldown = "EN"
pullup   = "EN"
wn_um    = 1.0
wp_um    = 2.0

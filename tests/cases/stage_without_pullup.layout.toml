# ------------------------------------------------------------------------------
# stage_without_pullup.layout.toml   Inverter stage with no pull-up network
# ------------------------------------------------------------------------------

[cell]
name     = "stage_without_pullup"
kind     = "logic"
pins     = ["A", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
wn_um    = 1.0
wp_um    = 2.0

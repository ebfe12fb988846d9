# ------------------------------------------------------------------------------
# two_drivers.layout.toml   Inverters of A and of B on one output
# ------------------------------------------------------------------------------

[cell]
name     = "two_drivers"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

[[stage]]
output   = "Z"
pulldown = "B"
pullup   = "B"
wn_um    = 1.0
wp_um    = 2.0

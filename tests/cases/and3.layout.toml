# ------------------------------------------------------------------------------
# and3.layout.toml   Three-input AND at the x1 inverter widths
# ------------------------------------------------------------------------------

[cell]
name     = "and3"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "X"
pulldown = "A & B & C"
pullup   = "A | B | C"
wn_um    = 1.0
wp_um    = 2.0

[[stage]]
output   = "Z"
pulldown = "X"
pullup   = "X"
wn_um    = 1.0
wp_um    = 2.0

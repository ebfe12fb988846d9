# ------------------------------------------------------------------------------
# buffer.layout.toml   Two inverter stages of unequal widths
# ------------------------------------------------------------------------------

[cell]
name     = "buffer"
kind     = "logic"
pins     = ["A", "Z"]

[[stage]]
output   = "X"
pulldown = "A"
pullup   = "A"
wn_um    = 0.6
wp_um    = 1.2

[[stage]]
output   = "Z"
pulldown = "X"
pullup   = "X"
wn_um    = 1.0
wp_um    = 2.0

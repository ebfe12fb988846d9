# ------------------------------------------------------------------------------
# nor2.layout.toml   Parallel pair and series stack of one stage
# ------------------------------------------------------------------------------

[cell]
name     = "nor2"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A | B"
pullup   = "A & B"
wn_um    = 1.0
wp_um    = 2.0

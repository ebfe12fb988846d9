# ------------------------------------------------------------------------------
# nand2.layout.toml   Series stack and parallel pair of one stage
# ------------------------------------------------------------------------------

[cell]
name     = "nand2"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

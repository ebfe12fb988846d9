# ------------------------------------------------------------------------------
# garbled.layout.toml   NAND2 with an operand missing in its pulldown
# ------------------------------------------------------------------------------

[cell]
name     = "garbled"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 2.0

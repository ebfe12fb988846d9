# ------------------------------------------------------------------------------
# th22_probe.layout.toml   TH22 structure at probe widths: NAND into NOR
# ------------------------------------------------------------------------------

[cell]
name     = "th22_probe"
kind     = "logic"
pins     = ["A", "B", "S", "Z"]

[[stage]]
output   = "X"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

[[stage]]
output   = "Z"
pulldown = "X | S"
pullup   = "S & X"
wn_um    = 1.0
wp_um    = 2.0

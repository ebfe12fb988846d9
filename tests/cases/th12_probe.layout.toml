# ------------------------------------------------------------------------------
# th12_probe.layout.toml   TH12 structure at probe widths: NOR into NOR
# ------------------------------------------------------------------------------

[cell]
name     = "th12_probe"
kind     = "logic"
pins     = ["A", "B", "S", "Z"]

[[stage]]
output   = "X"
pulldown = "A | B"
pullup   = "A & B"
wn_um    = 0.6
wp_um    = 1.2

[[stage]]
output   = "Z"
pulldown = "X | S"
pullup   = "S & X"
wn_um    = 1.0
wp_um    = 2.0

# ------------------------------------------------------------------------------
# aoi22.layout.toml   Two series pairs in parallel, with their dual
# ------------------------------------------------------------------------------

[cell]
name     = "aoi22"
kind     = "logic"
pins     = ["A", "B", "C", "D", "Z"]

[[stage]]
output   = "Z"
pulldown = "(A & B) | (C & D)"
pullup   = "(A | B) & (C | D)"
wn_um    = 1.0
wp_um    = 1.5

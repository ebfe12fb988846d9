# ------------------------------------------------------------------------------
# site_right.layout.toml   NAND3 order putting Z right of a site centre
# ------------------------------------------------------------------------------

[cell]
name     = "site_right"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B & C"
pullup   = "A | B | C"
wn_um    = 1.0
wp_um    = 1.0

[placement]
nmos     = ["C", "B", "A"]
pmos     = ["C", "B", "A"]

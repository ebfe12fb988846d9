# ------------------------------------------------------------------------------
# site_left.layout.toml   NAND3 order putting Z left of a site centre
# ------------------------------------------------------------------------------

[cell]
name     = "site_left"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B & C"
pullup   = "A | B | C"
wn_um    = 1.0
wp_um    = 1.0

[placement]
nmos     = ["A", "B", "C"]
pmos     = ["A", "B", "C"]

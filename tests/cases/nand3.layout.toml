# ------------------------------------------------------------------------------
# nand3.layout.toml   Three-stack NMOS against three parallel PMOS
# ------------------------------------------------------------------------------

[cell]
name     = "nand3"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B & C"
pullup   = "A | B | C"
wn_um    = 1.0
wp_um    = 1.0

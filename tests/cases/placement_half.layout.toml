# ------------------------------------------------------------------------------
# placement_half.layout.toml   NAND2 with an NMOS order and no PMOS order
# ------------------------------------------------------------------------------

[cell]
name     = "placement_half"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- Only one row's order ----------------------------------------------------

[placement]
nmos     = ["A", "B"]

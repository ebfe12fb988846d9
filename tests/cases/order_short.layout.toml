# ------------------------------------------------------------------------------
# order_short.layout.toml   NAND2 whose given PMOS order leaves out a finger
# ------------------------------------------------------------------------------

[cell]
name     = "order_short"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- B's PMOS is missing -----------------------------------------------------

[placement]
nmos     = ["A", "B"]
pmos     = ["A"]

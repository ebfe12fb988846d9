# ------------------------------------------------------------------------------
# order_unknown_gate.layout.toml   NAND2 whose given order names a foreign gate
# ------------------------------------------------------------------------------

[cell]
name     = "order_unknown_gate"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- C drives no NMOS --------------------------------------------------------

[placement]
nmos     = ["A", "C"]
pmos     = ["A", "B"]

# ------------------------------------------------------------------------------
# order_crossed.layout.toml   NAND2 whose given orders cross their poly columns
# ------------------------------------------------------------------------------

[cell]
name     = "order_crossed"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- A before B below, B before A above ---------------------------------------

[placement]
nmos     = ["A", "B"]
pmos     = ["B", "A"]

# ------------------------------------------------------------------------------
# routing_unknown_net.layout.toml   NAND2 naming a foreign net for Metal2
# ------------------------------------------------------------------------------

[cell]
name     = "routing_unknown_net"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- Q is no net of the cell -------------------------------------------------

[routing]
metal2   = ["Z", "Q"]

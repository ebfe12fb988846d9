# ------------------------------------------------------------------------------
# pin_without_net.layout.toml   Inverter listing a pin no device uses
# ------------------------------------------------------------------------------

[cell]
name     = "pin_without_net"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

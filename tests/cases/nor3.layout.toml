# ------------------------------------------------------------------------------
# nor3.layout.toml   Three parallel NMOS against a three-stack PMOS
# ------------------------------------------------------------------------------

[cell]
name     = "nor3"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "Z"
pulldown = "A | B | C"
pullup   = "A & B & C"
wn_um    = 1.0
wp_um    = 2.0

# ------------------------------------------------------------------------------
# not_dual.layout.toml   NAND2 pull-down with a series pull-up
# ------------------------------------------------------------------------------

[cell]
name     = "not_dual"
kind     = "logic"
pins     = ["A", "B", "Z"]

# With A and B apart, neither network conducts and Z floats
[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A & B"
wn_um    = 1.0
wp_um    = 2.0

# ------------------------------------------------------------------------------
# truncated.layout.toml   Inverter source cut off inside its stage
# ------------------------------------------------------------------------------

[cell]
name     = "truncated"
kind     = "logic"
pins     = ["A", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = 
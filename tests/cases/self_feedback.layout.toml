# ------------------------------------------------------------------------------
# self_feedback.layout.toml   Stage that takes its own output as a gate
# ------------------------------------------------------------------------------

[cell]
name     = "self_feedback"
kind     = "logic"
pins     = ["D", "Q"]

[[stage]]
output   = "X"
pulldown = "D"
pullup   = "D"
wn_um    = 1.0
wp_um    = 2.0

# Q is a gate of its own stage, as in a register rail
[[stage]]
output   = "Q"
pulldown = "X | Q"
pullup   = "X & Q"
wn_um    = 1.0
wp_um    = 2.0

# ------------------------------------------------------------------------------
# parallel_copies.layout.toml   Pull-ups drawn as parallel series stacks
# ------------------------------------------------------------------------------

[cell]
name     = "parallel_copies"
kind     = "logic"
pins     = ["X0", "S", "R", "RN", "Q0", "Q1"]

# ---- Copies of one stack -----------------------------------------------------

[[stage]]
output   = "Q0"
pulldown = "X0 | S | R"
pullup   = "(R & S & X0) | (R & S & X0) | (R & S & X0)"
wn_um    = 1.0
wp_um    = 1.8

# ---- Dual in another shape ---------------------------------------------------

# The dual of RN & (X0 | S), with its series stack drawn twice
[[stage]]
output   = "Q1"
pulldown = "(RN & X0) | (RN & S)"
pullup   = "RN | (S & X0) | (S & X0)"
wn_um    = 1.7
wp_um    = 1.7

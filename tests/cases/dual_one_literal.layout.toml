# ------------------------------------------------------------------------------
# dual_one_literal.layout.toml   Register output stage, one pull-up literal off
# ------------------------------------------------------------------------------

[cell]
name     = "dual_one_literal"
kind     = "logic"
pins     = ["X0", "S", "R", "Q0"]

# The last stack holds S where parallel_copies holds X0, so with R and S low
# it fights the pull-down of X0
[[stage]]
output   = "Q0"
pulldown = "X0 | S | R"
pullup   = "(R & S & X0) | (R & S & X0) | (R & S & S)"
wn_um    = 1.0
wp_um    = 1.8

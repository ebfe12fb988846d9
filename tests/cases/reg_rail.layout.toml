# ------------------------------------------------------------------------------
# reg_rail.layout.toml   One register rail held by its own feedback
# ------------------------------------------------------------------------------

[cell]
name     = "reg_rail"
kind     = "logic"
rlimit   = 40000000
pins     = ["D", "S", "R", "Q"]

[[stage]]
output   = "X"
pulldown = "D | Q"
pullup   = "D & Q"
wn_um    = 1.0
wp_um    = 3.4

[[stage]]
output   = "Q"
pulldown = "X | S | R"
pullup   = "R & S & X"
wn_um    = 1.0
wp_um    = 4.0

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]

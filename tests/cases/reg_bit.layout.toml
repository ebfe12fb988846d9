# ------------------------------------------------------------------------------
# reg_bit.layout.toml   Two register rails sharing sleep and reset
# ------------------------------------------------------------------------------

[cell]
name     = "reg_bit"
kind     = "logic"
rlimit   = 80000000
pins     = ["D0", "D1", "S", "R", "Q0", "Q1"]

# ---- Rail 0 ------------------------------------------------------------------

[[stage]]
output   = "X0"
pulldown = "D0 | Q0"
pullup   = "D0 & Q0"
wn_um    = 1.0
wp_um    = 3.4

[[stage]]
output   = "Q0"
pulldown = "X0 | S | R"
pullup   = "R & S & X0"
wn_um    = 1.0
wp_um    = 4.0

# ---- Rail 1 ------------------------------------------------------------------

[[stage]]
output   = "X1"
pulldown = "D1 | Q1"
pullup   = "D1 & Q1"
wn_um    = 1.0
wp_um    = 3.4

[[stage]]
output   = "Q1"
pulldown = "X1 | S | R"
pullup   = "R & S & X1"
wn_um    = 1.0
wp_um    = 4.0

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]

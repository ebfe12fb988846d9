# ------------------------------------------------------------------------------
# reg_one_rail.layout.toml   One register rail of parallel stacks, order given
# ------------------------------------------------------------------------------

[cell]
name     = "reg_one_rail"
kind     = "logic"
rlimit   = 40000000
pins     = ["D", "S", "R", "Q"]

[[stage]]
output   = "X"
pulldown = "D | Q"
pullup   = "(D & Q) | (D & Q)"
wn_um    = 1.0
wp_um    = 1.7

[[stage]]
output   = "Q"
pulldown = "X | S | R"
pullup   = "(R & S & X) | (R & S & X) | (R & S & X)"
wn_um    = 1.0
wp_um    = 1.8

# ---- Placement ---------------------------------------------------------------

[placement]
nmos     = ["D", "Q", "R", "S", "X"]
pmos     = ["D", "Q", "Q", "D", "R", "S", "X", "X", "S", "R", "R", "S", "X"]

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]
inner    = ["*"]

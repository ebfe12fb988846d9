# ------------------------------------------------------------------------------
# reg_two_rails.layout.toml   Two register rails of parallel stacks, order given
# ------------------------------------------------------------------------------

[cell]
name     = "reg_two_rails"
kind     = "logic"
rlimit   = 80000000
pins     = ["D0", "D1", "S", "R", "Q0", "Q1"]

# ---- Rail 0 ------------------------------------------------------------------

# X0 falls when D0 or the fed-back Q0 is high, so Q0 holds once set. A
# series pull-up wider than one finger is drawn as parallel stacks, whose
# inner nodes stay uncontacted and need no Metal1.
[[stage]]
output   = "X0"
pulldown = "D0 | Q0"
pullup   = "(D0 & Q0) | (D0 & Q0)"
wn_um    = 1.0
wp_um    = 1.7

[[stage]]
output   = "Q0"
pulldown = "X0 | S | R"
pullup   = "(R & S & X0) | (R & S & X0) | (R & S & X0)"
wn_um    = 1.0
wp_um    = 1.8

# ---- Rail 1 ------------------------------------------------------------------

[[stage]]
output   = "X1"
pulldown = "D1 | Q1"
pullup   = "(D1 & Q1) | (D1 & Q1)"
wn_um    = 1.0
wp_um    = 1.7

[[stage]]
output   = "Q1"
pulldown = "X1 | S | R"
pullup   = "(R & S & X1) | (R & S & X1) | (R & S & X1)"
wn_um    = 1.0
wp_um    = 1.8

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]
inner    = ["*"]

# ---- Placement ---------------------------------------------------------------

# rail 0, then rail 1 turned round, so that the two rails share VDD and VSS
[placement]
nmos     = ["X0", "S", "R", "R", "S", "D0", "Q0", "D1", "Q1", "X1"]
pmos     = ["X0", "S", "R", "R", "S", "X0", "X0", "S", "R", "D0", "Q0", "Q0", "D0", "D1", "Q1", "Q1", "D1", "R", "S", "X1", "X1", "S", "R", "R", "S", "X1"]

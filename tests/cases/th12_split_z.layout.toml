# ------------------------------------------------------------------------------
# th12_split_z.layout.toml   TH12 gate in an order that splits Z
# ------------------------------------------------------------------------------

[cell]
name     = "th12_split_z"
kind     = "logic"
rlimit   = 50000000
pins     = ["A", "B", "S", "Z"]

# ---- Threshold network -------------------------------------------------------

[[stage]]
output   = "X"
pulldown = "A | B"
pullup   = "A & B"
wn_um    = 1.0
wp_um    = 3.4

# ---- Output inverter with the sleep pull-up and pull-down ---------------------

[[stage]]
output   = "Z"
pulldown = "X | S"
pullup   = "S & X"
wn_um    = 1.0
wp_um    = 3.4

# ---- Placement ---------------------------------------------------------------

[placement]
nmos     = ["B", "A", "X", "S"]
pmos     = ["B", "A", "A", "B", "X", "S", "S", "X"]
sites    = 17

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["X"]
inner    = ["X", "Z"]

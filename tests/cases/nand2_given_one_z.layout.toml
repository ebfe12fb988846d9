# ------------------------------------------------------------------------------
# nand2_given_one_z.layout.toml   Given NAND2 order with Z in one diffusion
# ------------------------------------------------------------------------------

[cell]
name     = "nand2_given_one_z"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- Order whose equal turns split Z unless Z is preferred --------------------

[placement]
nmos     = ["A", "B"]
pmos     = ["A", "B"]

[routing]
one_diffusion = ["Z"]

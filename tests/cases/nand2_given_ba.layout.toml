# ------------------------------------------------------------------------------
# nand2_given_ba.layout.toml   NAND2 with its finger order given
# ------------------------------------------------------------------------------

[cell]
name     = "nand2_given_ba"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- Each row in one diffusion only when every finger is turned right ---------

[placement]
nmos     = ["B", "A"]
pmos     = ["B", "A"]

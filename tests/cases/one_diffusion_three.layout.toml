# ------------------------------------------------------------------------------
# one_diffusion_three.layout.toml   One diffusion asked for three terminals
# ------------------------------------------------------------------------------

[cell]
name     = "one_diffusion_three"
kind     = "logic"
pins     = ["A", "B", "C", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B & C"
pullup   = "A | B | C"
wn_um    = 1.0
wp_um    = 1.0

# ---- Z lies on three PMOS drains ---------------------------------------------

[routing]
one_diffusion = ["Z"]

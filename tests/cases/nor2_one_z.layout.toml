# ------------------------------------------------------------------------------
# nor2_one_z.layout.toml   NOR2 with its output held to one diffusion
# ------------------------------------------------------------------------------

[cell]
name     = "nor2_one_z"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A | B"
pullup   = "A & B"
wn_um    = 1.0
wp_um    = 2.0

# ---- Z drains shared by the two NMOS -----------------------------------------

[routing]
one_diffusion = ["Z"]

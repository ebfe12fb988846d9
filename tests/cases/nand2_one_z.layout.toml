# ------------------------------------------------------------------------------
# nand2_one_z.layout.toml   NAND2 with its output held to one diffusion
# ------------------------------------------------------------------------------

[cell]
name     = "nand2_one_z"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A & B"
pullup   = "A | B"
wn_um    = 1.0
wp_um    = 1.0

# ---- Z drains shared by the two PMOS -----------------------------------------

# The plain nand2 case puts Z at both ends of its PMOS row.
[routing]
one_diffusion = ["Z"]

# ------------------------------------------------------------------------------
# th44_case.layout.toml   TH44 structure: four-input NAND into NOR
# ------------------------------------------------------------------------------

[cell]
name     = "th44_case"
kind     = "logic"
rlimit   = 40000000
pins     = ["A", "B", "C", "D", "S", "Z"]

[[stage]]
output   = "X"
pulldown = "A & B & C & D"
pullup   = "A | B | C | D"
wn_um    = 2.8
wp_um    = 2.0

[[stage]]
output   = "Z"
pulldown = "X | S"
pullup   = "S & X"
wn_um    = 1.0
wp_um    = 3.4

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]

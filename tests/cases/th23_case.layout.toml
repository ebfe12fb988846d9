# ------------------------------------------------------------------------------
# th23_case.layout.toml   TH23 structure: two-of-three majority into NOR
# ------------------------------------------------------------------------------

[cell]
name     = "th23_case"
kind     = "logic"
rlimit   = 60000000
pins     = ["A", "B", "C", "S", "Z"]

[[stage]]
output   = "X"
pulldown = "(A & (B | C)) | (B & C)"
pullup   = "(A | (B & C)) & (B | C)"
wn_um    = 1.7
wp_um    = 3.4

[[stage]]
output   = "Z"
pulldown = "X | S"
pullup   = "S & X"
wn_um    = 1.0
wp_um    = 3.4

# ---- Routing -----------------------------------------------------------------

[routing]
metal2   = ["*"]
inner    = ["*"]

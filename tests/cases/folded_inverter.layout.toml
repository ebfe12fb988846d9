# ------------------------------------------------------------------------------
# folded_inverter.layout.toml   Inverter whose NMOS folds into two fingers
# ------------------------------------------------------------------------------

[cell]
name     = "folded_inverter"
kind     = "logic"
pins     = ["A", "Z"]

# ---- 2.5 um of NMOS against a 1.5 um N band ----------------------------------

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 2.5
wp_um    = 2.0

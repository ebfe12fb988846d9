# ------------------------------------------------------------------------------
# below_minimum.layout.toml   Inverter with an NMOS under the kit's minimum
# ------------------------------------------------------------------------------

[cell]
name     = "below_minimum"
kind     = "logic"
pins     = ["A", "Z"]

# ---- 0.25 um against the 0.30 um of the kit's sg13_hv_nmos ------------------

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 0.25
wp_um    = 2.0

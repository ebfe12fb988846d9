# ------------------------------------------------------------------------------
# too_wide.layout.toml   Inverter with an NMOS wider than the N band
# ------------------------------------------------------------------------------

[cell]
name     = "too_wide"
kind     = "logic"
pins     = ["A", "Z"]

# ---- One NMOS finger of 2.5 um; the N band holds 1.5 um ----------------------

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 2.5
wp_um    = 2.0

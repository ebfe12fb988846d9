# ------------------------------------------------------------------------------
# nmos_on_vdd.layout.toml   Inverter with a further NMOS from VDD
# ------------------------------------------------------------------------------

[cell]
name     = "nmos_on_vdd"
kind     = "logic"
pins     = ["A", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

# ---- NMOS source on the PMOS rail --------------------------------------------

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VDD"
drain    = "Z"
w_um     = 1.0

# ------------------------------------------------------------------------------
# device_drives_stage.layout.toml   Inverter with a further NMOS on its output
# ------------------------------------------------------------------------------

[cell]
name     = "device_drives_stage"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

# ---- Second driver of Z ------------------------------------------------------

[[device]]
type     = "sg13_hv_nmos"
gate     = "B"
source   = "VSS"
drain    = "Z"
w_um     = 1.0

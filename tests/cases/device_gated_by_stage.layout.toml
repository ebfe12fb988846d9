# ------------------------------------------------------------------------------
# device_gated_by_stage.layout.toml   Inverter driving an explicit inverter
# ------------------------------------------------------------------------------

[cell]
name     = "device_gated_by_stage"
kind     = "logic"
pins     = ["A", "Y"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

# ---- Second inverter on the gate side of Z -----------------------------------

[[device]]
type     = "sg13_hv_nmos"
gate     = "Z"
source   = "VSS"
drain    = "Y"
w_um     = 1.0

[[device]]
type     = "sg13_hv_pmos"
gate     = "Z"
source   = "VDD"
drain    = "Y"
w_um     = 2.0

# ------------------------------------------------------------------------------
# gate_on_rail.layout.toml   Inverter with a further PMOS gated by VSS
# ------------------------------------------------------------------------------

[cell]
name     = "gate_on_rail"
kind     = "logic"
pins     = ["A", "Z"]

[[stage]]
output   = "Z"
pulldown = "A"
pullup   = "A"
wn_um    = 1.0
wp_um    = 2.0

# ---- A tie-off gate ----------------------------------------------------------

[[device]]
type     = "sg13_hv_pmos"
gate     = "VSS"
source   = "VDD"
drain    = "Z"
w_um     = 1.0

# ------------------------------------------------------------------------------
# too_wide.layout.toml   Inverter with an NMOS wider than the N band
# ------------------------------------------------------------------------------

[cell]
name     = "too_wide"
kind     = "logic"
pins     = ["A", "Z"]

# ---- One NMOS finger of 2.5 um; the N band holds 1.5 um ----------------------

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VSS"
drain    = "Z"
w_um     = 2.5
fingers  = 1

[[device]]
type     = "sg13_hv_pmos"
gate     = "A"
source   = "VDD"
drain    = "Z"
w_um     = 2.0

# ------------------------------------------------------------------------------
# narrow_fingers.layout.toml   Device folded into fingers under the minimum
# ------------------------------------------------------------------------------

[cell]
name     = "narrow_fingers"
kind     = "logic"
pins     = ["A", "Z"]

# ---- 1.0 um in four fingers of 0.25 um ---------------------------------------

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VSS"
drain    = "Z"
w_um     = 1.0
fingers  = 4

[[device]]
type     = "sg13_hv_pmos"
gate     = "A"
source   = "VDD"
drain    = "Z"
w_um     = 2.0

# ------------------------------------------------------------------------------
# two_inverters.layout.toml   Two inverters, first NMOS and PMOS on other gates
# ------------------------------------------------------------------------------

[cell]
name     = "two_inverters"
kind     = "logic"
pins     = ["A", "B", "Y", "Z"]

# ---- Devices listed so that the first NMOS is on A and the first PMOS on B ----

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VSS"
drain    = "Y"
w_um     = 1.0

[[device]]
type     = "sg13_hv_pmos"
gate     = "B"
source   = "VDD"
drain    = "Z"
w_um     = 2.0

[[device]]
type     = "sg13_hv_nmos"
gate     = "B"
source   = "VSS"
drain    = "Z"
w_um     = 1.0

[[device]]
type     = "sg13_hv_pmos"
gate     = "A"
source   = "VDD"
drain    = "Y"
w_um     = 2.0

# ------------------------------------------------------------------------------
# nand2_uneven.layout.toml   Series pair of unequal widths, contacted between
# ------------------------------------------------------------------------------

[cell]
name     = "nand2_uneven"
kind     = "logic"
pins     = ["A", "B", "Z"]

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VSS"
drain    = "m"
w_um     = 1.2

[[device]]
type     = "sg13_hv_nmos"
gate     = "B"
source   = "m"
drain    = "Z"
w_um     = 0.6

[[device]]
type     = "sg13_hv_pmos"
gate     = "A"
source   = "VDD"
drain    = "Z"
w_um     = 1.0

[[device]]
type     = "sg13_hv_pmos"
gate     = "B"
source   = "VDD"
drain    = "Z"
w_um     = 1.0

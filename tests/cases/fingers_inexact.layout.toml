# ------------------------------------------------------------------------------
# fingers_inexact.layout.toml   PMOS whose width splits into no equal fingers
# ------------------------------------------------------------------------------

[cell]
name     = "fingers_inexact"
kind     = "logic"
pins     = ["A", "Z"]

# ---- 1.505 um in five fingers would be 0.301 um each, off the 5 nm grid ------

[[device]]
type     = "sg13_hv_nmos"
gate     = "A"
source   = "VSS"
drain    = "Z"
w_um     = 1.0

[[device]]
type     = "sg13_hv_pmos"
gate     = "A"
source   = "VDD"
drain    = "Z"
w_um     = 1.505
fingers  = 5

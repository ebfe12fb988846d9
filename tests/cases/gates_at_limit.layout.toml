# ------------------------------------------------------------------------------
# gates_at_limit.layout.toml   16-input NOR, the most gate nets a stage takes
# ------------------------------------------------------------------------------

[cell]
name     = "gates_at_limit"
kind     = "logic"
pins     = ["G00", "G01", "G02", "G03", "G04", "G05", "G06", "G07", "G08", "G09", "G10", "G11", "G12", "G13", "G14", "G15", "Z"]

[[stage]]
output   = "Z"
pulldown = "G00 | G01 | G02 | G03 | G04 | G05 | G06 | G07 | G08 | G09 | G10 | G11 | G12 | G13 | G14 | G15"
pullup   = "G00 & G01 & G02 & G03 & G04 & G05 & G06 & G07 & G08 & G09 & G10 & G11 & G12 & G13 & G14 & G15"
wn_um    = 1.0
wp_um    = 2.0

# ------------------------------------------------------------------------------
# gates_past_limit.layout.toml   17-input NOR, one gate net past the limit
# ------------------------------------------------------------------------------

[cell]
name     = "gates_past_limit"
kind     = "logic"
pins     = ["G00", "G01", "G02", "G03", "G04", "G05", "G06", "G07", "G08", "G09", "G10", "G11", "G12", "G13", "G14", "G15", "G16", "Z"]

[[stage]]
output   = "Z"
pulldown = "G00 | G01 | G02 | G03 | G04 | G05 | G06 | G07 | G08 | G09 | G10 | G11 | G12 | G13 | G14 | G15 | G16"
pullup   = "G00 & G01 & G02 & G03 & G04 & G05 & G06 & G07 & G08 & G09 & G10 & G11 & G12 & G13 & G14 & G15 & G16"
wn_um    = 1.0
wp_um    = 2.0

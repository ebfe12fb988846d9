# ------------------------------------------------------------------------------
# not_series_parallel.layout.toml   Bridge network written as an expression
# ------------------------------------------------------------------------------

[cell]
name     = "not_series_parallel"
kind     = "logic"
pins     = ["A", "B", "C", "D", "E", "Z"]

# ---- A bridge (E between the two series pairs) has no '&' and '|' form --------

[[stage]]
output   = "Z"
pulldown = "(A & B) | (C & D) ^ E"
pullup   = "(A | B) & (C | D)"
wn_um    = 1.0
wp_um    = 1.5

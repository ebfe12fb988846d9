# ------------------------------------------------------------------------------
# library.toml   Library list with a cell that char.toml lacks
# ------------------------------------------------------------------------------

[library]
cells  = ["hvinv_x1", "hvtap", "hvth23_x1"]
layout = "build/gds/{cell}.gds"

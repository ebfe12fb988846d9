# ------------------------------------------------------------------------------
# library_thxor.toml   Library list of hvthxor_x1 alone
# ------------------------------------------------------------------------------

[library]
cells  = ["hvthxor_x1"]
layout = "build/gds/{cell}.gds"

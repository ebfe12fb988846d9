# ------------------------------------------------------------------------------
# library_null.toml   Library list of hvreg_null_x1 alone
# ------------------------------------------------------------------------------

[library]
cells  = ["hvreg_null_x1"]
layout = "cells/{cell}/{cell}.cdl"

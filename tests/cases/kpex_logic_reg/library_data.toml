# ------------------------------------------------------------------------------
# library_data.toml   Library list of hvreg_data_x1 alone
# ------------------------------------------------------------------------------

[library]
cells  = ["hvreg_data_x1"]
layout = "cells/{cell}/{cell}.cdl"

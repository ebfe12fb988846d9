# ------------------------------------------------------------------------------
# library.toml   Library list of the two register bits
# ------------------------------------------------------------------------------

# The registers have no GDS yet, so their CDL stands in as the layout whose
# age the bench compares with the netlist's.
[library]
cells  = ["hvreg_null_x1", "hvreg_data_x1"]
layout = "cells/{cell}/{cell}.cdl"

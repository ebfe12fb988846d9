# ------------------------------------------------------------------------------
# library.toml   Library of the sleep-gated gates and both registers
# ------------------------------------------------------------------------------

[library]
cells = ["hvth12_x1", "hvth22_x1", "hvthxor_x1", "hvreg_null_x1", "hvreg_data_x1"]

# ------------------------------------------------------------------------------
# library_data.toml   Library of the gates and hvreg_data_x1
# ------------------------------------------------------------------------------

[library]
cells = ["hvinv_x1", "hvth12_x1", "hvth22_x1", "hvthxor_x1", "hvreg_data_x1"]

# ------------------------------------------------------------------------------
# library_garbled.toml   Library list cut off in its array
# ------------------------------------------------------------------------------

[library]
cells = ["hvth12_x1", "hvth22_x1",

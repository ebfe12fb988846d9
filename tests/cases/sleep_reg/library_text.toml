# ------------------------------------------------------------------------------
# library_text.toml   Library cells given as text, not as a list
# ------------------------------------------------------------------------------

[library]
cells = "hvth12_x1"

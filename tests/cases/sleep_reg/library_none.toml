# ------------------------------------------------------------------------------
# library_none.toml   Library without a sleep-gated cell
# ------------------------------------------------------------------------------

[library]
cells = ["hvfill_1", "hvfill_2", "hvinv_x1", "hvtap", "hvtie"]

# ------------------------------------------------------------------------------
# latches_bad.toml   Register entries with one fault each
# ------------------------------------------------------------------------------

[cell.no_enable]
inputs  = ["D", "S"]
latches = [{output = "Q", clear = "S"}]

[cell.unknown_key]
inputs  = ["D", "S"]
latches = [{output = "Q", enable = "D", clear = "S", reset = "S"}]

[cell.unknown_pin]
inputs  = ["D", "S"]
latches = [{output = "Q", enable = "D", clear = "S | R"}]

[cell.garbled_clear]
inputs  = ["D", "S"]
latches = [{output = "Q", enable = "D", clear = "S |"}]

[cell.output_is_input]
inputs  = ["D", "S"]
latches = [{output = "D", enable = "D", clear = "S"}]

[cell.output_twice]
inputs  = ["D0", "D1", "S"]
latches = [{output = "Q", enable = "D0", clear = "S"}, {output = "Q", enable = "D1", clear = "S"}]

[cell.no_output]
inputs  = ["D", "S"]
latches = [{enable = "D", clear = "S"}]

[cell.empty]
inputs  = ["D", "S"]
latches = []

[cell.not_a_list]
inputs  = ["D", "S"]
latches = {output = "Q", enable = "D", clear = "S"}

[cell.no_inputs]
latches = [{output = "Q", enable = "D", clear = "S"}]

[cell.with_function]
inputs   = ["D", "S"]
output   = "Z"
function = "D & !S"
latches  = [{output = "Q", enable = "D", clear = "S"}]

[cell.clear_not_text]
inputs  = ["D", "S"]
latches = [{output = "Q", enable = "D", clear = 1}]

[cell.never_known]
inputs  = ["D", "S"]
latches = [{output = "Q", enable = "D & !D"}]

# the budget's row, and a row of another bench

[[spec]]
name = "mismatch_budget"
figure = "budget.vref_v"
min = 1.17
max = 1.27
unit = "V"
samples = 40
stretch = true

[[spec]]
name = "vref_window"
figure = "window.vref_27_v"
min = 1.2
max = 1.25
unit = "V"

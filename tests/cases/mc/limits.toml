# one bench for each sample row, so that a case holds one row

[[spec]]
name = "trim_step"
figure = "trimsweep.step_max_mv"
max = 4
unit = "mV"

[[spec]]
name = "trim_step_mc"
figure = "trimsweep.step_max_mv"
max = 4
unit = "mV"
samples = 5

[[spec]]
name = "vref_low_mc"
figure = "tempsweep.vref_min_v"
min = 1.17
unit = "V"
samples = 5

[[spec]]
name = "vref_window_mc"
figure = "window.vref_27_v"
min = 1.2
max = 1.25
unit = "V"
samples = 5

[[spec]]
name = "tc_mc"
figure = "trim.tc_ppm"
unit = "ppm/C"
samples = 5

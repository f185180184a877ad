kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85

[[spec]]
name = "settling"
figure = "settle.settling_ns"
max = 2000
unit = "ns"
at = {ccol = 2e-12}

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 300
unit = "uV"
at = {ccol = 2e-12}

[[spec]]
name = "swing"
figure = "transfer.swing_v"
min = 0.6
unit = "V"
at = {ccol = 2e-12}

[[spec]]
name = "column_top"
figure = "transfer.top_v"
min = 0.8
unit = "V"
at = {ccol = 2e-12}

[[spec]]
name = "bias_current_mismatch"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"
samples = 4
at = {ccol = 2e-12}

[[spec]]
name = "pedestal"
figure = "inject.pedestal_mv"
max = 1
unit = "mV"
samples = 5
at = {ccol = 2e-12}

[[spec]]
name = "gain_error"
figure = "transfer.gain_error_pct"
max = 1
unit = "%"
stretch = true
at = {ccol = 2e-12}

[[spec]]
name = "slice_width"
figure = "readout_slice.width_um"
max = 20
unit = "um"
stretch = true

[[spec]]
name = "bias_trend"
figure = "predict.settling_ratio_half_bias"
stretch = true
at = {ccol = 2e-12}

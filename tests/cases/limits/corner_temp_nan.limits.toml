# a temperature that is not a number
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = nan

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85

[[spec]]
name = "bias_current"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"

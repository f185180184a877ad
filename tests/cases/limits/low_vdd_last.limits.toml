# the lowest supply in the last corner
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.6
temp = 85

[[spec]]
name = "bias_current"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"

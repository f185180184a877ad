# a spec row without its figure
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
name = "bias_current"
max = 1.5
unit = "uA"

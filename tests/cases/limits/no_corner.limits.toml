# no corner at all
kind = "analog"
kit = "sky130"

[[spec]]
name = "bias_current"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"

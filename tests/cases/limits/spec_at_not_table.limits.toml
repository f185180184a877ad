# a row whose conditions are a number, not a table
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "pedestal"
figure = "inject.pedestal_mv"
max = 1
unit = "mV"
at = 2e-12

# a row read at two column loads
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
at = {ccol = [1e-12, 2e-12], rst_edge = 2e-9}

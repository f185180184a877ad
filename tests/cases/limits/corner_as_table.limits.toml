# one [corner] table rather than an array of [[corner]] tables
kind = "analog"
kit = "sky130"

[corner]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bias_current"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"

# corners given as a list of names
kind = "analog"
kit = "sky130"

corner = ["tt", "ss_hot"]

[[spec]]
name = "bias_current"
figure = "transfer.ibias_ua"
max = 1.5
unit = "uA"

[[spec]]
name = "leak"
about = "Leakage"
figure = "standby.leak_na"
max = 10
unit = "nA"

[[spec]]
name = "split"
about = "Split"
figure = "rowread.split_mv"
min = 150
unit = "mV"

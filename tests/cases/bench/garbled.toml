# a corner whose temperature line has no value
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp =

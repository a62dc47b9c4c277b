[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -40

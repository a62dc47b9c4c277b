[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 125

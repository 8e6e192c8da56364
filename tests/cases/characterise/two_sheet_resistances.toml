[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
params = {rsh_tm2 = 0.0075, rsh_tm1 = 0.015}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 125
res = "bcs"
cap = "bcs"
params = {rsh_tm2 = 0.008, rsh_tm1 = 0.015}

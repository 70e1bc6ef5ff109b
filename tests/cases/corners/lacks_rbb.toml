# Second corner whose params table lacks the bias
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 25
params = {rbb = 0.0}

[[corner]]
name = "ss_n40C_1v28_vpb1v58"
process = "ss"
vdd = 1.28
temp = -40
params = {}

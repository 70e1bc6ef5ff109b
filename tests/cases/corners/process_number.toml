# Corner whose process is a number, not a section name
[[corner]]
name = "tt_025C_1v20"
process = 1
vdd = 1.20
temp = 25
params = {rbb = 0.0}

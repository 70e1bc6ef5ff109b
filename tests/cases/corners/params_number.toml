# Corner whose params is a number, not a table
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 25
params = 0.0

# Corner whose name says 25 C while its temperature is 100 C
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 100
params = {rbb = 0.0}

# Corner whose name says 1.20 V while its supply is 1.50 V
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.50
temp = 25
params = {rbb = 0.0}

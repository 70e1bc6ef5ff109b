# Corner entry without a name
[[corner]]
process = "tt"
vdd = 1.20
temp = 25
params = {rbb = 0.0}

# Corner entry without a supply
[[corner]]
name = "tt_025C_1v20"
process = "tt"
temp = 25

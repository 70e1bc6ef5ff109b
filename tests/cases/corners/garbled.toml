# Corner table with a broken entry
[[corner]]
name = "tt_025C_1v20
vdd = 1.20

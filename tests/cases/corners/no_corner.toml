# Limits file without corner entries
kind = "models"
kit = "sky130hd"

[library]
cells = ["sky130_fd_sc_hd__clkinv_2"]

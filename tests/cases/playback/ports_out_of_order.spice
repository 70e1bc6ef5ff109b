* The lvt flavour inverter with VPWR and VPB swapped in its port list, a case of the playback port check
.subckt jetrim_inverter_lvt A VGND VNB VPWR VPB Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=2.53 ps=2.53
.ends jetrim_inverter_lvt

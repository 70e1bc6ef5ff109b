* jetrim_inverter_lvt: the lvt flavour inverter of jetrim, a project netlist written for the playback and jitter benches
* One nfet_01v8_lvt finger of 1/0.15 um against two pfet_01v8_lvt fingers of 1/0.35 um, 1 to 2 um of width.
* Each finger has its own contact, so ad = as = 0.265 W and pd = ps = 2 (W + 0.265).
.subckt jetrim_inverter_lvt A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=2.53 ps=2.53
.ends jetrim_inverter_lvt

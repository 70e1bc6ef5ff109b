* jetrim_inverter_svt: the svt flavour inverter of jetrim, a project netlist written for the playback and jitter benches
* Seven nfet_01v8 fingers of 0.42/0.15 um against six pfet_01v8 fingers of 1/0.15 um, 2.94 to 6 um of width.
* Each finger has its own contact, so ad = as = 0.265 W and pd = ps = 2 (W + 0.265).
.subckt jetrim_inverter_svt A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
.ends jetrim_inverter_svt

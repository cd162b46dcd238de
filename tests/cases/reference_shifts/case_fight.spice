* Gate net n1 is driven high and low at once for A=1 B=0
.subckt case_fight A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X3 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends case_fight

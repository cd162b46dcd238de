* Gate net n1 is pulled low while A is high and floats while A is low
.subckt case_floating A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends case_floating

* inverter whose fingers differ in multiplier
.subckt finger_inverter A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends finger_inverter

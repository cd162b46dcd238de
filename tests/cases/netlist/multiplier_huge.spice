* multiplier beyond the range of an instance count
.subckt edge_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3e9
.ends

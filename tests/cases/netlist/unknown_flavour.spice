* model outside the kit flavours
.subckt edge_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends

* element that the reader does not model
.subckt edge_cell A Y VGND VNB VPB VPWR
D0 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.43
.ends

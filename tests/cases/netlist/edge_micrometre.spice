* Reader edge cases in sky130 form, lengths in micrometres under scale 1u
.subckt other_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=9 l=9
.ends other_cell

.subckt edge_micrometre A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.001 l=0.15 m=3
.ends

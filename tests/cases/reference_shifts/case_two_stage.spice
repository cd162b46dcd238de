* An inverter on A feeds a NAND with B, and an output inverter follows the NAND
* The stages are listed last first so that the evaluation must iterate.
.subckt case_two_stage A B VGND VNB VPB VPWR Z
X6 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Y AN mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Y AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=2
C0 AN VGND 1.2e-16
C1 Y Z 3.4e-17
.ends case_two_stage

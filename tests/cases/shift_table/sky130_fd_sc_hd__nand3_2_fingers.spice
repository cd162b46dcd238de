* sky130_fd_sc_hd__nand3_2 of tests/fixtures/reference_shifts with m=2 on X1 and m=3 on X5
* sky130_fd_sc_hd__nand3_2, extracted by Magic
.subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y
X0 VGND C a_277_47 VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 m=2
X2 a_277_47 C VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 a_27_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 m=3
X6 a_27_47 B a_277_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X7 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.31 pd=2.62 as=0.135 ps=1.27 w=1 l=0.15
X8 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X9 a_277_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X11 Y A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 5.781e-17
Cw1 A VGND 1.915e-17
Cw2 A VNB 1.6934e-16
Cw3 A VPB 6.865e-17
Cw4 A VPWR 6.395e-17
Cw5 A Y 9.577e-17
Cw6 A a_277_47 1.17e-18
Cw7 A a_27_47 4.309e-17
Cw8 B C 3.139e-17
Cw9 B VGND 2.172e-17
Cw10 B VNB 1.3695e-16
Cw11 B VPB 6.924e-17
Cw12 B VPWR 3.927e-17
Cw13 B Y 1.5152e-16
Cw14 B a_277_47 8.164e-17
Cw15 B a_27_47 2.667e-17
Cw16 C VGND 7.823e-17
Cw17 C VNB 1.6801e-16
Cw18 C VPB 7.189e-17
Cw19 C VPWR 8.083e-17
Cw20 C Y 8.186e-17
Cw21 C a_277_47 6.324e-17
Cw22 VGND VNB 4.6288e-16
Cw23 VGND VPB 6.87e-18
Cw24 VGND VPWR 7.763e-17
Cw25 VGND Y 1.679e-17
Cw26 VGND a_277_47 1.0593e-16
Cw27 VGND a_27_47 2.1384e-16
Cw28 VNB VPB 7.8196e-16
Cw29 VNB VPWR 4.2199e-16
Cw30 VNB Y 2.427e-17
Cw31 VNB a_277_47 1.205e-17
Cw32 VNB a_27_47 2.828e-17
Cw33 VPB VPWR 1.1464e-16
Cw34 VPB Y 2.003e-17
Cw35 VPWR Y 6.2816e-16
Cw36 VPWR a_277_47 3.53e-18
Cw37 VPWR a_27_47 6.31e-18
Cw38 Y a_277_47 2.222e-17
Cw39 Y a_27_47 5.404e-17
Cw40 a_277_47 a_27_47 7.374e-17
.ends sky130_fd_sc_hd__nand3_2

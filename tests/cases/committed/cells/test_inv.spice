* Extracted test inverter
.subckt test_inv A VGND VPWR Y
X0 Y A VGND VGND test_nmos w=0.65 l=0.15
X1 Y A VPWR VPWR test_pmos w=1 l=0.15
.ends

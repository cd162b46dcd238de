+ w=0.65 l=0.15
* continuation before any card
.subckt edge_cell A Y VGND VNB VPB VPWR
.ends

* the same subcircuit defined twice
.subckt edge_cell A Y VGND VNB VPB VPWR
.ends
.SUBCKT EDGE_CELL A Y VGND VNB VPB VPWR
.ends

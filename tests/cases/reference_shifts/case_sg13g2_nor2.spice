* NOR2 in the style of sg13g2_stdcell, with lengths in metres written in several ways
.subckt case_sg13g2_nor2 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=1.3e-07 ng=1 m=2
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12e-06 l=0.13u ng=1 m=1
Cw0 A B 5.647e-17
Cw1 Y net1 1.284e-17
.ends case_sg13g2_nor2

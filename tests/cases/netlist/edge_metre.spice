* Reader edge cases in SG13G2 form, lengths in metres
.SUBCKT edge_metre Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos
* a comment between a card and its continuation
+ w=740.00n l = 1.3e-07 ; trailing comment
+ m=2 $ another trailing comment
MP0 net$1 A VDD VDD SG13_LV_PMOS W=1.12U L=130N
XP1 Y B_shifted net$1 VDD sg13_lv_pmos w=0.00000112 l=0.13u m=1
VSH_XP1 B_shifted B DC 0
Cw0 A Y 5.6e-17
R0 Y VSS 1meg
.ENDS EDGE_METRE

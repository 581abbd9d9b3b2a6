* three cells with the kit's pin order
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos
XP0 Y A VDD VDD sg13_lv_pmos
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 n A VSS VSS sg13_lv_nmos
XP0 n A VDD VDD sg13_lv_pmos
XN1 X n VSS VSS sg13_lv_nmos
XP1 X n VDD VDD sg13_lv_pmos
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos
.ends

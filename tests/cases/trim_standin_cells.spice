* stand-in standard cells with the kit's pin order
.subckt sg13g2_buf_4 X A VDD VSS
bx X VSS v = v(A)
.ends sg13g2_buf_4
.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v = v(VDD) - v(A)
.ends sg13g2_inv_1

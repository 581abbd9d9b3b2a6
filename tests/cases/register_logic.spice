* converter with a small registered logic block, for the register check
xadc ck_sam en deoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late level3 level2 level1 level0
+ vdd 0 converter

.subckt converter ck_sam en deoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late
+ level3 level2 level1 level0 vdd vss
xcontrol ck_sam en deoc result9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ late level3 level2 level1 level0 vdd vss control
xbuffer9 dout9 result9 vdd vss sg13g2_buf_1
cdout9 dout9 vss 5f
.ends converter

.subckt control ck_sam en deoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late
+ level3 level2 level1 level0 vdd vss
* results
X1 dout9 ck_sam bit9 en vdd vss sg13g2_dfrbpq_1
X2 dout8 ck_sam bit8 en vdd vss sg13g2_dfrbpq_1
X3 dout7 ck_sam bit7 en vdd vss sg13g2_dfrbpq_1
X4 dout6 ck_sam bit6 en vdd vss sg13g2_dfrbpq_1
X5 dout5 ck_sam bit5 en vdd vss sg13g2_dfrbpq_1
X6 dout4 ck_sam bit4 en vdd vss sg13g2_dfrbpq_1
X7 dout3 ck_sam bit3 en vdd vss sg13g2_dfrbpq_1
X8 dout2 ck_sam bit2 en vdd vss sg13g2_dfrbpq_1
X9 dout1 ck_sam bit1 en vdd vss sg13g2_dfrbpq_1
X10 dout0 ck_sam bit0 en vdd vss sg13g2_dfrbpq_1
X11 late ck_sam missed en vdd vss sg13g2_dfrbpq_1
* level loop
X12 deoc_sampled ck_sam deoc en vdd vss sg13g2_dfrbpq_1
X13 level3 ck_level up3 en vdd vss sg13g2_dfrbpq_1
X14 level2 ck_level up2 en vdd vss sg13g2_dfrbpq_1
X15 level1_b ck_level down1 en vdd vss sg13g2_dfrbpq_1
X16 level1 level1_b vdd vss sg13g2_inv_1
X17 level0_b open_17_q_n ck_level down0 en vdd vss sg13g2_dfrbp_1
X18 level0_a level0_b vdd vss sg13g2_inv_1
X19 level0 level0_a vdd vss sg13g2_buf_1
X20 ck_level ck_sam vdd vss sg13g2_buf_1
X21 flag flag_b ck_sam next_flag en vdd vss sg13g2_dfrbp_1
X22 next_flag flag_b deoc_sampled vdd vss sg13g2_nand2_1
* enable
X23 ck_sam_b ck_sam vdd vss sg13g2_inv_1
X24 enabled ck_sam_b en en vdd vss sg13g2_dfrbpq_1
.ends control

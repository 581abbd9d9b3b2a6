* Registers of sar_control in d_cosim

* The registers clocked by ck_sam (en register, output register, level loop) run as their RTL in
* d_cosim. The deck defines the models sar_registers_logic, sar_registers_in and sar_registers_out with
* the Liberty's clock-to-output delay and transition at its corner, and the pin capacitances below.
.subckt sar_registers ck_sam ck_update en high9 high8 high7 high6 high5 high4 high3 high2 high1 high0
+ eoc deoc enabled dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late level3 level2 level1 level0
+ vdd vss

* Sense the inputs at half supply
ainputs [ck_sam ck_update en high9 high8 high7 high6 high5 high4 high3 high2 high1 high0 eoc deoc]
+ [d_ck_sam d_ck_update d_en d_high9 d_high8 d_high7 d_high6 d_high5 d_high4 d_high3 d_high2 d_high1 d_high0
+ d_eoc d_deoc] sar_registers_in

* Run the RTL
aregisters [d_ck_sam d_ck_update d_en d_high9 d_high8 d_high7 d_high6 d_high5 d_high4 d_high3 d_high2 d_high1
+ d_high0 d_eoc d_deoc]
+ [d_enabled d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_late
+ d_level3 d_level2 d_level1 d_level0] null sar_registers_logic

* Drive the outputs
aoutputs [d_enabled d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_late
+ d_level3 d_level2 d_level1 d_level0]
+ [enabled dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late level3 level2 level1 level0]
+ sar_registers_out

* Load the inputs as the 24 flip-flops would
* ck_sam clocks 13 of them, ck_update 11, en resets 12, and each other input reaches one data pin.
cclock_sam ck_sam vss {13*register_clock_cap}
cclock_update ck_update vss {11*register_clock_cap}
creset en vss {12*register_reset_cap}
chigh9 high9 vss {register_data_cap}
chigh8 high8 vss {register_data_cap}
chigh7 high7 vss {register_data_cap}
chigh6 high6 vss {register_data_cap}
chigh5 high5 vss {register_data_cap}
chigh4 high4 vss {register_data_cap}
chigh3 high3 vss {register_data_cap}
chigh2 high2 vss {register_data_cap}
chigh1 high1 vss {register_data_cap}
chigh0 high0 vss {register_data_cap}
ceoc eoc vss {register_data_cap}
cdeoc deoc vss {register_data_cap}

.ends sar_registers

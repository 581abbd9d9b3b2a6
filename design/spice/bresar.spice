* bresar macro

* Analog part, with the level code as inputs
.subckt bresar_analog vinp vinn vref trim4 trim3 trim2 trim1 trim0 level3 level2 level1 level0
+ track cmp_clk settle_go dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ cmd_n_lo9 cmd_n_lo8 cmd_n_lo7 cmd_n_lo6 cmd_n_lo5 cmd_n_lo4 cmd_n_lo3 cmd_n_lo2 cmd_n_lo1
+ eoc cmp_p cmp_n held settle_done deoc vdd vss

* Sampling switches, both sense outputs on the hold detector
xswitch_p vinp topp track sense vdd vss bootstrap_switch
xswitch_n vinn topn track sense vdd vss bootstrap_switch
xhold sense track held vdd vss hold_detector

* C-DAC sides with their drivers
xdac_p topp cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1 vddb vssb vref vss cdac_side
xdac_n topn cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ cmd_n_lo9 cmd_n_lo8 cmd_n_lo7 cmd_n_lo6 cmd_n_lo5 cmd_n_lo4 cmd_n_lo3 cmd_n_lo2 cmd_n_lo1 vddb vssb vref vss cdac_side

* Driver rails
xdac_banks vddb vssb dac_fire level3 level2 level1 level0 vdd vss dac_banks

* DAC settle wait, a replica driver on the same rails
xreplica settle_go settle_done vddb vssb vref vdd vss settle_replica

* Comparator with its banks
xcomparator topp topn cmp_clk cmp_p cmp_n trim4 trim3 trim2 trim1 trim0 level3 level2 level1 level0 vdd vss comparator_core

* End-of-conversion delay
xdelay eoc deoc vdd vss delay_line

* Wire estimates
* Top plates run about 150 um from the arrays to the comparator and the switches.
cwire_topp topp vss 6f
cwire_topn topn vss 6f
* Comparator outputs and clock cross the logic block.
cwire_cmp_p cmp_p vss 3f
cwire_cmp_n cmp_n vss 3f
cwire_cmp_clk cmp_clk vss 3f
* Bank rails span the 36 drivers.
cwire_vddb vddb vss 20f
cwire_vssb vssb vss 20f
* The sense net joins the two switches through the detector placed between them.
cwire_sense sense vss 6f
* held and the replica's input and output cross to the logic block.
cwire_held held vss 3f
cwire_settle_go settle_go vss 5f
cwire_settle_done settle_done vss 5f

.ends bresar_analog

* Macro
.subckt bresar vinp vinn vref ck_sam en trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc late level3 level2 level1 level0 vdd vss

* Analog part
xanalog vinp vinn vref trim4 trim3 trim2 trim1 trim0 level3 level2 level1 level0
+ track cmp_clk settle_go dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ high9 high8 high7 high6 high5 high4 high3 high2 high1
+ eoc cmp_p cmp_n held settle_done deoc vdd vss bresar_analog

* Asynchronous sequencer, as transistors
xsequencer ck_sam enabled cmp_p cmp_n held settle_done cmp_clk settle_go track dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ high9 high8 high7 high6 high5 high4 high3 high2 high1 high0 eoc ck_update vdd vss sar_sequencer

* Registers clocked by ck_sam, as RTL
xregisters ck_sam ck_update en high9 high8 high7 high6 high5 high4 high3 high2 high1 high0 eoc deoc
+ enabled dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 late level3 level2 level1 level0
+ vdd vss sar_registers

.ends bresar

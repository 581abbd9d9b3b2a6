bresar device stress over real conversions
.include ../design/spice/bresar.spice
.include ../design/spice/cdac_side.spice
.include ../design/spice/dac_banks.spice
.include ../design/spice/comparator_core.spice

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1

* Top code and the middle trim code
vlevel level 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Clock and enable
* ck_sam is high for 30 ns of every 100 ns. en rises while ck_sam is high at 210 ns, so conversion 1
* (230 to 300 ns) samples at the end of the third track phase, the first in which the bootstrap pumps
* are up at ss_cold, and conversion 2 runs from 330 to 400 ns. The rising edges at 300 and 400 ns reset
* the DAC from the code of each conversion.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 29.9n 100n)
xclock ck_sam clock_source vdd 0 sg13g2_buf_4
venable enable_source 0 pwl(0 0 210n 0 210.2n {vdd})
xenable enabled enable_source vdd 0 sg13g2_buf_2

* Full-scale inputs of both signs behind 50 ohm a side
* Conversion 1 takes +0.9 V and conversion 2 -0.9 V. Each input is still held at the DAC reset that
* ends its conversion, as a DC input would be, and the step comes 3 ns after that edge.
vinput_p input_p 0 pwl(0 0.95 303n 0.95 304n 0.05)
rinput_p input_p vinp 50
vinput_n input_n 0 pwl(0 0.05 303n 0.05 304n 0.95)
rinput_n input_n vinn 50

* Analog part and the asynchronous sequencer, wired as in the macro
xanalog vinp vinn vref trim4 trim3 trim2 trim1 trim0 level level level level
+ track cmp_clk settle_go dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ high9 high8 high7 high6 high5 high4 high3 high2 high1
+ eoc cmp_p cmp_n held settle_done deoc vdd 0 bresar_analog
xsequencer ck_sam enabled cmp_p cmp_n held settle_done cmp_clk settle_go track dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ high9 high8 high7 high6 high5 high4 high3 high2 high1 high0 eoc ck_update vdd 0 sar_sequencer

* Register pins in place of the registers
* Each input carries the sg13g2_dfrbpq_1 pins that it drives in the macro (D 1.4 fF, CLK 2.8 fF):
* ck_sam clocks 13 registers and ck_update 11.
cregister_high9 high9 0 1.4f
cregister_high8 high8 0 1.4f
cregister_high7 high7 0 1.4f
cregister_high6 high6 0 1.4f
cregister_high5 high5 0 1.4f
cregister_high4 high4 0 1.4f
cregister_high3 high3 0 1.4f
cregister_high2 high2 0 1.4f
cregister_high1 high1 0 1.4f
cregister_high0 high0 0 1.4f
cregister_eoc eoc 0 1.4f
cregister_deoc deoc 0 1.4f
cregister_ck_update ck_update 0 31f
cregister_ck_sam ck_sam 0 36f

* Shunt every node with 1 Tohm: the top plates and the switch pumps float at DC
* Use the trapezoidal rule at the run's reltol of 1e-4. The peaks of the switch's clock edges last under
* 0.1 ns: at reltol 1e-3 both rules missed them by 30 to 50 mV, while the trapezoidal rule at 1e-4 came
* within 3 mV of Gear with 50 ps steps, above it, at 80% of Gear's CPU time at 1e-4. Steps of up to 1 ns
* between the edges moved no peak by more than 3 mV against 0.25 ns.
.options rshunt=1e12 method=trap

.control
set num_threads=1
save v(ck_sam)
tran 1n 410n
write stress.raw
rusage all
.endc

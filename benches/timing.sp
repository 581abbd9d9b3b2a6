bresar conversion time with the level held
.include ../design/spice/bresar.spice
.include ../design/spice/cdac_side.spice
.include ../design/spice/dac_banks.spice
.include ../design/spice/comparator_core.spice

* Stimulus codes
* Conversion 1 converts the fast code and conversion 2 the slow one. A decision takes longer the
* smaller its residue, and each DAC step leaves a residue of at least the step less the residue
* before it, so no two decisions in a row can both be small. Code 341 (0101010101) keeps every
* residue near a third of its bit's weight, from 171 LSB at the first decision to 0.37 LSB at the
* last, which gives the longest sum of logarithmic decision times of any code. Code 0 keeps every
* residue within 0.37 LSB of its bit's weight, which gives the shortest.
.param lsb={2*vref/1024}
.param fast=0 slow=341

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1

* Level code
vlevel0 level0 0 {level > 1.5 ? vdd : 0}
vlevel1 level1 0 {level > 2.5 ? vdd : 0}
vlevel2 level2 0 {level > 3.5 ? vdd : 0}
vlevel3 level3 0 {level > 4.5 ? vdd : 0}

* Clock and enable
* ck_sam is high for 30 ns of every 100 ns for four periods before en rises, because the bootstrap
* pumps need them to reach their level. It then stays low for 120 ns in each of the two conversions,
* from 530 ns and from 680 ns, so a conversion longer than the 70 ns window still ends and is timed.
vclock clock_source 0 pwl
+ 0 0 0.1n {vdd} 30n {vdd} 30.1n 0
+ 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0
+ 200n 0 200.1n {vdd} 230n {vdd} 230.1n 0
+ 300n 0 300.1n {vdd} 330n {vdd} 330.1n 0
+ 400n 0 400.1n {vdd} 430n {vdd} 430.1n 0
+ 500n 0 500.1n {vdd} 530n {vdd} 530.1n 0
+ 650n 0 650.1n {vdd} 680n {vdd} 680.1n 0
+ 800n 0 800.1n {vdd}
rclock clock_source ck_sam 50
venable enable_source 0 pwl(0 0 450n 0 450.2n {vdd})
renable enable_source en 50

* Trim at its middle code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Differential input behind 50 ohm a side
vinput_p input_p 0 pwl
+ 0 {0.5+(fast-511.63)*lsb/2}
+ 650.5n {0.5+(fast-511.63)*lsb/2} 651.5n {0.5+(slow-511.63)*lsb/2}
rinput_p input_p vinp 50
vinput_n input_n 0 pwl
+ 0 {0.5-(fast-511.63)*lsb/2}
+ 650.5n {0.5-(fast-511.63)*lsb/2} 651.5n {0.5-(slow-511.63)*lsb/2}
rinput_n input_n vinn 50

* Analog part on the level sources
xadc vinp vinn vref trim4 trim3 trim2 trim1 trim0 level3 level2 level1 level0
+ track cmp_clk settle_go dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ cmd_n_lo9 cmd_n_lo8 cmd_n_lo7 cmd_n_lo6 cmd_n_lo5 cmd_n_lo4 cmd_n_lo3 cmd_n_lo2 cmd_n_lo1
+ eoc cmp_p cmp_n held settle_done deoc vdd 0 bresar_analog

* Sequencer, its own level code left on loads
xcontrol ck_sam en cmp_p cmp_n deoc held settle_done cmp_clk settle_go track dac_fire
+ cmd_p_hi9 cmd_p_hi8 cmd_p_hi7 cmd_p_hi6 cmd_p_hi5 cmd_p_hi4 cmd_p_hi3 cmd_p_hi2 cmd_p_hi1
+ cmd_p_lo9 cmd_p_lo8 cmd_p_lo7 cmd_p_lo6 cmd_p_lo5 cmd_p_lo4 cmd_p_lo3 cmd_p_lo2 cmd_p_lo1
+ cmd_n_hi9 cmd_n_hi8 cmd_n_hi7 cmd_n_hi6 cmd_n_hi5 cmd_n_hi4 cmd_n_hi3 cmd_n_hi2 cmd_n_hi1
+ cmd_n_lo9 cmd_n_lo8 cmd_n_lo7 cmd_n_lo6 cmd_n_lo5 cmd_n_lo4 cmd_n_lo3 cmd_n_lo2 cmd_n_lo1
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc late loop3 loop2 loop1 loop0 vdd 0 sar_control

* Output loads
cload_dout9 dout9 0 5f
cload_dout8 dout8 0 5f
cload_dout7 dout7 0 5f
cload_dout6 dout6 0 5f
cload_dout5 dout5 0 5f
cload_dout4 dout4 0 5f
cload_dout3 dout3 0 5f
cload_dout2 dout2 0 5f
cload_dout1 dout1 0 5f
cload_dout0 dout0 0 5f
cload_eoc eoc 0 5f
cload_late late 0 5f
cload_loop3 loop3 0 5f
cload_loop2 loop2 0 5f
cload_loop1 loop1 0 5f
cload_loop0 loop0 0 5f

* Shunt every node with 1 Tohm: the top plates and the switch pumps float at DC, and the operating
* point fails without a path to ground. Run at reltol 1e-3 with the step limited to 0.1 ns, as the
* whole-converter bench does, because longer steps upset a flip-flop at this reltol. The register
* check fails any run in which a register still changes away from its clock edge.
.options rshunt=1e12 reltol=1e-3

.control
set num_threads=1
save v(ck_sam) v(en) v(held) v(cmp_p) v(cmp_n) v(eoc) v(deoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* Print at 0.5 ns and limit the step to 0.1 ns
tran 0.5n 810n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata timing_wave.txt v(ck_sam) v(en) v(held) v(cmp_p) v(cmp_n) v(eoc) v(deoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage all
.endc

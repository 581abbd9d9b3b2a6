bresar first comparison on a fast ramp
.include ../design/spice/bresar.spice
.include ../design/spice/cdac_side.spice
.include ../design/spice/dac_banks.spice
.include ../design/spice/comparator_core.spice
.include ../design/spice/sar_registers.spice

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1

* Clock and enable, as in the whole-converter bench: conversion 1 samples at the falling edge at 530 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 29.9n 100n)
rclock clock_source ck_sam 50
venable enable_source 0 pwl(0 0 450n 0 450.2n {vdd})
renable enable_source en 50

* Trim at its middle code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Differential ramp of 0.1 V/ns through mid-scale at 531.5 ns, within the switches' turn-off: a plate
* that still tracked while the comparator decides would move about 50 LSB a nanosecond
vinput_p input_p 0 pwl(0 0.35 528n 0.35 534n 0.65)
rinput_p input_p vinp 50
vinput_n input_n 0 pwl(0 0.65 528n 0.65 534n 0.35)
rinput_n input_n vinn 50

* Converter
xadc vinp vinn vref ck_sam en trim4 trim3 trim2 trim1 trim0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc late level3 level2 level1 level0 vdd 0 bresar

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
cload_level3 level3 0 5f
cload_level2 level2 0 5f
cload_level1 level1 0 5f
cload_level0 level0 0 5f

* Settings of the whole-converter bench
.options rshunt=1e12 reltol=1e-3

.control
set num_threads=1
* Keep trtol at 7: the d_cosim registers would otherwise lower it to 1 for the whole circuit
set xtrtol=7
save v(ck_sam) v(xadc.cmp_clk) v(xadc.cmp_p) v(xadc.cmp_n) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* Run through conversion 1 and the rising edge that registers its code
tran 0.1n 606n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata first_wave.txt v(ck_sam) v(xadc.cmp_clk) v(xadc.cmp_p) v(xadc.cmp_n) v(xadc.xanalog.topp) v(xadc.xanalog.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage all
.endc

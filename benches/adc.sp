bresar whole converter at one corner
.include ../design/spice/bresar.spice
.include ../design/spice/cdac_side.spice
.include ../design/spice/dac_banks.spice
.include ../design/spice/comparator_core.spice
.include ../design/spice/sar_registers.spice

* Stimulus codes
* Each conversion samples an input 0.37 LSB above the lower transition of its code. Conversions 21 to 32
* give every output bit both values and sit within 1 LSB of the half, quarter and three-quarter scale
* decisions, so a dead DAC bit or a poorly settled large step shows as a code error.
.param lsb={2*vref/1024}
.param code1=596 code2=427 code3=986 code4=37 code5=853 code6=170 code7=682 code8=341
.param code9=768 code10=255 code11=512 code12=511 code13=1022 code14=1 code15=930 code16=93
.param code17=93 code18=930 code19=1 code20=1022 code21=511 code22=512 code23=255 code24=768
.param code25=341 code26=682 code27=170 code28=853 code29=37 code30=986 code31=427 code32=596

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1

* Clock and enable
* ck_sam is high for 30 ns of every 100 ns. The clock runs for four periods before en rises, because
* the bootstrap pumps need them to reach their level. en rises while ck_sam is low, so conversion 1
* runs from 530 ns to 600 ns and conversion n ends at the rising edge at (n + 5) * 100 ns.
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

* Differential input behind 50 ohm a side
vinput_p input_p 0 pwl
+ 0 {0.5+(code1-511.63)*lsb/2}
+ 600.5n {0.5+(code1-511.63)*lsb/2} 601.5n {0.5+(code2-511.63)*lsb/2}
+ 700.5n {0.5+(code2-511.63)*lsb/2} 701.5n {0.5+(code3-511.63)*lsb/2}
+ 800.5n {0.5+(code3-511.63)*lsb/2} 801.5n {0.5+(code4-511.63)*lsb/2}
+ 900.5n {0.5+(code4-511.63)*lsb/2} 901.5n {0.5+(code5-511.63)*lsb/2}
+ 1000.5n {0.5+(code5-511.63)*lsb/2} 1001.5n {0.5+(code6-511.63)*lsb/2}
+ 1100.5n {0.5+(code6-511.63)*lsb/2} 1101.5n {0.5+(code7-511.63)*lsb/2}
+ 1200.5n {0.5+(code7-511.63)*lsb/2} 1201.5n {0.5+(code8-511.63)*lsb/2}
+ 1300.5n {0.5+(code8-511.63)*lsb/2} 1301.5n {0.5+(code9-511.63)*lsb/2}
+ 1400.5n {0.5+(code9-511.63)*lsb/2} 1401.5n {0.5+(code10-511.63)*lsb/2}
+ 1500.5n {0.5+(code10-511.63)*lsb/2} 1501.5n {0.5+(code11-511.63)*lsb/2}
+ 1600.5n {0.5+(code11-511.63)*lsb/2} 1601.5n {0.5+(code12-511.63)*lsb/2}
+ 1700.5n {0.5+(code12-511.63)*lsb/2} 1701.5n {0.5+(code13-511.63)*lsb/2}
+ 1800.5n {0.5+(code13-511.63)*lsb/2} 1801.5n {0.5+(code14-511.63)*lsb/2}
+ 1900.5n {0.5+(code14-511.63)*lsb/2} 1901.5n {0.5+(code15-511.63)*lsb/2}
+ 2000.5n {0.5+(code15-511.63)*lsb/2} 2001.5n {0.5+(code16-511.63)*lsb/2}
+ 2100.5n {0.5+(code16-511.63)*lsb/2} 2101.5n {0.5+(code17-511.63)*lsb/2}
+ 2200.5n {0.5+(code17-511.63)*lsb/2} 2201.5n {0.5+(code18-511.63)*lsb/2}
+ 2300.5n {0.5+(code18-511.63)*lsb/2} 2301.5n {0.5+(code19-511.63)*lsb/2}
+ 2400.5n {0.5+(code19-511.63)*lsb/2} 2401.5n {0.5+(code20-511.63)*lsb/2}
+ 2500.5n {0.5+(code20-511.63)*lsb/2} 2501.5n {0.5+(code21-511.63)*lsb/2}
+ 2600.5n {0.5+(code21-511.63)*lsb/2} 2601.5n {0.5+(code22-511.63)*lsb/2}
+ 2700.5n {0.5+(code22-511.63)*lsb/2} 2701.5n {0.5+(code23-511.63)*lsb/2}
+ 2800.5n {0.5+(code23-511.63)*lsb/2} 2801.5n {0.5+(code24-511.63)*lsb/2}
+ 2900.5n {0.5+(code24-511.63)*lsb/2} 2901.5n {0.5+(code25-511.63)*lsb/2}
+ 3000.5n {0.5+(code25-511.63)*lsb/2} 3001.5n {0.5+(code26-511.63)*lsb/2}
+ 3100.5n {0.5+(code26-511.63)*lsb/2} 3101.5n {0.5+(code27-511.63)*lsb/2}
+ 3200.5n {0.5+(code27-511.63)*lsb/2} 3201.5n {0.5+(code28-511.63)*lsb/2}
+ 3300.5n {0.5+(code28-511.63)*lsb/2} 3301.5n {0.5+(code29-511.63)*lsb/2}
+ 3400.5n {0.5+(code29-511.63)*lsb/2} 3401.5n {0.5+(code30-511.63)*lsb/2}
+ 3500.5n {0.5+(code30-511.63)*lsb/2} 3501.5n {0.5+(code31-511.63)*lsb/2}
+ 3600.5n {0.5+(code31-511.63)*lsb/2} 3601.5n {0.5+(code32-511.63)*lsb/2}
rinput_p input_p vinp 50
vinput_n input_n 0 pwl
+ 0 {0.5-(code1-511.63)*lsb/2}
+ 600.5n {0.5-(code1-511.63)*lsb/2} 601.5n {0.5-(code2-511.63)*lsb/2}
+ 700.5n {0.5-(code2-511.63)*lsb/2} 701.5n {0.5-(code3-511.63)*lsb/2}
+ 800.5n {0.5-(code3-511.63)*lsb/2} 801.5n {0.5-(code4-511.63)*lsb/2}
+ 900.5n {0.5-(code4-511.63)*lsb/2} 901.5n {0.5-(code5-511.63)*lsb/2}
+ 1000.5n {0.5-(code5-511.63)*lsb/2} 1001.5n {0.5-(code6-511.63)*lsb/2}
+ 1100.5n {0.5-(code6-511.63)*lsb/2} 1101.5n {0.5-(code7-511.63)*lsb/2}
+ 1200.5n {0.5-(code7-511.63)*lsb/2} 1201.5n {0.5-(code8-511.63)*lsb/2}
+ 1300.5n {0.5-(code8-511.63)*lsb/2} 1301.5n {0.5-(code9-511.63)*lsb/2}
+ 1400.5n {0.5-(code9-511.63)*lsb/2} 1401.5n {0.5-(code10-511.63)*lsb/2}
+ 1500.5n {0.5-(code10-511.63)*lsb/2} 1501.5n {0.5-(code11-511.63)*lsb/2}
+ 1600.5n {0.5-(code11-511.63)*lsb/2} 1601.5n {0.5-(code12-511.63)*lsb/2}
+ 1700.5n {0.5-(code12-511.63)*lsb/2} 1701.5n {0.5-(code13-511.63)*lsb/2}
+ 1800.5n {0.5-(code13-511.63)*lsb/2} 1801.5n {0.5-(code14-511.63)*lsb/2}
+ 1900.5n {0.5-(code14-511.63)*lsb/2} 1901.5n {0.5-(code15-511.63)*lsb/2}
+ 2000.5n {0.5-(code15-511.63)*lsb/2} 2001.5n {0.5-(code16-511.63)*lsb/2}
+ 2100.5n {0.5-(code16-511.63)*lsb/2} 2101.5n {0.5-(code17-511.63)*lsb/2}
+ 2200.5n {0.5-(code17-511.63)*lsb/2} 2201.5n {0.5-(code18-511.63)*lsb/2}
+ 2300.5n {0.5-(code18-511.63)*lsb/2} 2301.5n {0.5-(code19-511.63)*lsb/2}
+ 2400.5n {0.5-(code19-511.63)*lsb/2} 2401.5n {0.5-(code20-511.63)*lsb/2}
+ 2500.5n {0.5-(code20-511.63)*lsb/2} 2501.5n {0.5-(code21-511.63)*lsb/2}
+ 2600.5n {0.5-(code21-511.63)*lsb/2} 2601.5n {0.5-(code22-511.63)*lsb/2}
+ 2700.5n {0.5-(code22-511.63)*lsb/2} 2701.5n {0.5-(code23-511.63)*lsb/2}
+ 2800.5n {0.5-(code23-511.63)*lsb/2} 2801.5n {0.5-(code24-511.63)*lsb/2}
+ 2900.5n {0.5-(code24-511.63)*lsb/2} 2901.5n {0.5-(code25-511.63)*lsb/2}
+ 3000.5n {0.5-(code25-511.63)*lsb/2} 3001.5n {0.5-(code26-511.63)*lsb/2}
+ 3100.5n {0.5-(code26-511.63)*lsb/2} 3101.5n {0.5-(code27-511.63)*lsb/2}
+ 3200.5n {0.5-(code27-511.63)*lsb/2} 3201.5n {0.5-(code28-511.63)*lsb/2}
+ 3300.5n {0.5-(code28-511.63)*lsb/2} 3301.5n {0.5-(code29-511.63)*lsb/2}
+ 3400.5n {0.5-(code29-511.63)*lsb/2} 3401.5n {0.5-(code30-511.63)*lsb/2}
+ 3500.5n {0.5-(code30-511.63)*lsb/2} 3501.5n {0.5-(code31-511.63)*lsb/2}
+ 3600.5n {0.5-(code31-511.63)*lsb/2} 3601.5n {0.5-(code32-511.63)*lsb/2}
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

* Shunt every node with 1 Tohm: the top plates and the switch pumps float at DC, and the operating
* point fails without a path to ground. The added leakage is 1 pA per volt.
* Relax reltol to the SPICE default of 1e-3 for this run alone: at 1e-4 the 32 conversions take
* about twice the CPU time, and 1e-3 of the 0.5 V top plate is a quarter of an LSB. The charge
* check of the step control does not see standard-cell nodes of about 1 fF, and long steps upset
* latches at this reltol, so the step is limited below. The bench's latch check fails any run in which
* a decision latch changes without its set or reset. The trapezoidal rule took 19 to 30% fewer Newton
* iterations than Gear at the same step limit, and every corner and the moving input held with it.
.options rshunt=1e12 reltol=1e-3 method=trap

.control
set num_threads=1
* Keep trtol at 7: the d_cosim registers would otherwise lower it to 1 for the whole circuit
set xtrtol=7
save v(ck_sam) v(xadc.cmp_p) v(xadc.cmp_n) v(eoc) v(late) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(level3) v(level2) v(level1) v(level0) vsupply#branch
* Print at 0.5 ns and limit the step to 0.1 ns: on the d_cosim netlist a moving sine held at 0.1 ns at tt and
* ss_hot (make moving_input); on the all-transistor netlist a ramp stopped there on a rising ck_sam edge
tran 0.5n 3710n 0 0.1n
meas tran supply_avg avg vsupply#branch from=2500n to=3700n
set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt v(ck_sam) v(xadc.cmp_p) v(xadc.cmp_n) v(eoc) v(late) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(level3) v(level2) v(level1) v(level0)
rusage all
.endc

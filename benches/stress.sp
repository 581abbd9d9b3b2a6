bresar device stress at the top code
.include ../design/spice/comparator_core.spice
.include ../design/spice/dac_banks.spice
.include ../design/spice/cdac_side.spice

* Supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1

* Top code on both bank pairs
vlevel level 0 {vdd}

* Conversion window and commands
* The banks fire for 70 ns of every 100 ns. Every DAC command switches 10 ns into the window and
* returns at the end of it, so all 36 drivers load the rails at once. Every half of side p rises and
* every half of side n falls, so each top plate swings over the 0 to 1 V range of the converter.
* Halves of one side that move apart would drive the floating top plate about 0.7 V below ground,
* outside the range of the converter's top plates.
vwindow window_source 0 pulse(0 {vdd} 30n 100p 100p 69.9n 100n)
xwindow fire window_source vdd 0 sg13g2_buf_2
vcommand command_source 0 pulse(0 {vdd} 40n 100p 100p 59.9n 100n)
xcommand_lo cmd_lo command_source vdd 0 sg13g2_buf_8
xcommand_hi cmd_hi command_source vdd 0 sg13g2_inv_8

* Comparator clock and input
* Ten comparisons in each window, with the input sign flipping each period so both outputs switch.
vclock clock_source 0 pulse(0 {vdd} 32n 100p 100p 2.9n 6n 10)
xclock clk clock_source vdd 0 sg13g2_buf_2
vinput_p input_p 0 pulse({0.5-0.005} {0.5+0.005} 0 1n 1n 99n 200n)
rinput_p input_p inp 50
cinput_p inp 0 7.8p
vinput_n input_n 0 0.5
rinput_n input_n inn 50
cinput_n inn 0 7.8p

* Replica input
* The replica starts after each of the ten decisions and stops 3 ns later, as the sequencer drives it,
* and its first start falls on the DAC command edge at 40 ns.
vgo go_source 0 pulse(0 {vdd} 34n 100p 100p 2.9n 6n 10)
xgo settle_go go_source vdd 0 sg13g2_buf_2

* Circuit under stress
xcore inp inn clk outp outn vdd 0 0 0 0 level level level level vdd 0 comparator_core
xbanks vddb vssb fire level level level level vdd 0 dac_banks
xdac_p top_p cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo vddb vssb vref 0 cdac_side
xdac_n top_n cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi vddb vssb vref 0 cdac_side
xload_p load_p outp vdd 0 sg13g2_inv_1
xload_n load_n outn vdd 0 sg13g2_inv_1
xreplica settle_go settle_done vddb vssb vref vdd 0 settle_replica
xload_done load_done settle_done vdd 0 sg13g2_inv_1

* Top-plate parasitic, about one unit a side, each plate resting where its halves start
ctop_p top_p 0 15f
ctop_n top_n 0 15f
rtop_p top_p 0 100meg
rtop_n top_n vref 100meg

* Shunt every node with 1 Tohm so that the floating rails and top plates have an operating point
.options rshunt=1e12

.control
set num_threads=1
tran 0.1n 200n
write stress.raw
.endc

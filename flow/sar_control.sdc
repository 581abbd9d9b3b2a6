# sar_control constraints

# Sampling clock, high for 30 ns while tracking
create_clock -name ck_sam -period 100 -waveform {0 30} [get_ports ck_sam]

# Propagate the clock from the start, because the delay cells that make the
# level loop clock (ck_update) are part of it. A generated clock on ck_update
# would get a latency mixed from both corners in the flow's sessions.
set_propagated_clock [all_clocks]

# The sequencer reset is data to the bit latches, timed from the ck_sam edge
# that starts it: stop the clock at the reset gate
set_sense -type clock -stop_propagation -clocks [get_clocks ck_sam] [get_pins sequencer.reset_gate/Y]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ck_sam]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# Load the outputs with the gates they drive, estimated from the schematics
set_load 0.01 [all_outputs]
set_load 0.02 [get_ports {track dac_fire cmp_clk}]
set_load 0.12 [get_ports level*]

# Settle the analog controls 10 ns before the sampling edge. The analog
# blocks register none of them, so they get no hold check.
set_output_delay -max 10 -clock ck_sam -clock_fall \
  [get_ports {track dac_fire cmp_clk settle_go cmd_* eoc level*}]

# Give the reader of the result half a period, and hold it past the edge
set_output_delay -max 50 -clock ck_sam [get_ports {dout* late}]
set_output_delay -min 0 -clock ck_sam [get_ports {dout* late}]

# The loop registers take deoc_sampled on ck_update, the delayed copy of the
# same ck_sam edge: check setup against that edge, and hold against the edge
# before
set deoc_register [get_cells -of_objects [get_fanout -from [get_ports deoc] -endpoints_only -flat]]
set_multicycle_path -setup 0 -from $deoc_register

# en is asynchronous to ck_sam: bound its path to the registers and their
# resets, without a hold check
set_max_delay 2 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# deoc is sampled at any phase, since its phase is what the loop measures:
# keep its path short against Td, without a hold check
set_max_delay 1 -ignore_clock_latency -from [get_ports deoc]
set_false_path -hold -from [get_ports deoc]

# Self-timed loops of the sequencer, shown in ngspice and not by STA

# The comparator outputs set the bit latches and arm the next bit
set_false_path -from [get_ports {cmp_p cmp_n}]

# The replica stage ends each DAC settling wait and restarts the comparator clock
set_false_path -from [get_ports settle_done]

# The hold detector starts the first comparison once both sampling switches are off
set_false_path -from [get_ports held]

# Only the comparator sets a latch: cut each set input and the q to q_b arc,
# which leaves no loop, and keep the reset path from q_b to q
set_disable_timing -from A -to Y [get_cells *_latch.set_gate]
set_disable_timing -from A -to Y [get_cells *_latch.reset_gate]

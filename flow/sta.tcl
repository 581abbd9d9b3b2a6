# Routed timing at one Liberty corner

# The set latches and the bit sequencer close combinational loops, which the
# timer cuts at arcs of its own choosing, among them the reset path from q_b
# to q. The SDC cuts them where the comparator sets a latch, and dynamic loop
# breaking lets the timer pass its own cut points.
sta::set_dynamic_loop_breaking 1

# Load the routed design with the corner's Liberty alone
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc [file join [file dirname [info script]] sar_control.sdc]
read_spef $::env(SPEF)

# Report the worst paths, then the worst slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "timing done"

# Timing repair after the clock tree

# Keep the delay cells and clock drivers again
source [file join [file dirname [info script]] keep_cells.tcl]

# Read the constraints again over the built tree
read_sdc $::env(SAR_SDC)
estimate_parasitics -placement

# Repair at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose

# Clock tree nets

# Free the kept cells on ck_sam, so the tree builder can drive them from its
# buffers
unset_dont_touch [get_cells {sequencer.track_buffer sequencer.fire_inverter sequencer.settle_buffer *_delay.stage*}]

# The tree builder follows ck_sam through every gate, into the bit latches
# and the sequencer reset. Skip every net but those on register clock pins.
set clock_nets {}
foreach pin [all_registers -clock_pins] {
  lappend clock_nets [get_full_name [get_nets -of_objects $pin]]
}
set data_nets {}
foreach net [get_nets *] {
  if {[lsearch -exact $clock_nets [get_full_name $net]] < 0} {
    lappend data_nets [get_full_name $net]
  }
}
set_cts_config -skip_nets $data_nets

# Cells kept through every repair

# The RTL instantiates the delay cells for their delay and the clock drivers
# for the analog loads. Keep them, or buffer removal takes them out.
set kept_cells [get_cells {sequencer.track_buffer sequencer.fire_inverter sequencer.settle_buffer *_delay.stage*}]
set_dont_touch $kept_cells

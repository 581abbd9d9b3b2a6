hold detector against the sampling-switch gates

* supply and sampling clock through the sequencer's track buffer, 30 ns track in 100 ns
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 29.9n 100n)
xtrack track clock_source vdd 0 sg13g2_buf_4

* switch with 50 ohm source and the 7.8 pF top plate, 50 uA pulled through it late in the sixth track
.subckt switch_load source track sense vdd
rsource source input 50
xswitch input top track sense vdd 0 bootstrap_switch
ctop top 0 7.8p
itest top 0 pwl(0 0 560n 0 560.5n -50u 578.5n -50u 579n 0)
.ends

* place switches at both ends of the input range, their sense outputs wired to the detector
vlow low 0 0
vhigh high 0 1.0
xlow low track sense vdd switch_load
xhigh high track sense vdd switch_load
cwire_sense sense 0 6f
xdetector sense track held vdd 0 hold_detector
cwire_held held 0 3f
xload load held vdd 0 sg13g2_inv_1

* static copy, a sense device as in the switch with its gate swept
vsweep sweep 0 0
xsense static_sense sweep 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xstatic static_sense 0 static_held vdd 0 hold_detector

* shunt the pump nodes, which have no operating point of their own
.options rshunt=1e12

.control
set num_threads=1

* find the gate voltage below which held rises
dc vsweep 0 1.5 2m
let vhalf = v(vdd)[0] / 2
meas dc sense_trip when v(static_held)=$&vhalf fall=1
set trip = "$&sense_trip"
destroy all

* start from rest, because the pump nodes leave no clean operating point
tran 20p 700n uic
let vhalf = v(vdd)[0] / 2

* time held against the gates at the falling edge at 680 ns
meas tran held_rise trig v(track) val=$&vhalf td=675n fall=1 targ v(held) val=$&vhalf td=675n rise=1
meas tran off_low trig v(track) val=$&vhalf td=675n fall=1 targ v(xlow.xswitch.g) val=0.4 td=675n fall=1
meas tran off_high trig v(track) val=$&vhalf td=675n fall=1 targ v(xhigh.xswitch.g) val=1.4 td=675n fall=1
meas tran gate_at_held find v(xlow.xswitch.g) when v(held)=$&vhalf td=675n rise=1
meas tran held_fall trig v(track) val=$&vhalf td=645n rise=1 targ v(held) val=$&vhalf td=645n fall=1
let switch_off = off_low
if off_high > off_low
  let switch_off = off_high
end

* take the on-resistance with the sense devices on the gates, worse of 0 V and 1 V input
let drop_low = (v(xlow.top) - v(xlow.input)) / 50u
meas tran ron_low find drop_low at=578n
let drop_high = (v(xhigh.top) - v(xhigh.input)) / 50u
meas tran ron_high find drop_high at=578n
let ron_max_ohm = ron_low
if ron_high > ron_low
  let ron_max_ohm = ron_high
end

* find the largest voltage across a sense device, gate to source and gate to drain
let sense_max_v = vecmax(abs(v(xhigh.xswitch.g)))
let pair = vecmax(abs(v(xhigh.xswitch.g) - v(sense)))
let sense_max_v = (sense_max_v + pair + abs(sense_max_v - pair)) / 2

let held_rise_ns = 1e9 * held_rise
let switch_off_ns = 1e9 * switch_off
let held_margin_ns = held_rise_ns - switch_off_ns
let held_fall_ns = 1e9 * held_fall
echo "held_rise_ns = $&held_rise_ns"
echo "switch_off_ns = $&switch_off_ns"
echo "held_margin_ns = $&held_margin_ns"
echo "gate_at_held_v = $&gate_at_held"
echo "held_fall_ns = $&held_fall_ns"
echo "sense_trip_v = $trip"
echo "ron_max_ohm = $&ron_max_ohm"
echo "sense_max_v = $&sense_max_v"
.endc
.end

deoc register resolution
* vdd, offset (deoc source edge minus ck_sam source edge) and the kit come from the header

.param tclock=1n
.param edge=100p

* supply
vdd vdd 0 {vdd}

* drive ck_sam and deoc through standard cells
vck ck_source 0 pwl(0 0 {tclock} 0 {tclock+edge} {vdd})
vdeoc deoc_source 0 pwl(0 0 {tclock+offset} 0 {tclock+offset+edge} {vdd})
xck_driver ck_sam ck_source vdd 0 sg13g2_buf_4 $ ck_sam port driver, 13 clock pins
xdeoc_driver deoc deoc_source vdd 0 sg13g2_buf_1 $ weakest buffer, like the delay line output
cdeoc deoc 0 20f $ routing, sets a 100 to 200 ps edge

* clear the register before the edge
venabled enabled 0 pwl(0 0 0.3n 0 0.4n {vdd})

* register under test
xdeoc_register deoc_sampled ck_sam deoc enabled vdd 0 sg13g2_dfrbpq_1
xverdict verdict 0 deoc_sampled vdd 0 sg13g2_nor2b_1 $ the one gate that deoc_sampled drives
cverdict deoc_sampled 0 2f $ wire

* load the rest of ck_sam
* Give the other clock pins as capacitance, which keeps every bisection step short.
csam ck_sam 0 46f $ 12 pins of 2.8 fF and 13 fF of wire

* delay ck_sam to ck_update
xdelay1 node1 ck_sam vdd 0 sg13g2_dlygate4sd3_1
xdelay2 node2 node1 vdd 0 sg13g2_dlygate4sd3_1
xdelay3 node3 node2 vdd 0 sg13g2_dlygate4sd3_1
xdelay4 node4 node3 vdd 0 sg13g2_dlygate4sd3_1
xdelay5 node5 node4 vdd 0 sg13g2_dlygate4sd3_1
xdelay6 node6 node5 vdd 0 sg13g2_dlygate4sd3_1
xdelay7 node7 node6 vdd 0 sg13g2_dlygate4sd3_1
xdelay8 ck_update node7 vdd 0 sg13g2_dlygate4sd3_1
* load ck_update with the 11 level-update clock pins
cupdate ck_update 0 42f $ 11 pins of 2.8 fF (Liberty) and 1 fF of wire each

* Hold the step at 2 ps and the tolerances far below the usual, because the bisection
* resolves offsets of femtoseconds, which change the latch node by microvolts.
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
set num_threads=1
save vdd ck_sam deoc deoc_sampled ck_update
tran 1p 8n 0 2p
let vhalf = v(vdd)[0] / 2

* measure the edges at the pins
meas tran ck_at when v(ck_sam)=$&vhalf rise=1
meas tran deoc_at when v(deoc)=$&vhalf rise=1
meas tran deoc_10 when v(deoc)=$&vhalf*0.2 rise=1
meas tran deoc_90 when v(deoc)=$&vhalf*1.8 rise=1
meas tran update_at when v(ck_update)=$&vhalf rise=1
meas tran q_end find v(deoc_sampled) at=8n
let pin_offset = deoc_at - ck_at
let deoc_edge = deoc_90 - deoc_10
let update_delay = update_at - ck_at
echo "flop pin_offset = $&pin_offset"
echo "flop deoc_edge = $&deoc_edge"
echo "flop update_delay = $&update_delay"
echo "flop q_end = $&q_end"

* time Q only when it was captured
if q_end > vhalf
  meas tran q_at when v(deoc_sampled)=$&vhalf rise=1
  let clock_to_q = q_at - ck_at
  echo "flop clock_to_q = $&clock_to_q"
end
.endc
.end

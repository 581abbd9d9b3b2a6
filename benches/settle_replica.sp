replica settle stage in the decision loop
.include $ROOT/design/spice/dac_banks.spice
.include $ROOT/design/spice/cdac_side.spice
.include $ROOT/design/spice/comparator_core.spice

.param l0=0
.param l1=0
.param l2=0
.param l3=0
.param vid=10m

* supplies and level code
vdd vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1
vl0 lvl0 0 {l0*vdd}
vl1 lvl1 0 {l1*vdd}
vl2 lvl2 0 {l2*vdd}
vl3 lvl3 0 {l3*vdd}
vhigh high 0 {vdd}

* track for 30 ns, then fire the DAC banks as the sequencer does
vtrack track_source 0 pulse({vdd} 0 30n 100p 100p 69.9n 100n)
xtrack track track_source vdd 0 sg13g2_buf_4
xfire fire track vdd 0 sg13g2_inv_4
xbanks vddb vssb fire lvl3 lvl2 lvl1 lvl0 vdd 0 dac_banks

* comparator at trim code 16 on a fixed input, held on the C-DAC capacitance
vtrim4 trim4 0 {vdd}
vinput_p input_p 0 {0.5+vid/2}
vinput_n input_n 0 {0.5-vid/2}
rinput_p input_p inp 100k
rinput_n input_n inn 100k
cinput_p inp 0 7.8p
cinput_n inn 0 7.8p
xcomparator inp inn cmp_clk cmp_p cmp_n trim4 0 0 0 0 lvl3 lvl2 lvl1 lvl0 vdd 0 comparator_core

* decision loop through the sequencer's gates, which clock the comparator while settle_done is low
xready_b ready_b cmp_p cmp_n vdd 0 sg13g2_nor2_1
xready ready ready_b vdd 0 sg13g2_inv_1
xgo settle_go ready vdd 0 sg13g2_buf_2
xreplica settle_go settle_done vddb vssb vref vdd 0 settle_replica
xstop stop track 0 0 settle_done vdd 0 sg13g2_or4_1
xclock cmp_clk stop high vdd 0 sg13g2_nor2b_2

* load the comparator outputs and ready_b as the decision and taken latches do
xload_p1 load_p1 cmp_p high vdd 0 sg13g2_nand2_1
xload_p2 load_p2 cmp_p high vdd 0 sg13g2_nand2_1
xload_p3 load_p3 cmp_p high vdd 0 sg13g2_nand2_1
xload_p4 load_p4 cmp_p high vdd 0 sg13g2_nand2_1
xload_p5 load_p5 cmp_p high vdd 0 sg13g2_nand2_1
xload_p6 load_p6 cmp_p high vdd 0 sg13g2_nand2_1
xload_p7 load_p7 cmp_p high vdd 0 sg13g2_nand2_1
xload_p8 load_p8 cmp_p high vdd 0 sg13g2_nand2_1
xload_p9 load_p9 cmp_p high vdd 0 sg13g2_nand2_1
xload_p10 load_p10 cmp_p high vdd 0 sg13g2_nand2_1
xload_n1 load_n1 cmp_n high vdd 0 sg13g2_nand2_1
xload_n2 load_n2 cmp_n high vdd 0 sg13g2_nand2_1
xload_n3 load_n3 cmp_n high vdd 0 sg13g2_nand2_1
xload_n4 load_n4 cmp_n high vdd 0 sg13g2_nand2_1
xload_n5 load_n5 cmp_n high vdd 0 sg13g2_nand2_1
xload_n6 load_n6 cmp_n high vdd 0 sg13g2_nand2_1
xload_n7 load_n7 cmp_n high vdd 0 sg13g2_nand2_1
xload_n8 load_n8 cmp_n high vdd 0 sg13g2_nand2_1
xload_n9 load_n9 cmp_n high vdd 0 sg13g2_nand2_1
xload_n10 load_n10 cmp_n high vdd 0 sg13g2_nand2_1
xload_r1 load_r1 ready_b high vdd 0 sg13g2_nand2_1
xload_r2 load_r2 ready_b high vdd 0 sg13g2_nand2_1
xload_r3 load_r3 ready_b high vdd 0 sg13g2_nand2_1
xload_r4 load_r4 ready_b high vdd 0 sg13g2_nand2_1
xload_r5 load_r5 ready_b high vdd 0 sg13g2_nand2_1
xload_r6 load_r6 ready_b high vdd 0 sg13g2_nand2_1
xload_r7 load_r7 ready_b high vdd 0 sg13g2_nand2_1
xload_r8 load_r8 ready_b high vdd 0 sg13g2_nand2_1
xload_r9 load_r9 ready_b high vdd 0 sg13g2_nand2_1

* wire estimates as in the macro
cwire_cmp_p cmp_p 0 3f
cwire_cmp_n cmp_n 0 3f
cwire_cmp_clk cmp_clk 0 3f
cwire_go settle_go 0 5f
cwire_done settle_done 0 5f

* store the first decision in a register that switches bit 9, so the P hi half falls and the N lo half rises
vreset reset_b 0 pwl(0 0 28n 0 28.1n {vdd})
xdecide decide ready high reset_b vdd 0 sg13g2_dfrbpq_1
xcommand_hi command_hi decide vdd 0 sg13g2_inv_1
xcommand_lo command_lo command_hi vdd 0 sg13g2_inv_1
xdac_p top_p command_hi high high high high high high high high 0 0 0 0 0 0 0 0 0 vddb vssb vref 0 cdac_side
xdac_n top_n high high high high high high high high high command_lo 0 0 0 0 0 0 0 0 vddb vssb vref 0 cdac_side

* start the top plates at mid-scale, with the switch and comparator parasitic
vmid mid 0 0.5
rtop_p top_p mid 100meg
rtop_n top_n mid 100meg
ctop_p top_p 0 20f
ctop_n top_n 0 20f

* shunt the floating rails and top plates so that the operating point converges
.options rshunt=1e12

.control
set num_threads=1
save cmp_clk cmp_p cmp_n settle_go settle_done top_p top_n vddb vssb vdd vref xreplica.sp xreplica.drive xreplica.sm xreplica.ramp xreplica.done_b

foreach level 1 5
  let b0 = $level gt 1
  let b1 = $level gt 2
  let b2 = $level gt 3
  let b3 = $level gt 4
  alterparam l0 = $&b0
  alterparam l1 = $&b1
  alterparam l2 = $&b2
  alterparam l3 = $&b3
  reset
  tran 20p 98n
  let vhalf = v(vdd)[0] / 2
  let compared = (v(cmp_p) + v(cmp_n) + abs(v(cmp_p) - v(cmp_n))) / 2

  * split the second decision cycle at every edge
  meas tran clock_up2 when v(cmp_clk)=$&vhalf rise=2
  meas tran clock_up3 when v(cmp_clk)=$&vhalf rise=3
  meas tran clock_up6 when v(cmp_clk)=$&vhalf rise=6
  meas tran decide trig v(cmp_clk) val=$&vhalf rise=2 targ compared val=$&vhalf rise=2
  meas tran go_up trig compared val=$&vhalf rise=2 targ v(settle_go) val=$&vhalf rise=2
  meas tran replica_up trig v(settle_go) val=$&vhalf rise=2 targ v(settle_done) val=$&vhalf rise=2
  meas tran clock_down trig v(settle_done) val=$&vhalf rise=2 targ v(cmp_clk) val=$&vhalf fall=2
  meas tran reset trig v(cmp_clk) val=$&vhalf fall=2 targ compared val=$&vhalf fall=2
  meas tran go_down trig compared val=$&vhalf fall=2 targ v(settle_go) val=$&vhalf fall=2
  meas tran replica_down trig v(settle_go) val=$&vhalf fall=2 targ v(settle_done) val=$&vhalf fall=2
  meas tran clock_again trig v(settle_done) val=$&vhalf fall=2 targ v(cmp_clk) val=$&vhalf rise=3
  let cycle = clock_up3 - clock_up2
  let mean_cycle = (clock_up6 - clock_up2) / 4
  let comparator = decide + reset
  let replica = replica_up + replica_down
  let logic = go_up + clock_down + go_down + clock_again
  let bank_share = (comparator + replica) / cycle

  * take the bit 9 error on the top plates when the second decision starts
  meas tran decided when compared=$&vhalf rise=1
  let lsb = 2 * v(vref_source)[0] / 1024
  let difference = v(top_p) - v(top_n)
  meas tran final find difference at=96n
  meas tran at_start find difference at=$&clock_up2
  let error_lsb = abs(at_start - final) / lsb
  let wait = clock_up2 - decided

  * time bit 9 settling to a quarter LSB from the decision
  let distance = abs(difference - final) / lsb
  meas tran settled when distance=0.25 fall=last
  let settle = settled - decided

  * take the span and its droop over the window
  meas tran vddb_start find v(vddb) at=$&clock_up2
  meas tran vddb_end find v(vddb) at=96n
  meas tran vssb_start find v(vssb) at=$&clock_up2
  meas tran vssb_end find v(vssb) at=96n
  let span_start = vddb_start - vssb_start
  let droop_mv = 1e3 * (span_start - (vddb_end - vssb_end))

  * find the largest voltage across any replica device
  let max_v = vecmax(abs(v(vddb) - v(settle_go)))
  let pair = vecmax(abs(v(vddb) - v(xreplica.sp)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(settle_go) - v(xreplica.sp)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.sp)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.drive) - v(xreplica.sp)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.drive)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.drive) - v(xreplica.sm)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(vref) - v(xreplica.sm)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.sm) - v(vssb)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(settle_go) - v(xreplica.sm)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(settle_go) - v(vssb)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.drive) - v(xreplica.ramp)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.drive) - v(vref)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.ramp) - v(vdd)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2
  let pair = vecmax(abs(v(xreplica.ramp) - v(xreplica.done_b)))
  let max_v = (max_v + pair + abs(max_v - pair)) / 2

  let replica_up_ns = 1e9 * replica_up
  let replica_down_ns = 1e9 * replica_down
  let cycle_ns = 1e9 * cycle
  let mean_cycle_ns = 1e9 * mean_cycle
  let comparator_ns = 1e9 * comparator
  let replica_ns = 1e9 * replica
  let logic_ns = 1e9 * logic
  let wait_ns = 1e9 * wait
  let decide_ns = 1e9 * decide
  let reset_ns = 1e9 * reset
  let go_up_ns = 1e9 * go_up
  let clock_down_ns = 1e9 * clock_down
  let go_down_ns = 1e9 * go_down
  let clock_again_ns = 1e9 * clock_again
  let settle_ns = 1e9 * settle
  echo "replica_rise_l{$level}_ns = $&replica_up_ns"
  echo "replica_fall_l{$level}_ns = $&replica_down_ns"
  echo "cycle_l{$level}_ns = $&cycle_ns"
  echo "mean_cycle_l{$level}_ns = $&mean_cycle_ns"
  echo "comparator_l{$level}_ns = $&comparator_ns"
  echo "decide_l{$level}_ns = $&decide_ns"
  echo "reset_l{$level}_ns = $&reset_ns"
  echo "replica_l{$level}_ns = $&replica_ns"
  echo "logic_l{$level}_ns = $&logic_ns"
  echo "output_to_go_rise_l{$level}_ns = $&go_up_ns"
  echo "done_to_clock_fall_l{$level}_ns = $&clock_down_ns"
  echo "output_to_go_fall_l{$level}_ns = $&go_down_ns"
  echo "done_to_clock_rise_l{$level}_ns = $&clock_again_ns"
  echo "bank_share_l{$level} = $&bank_share"
  echo "bit9_wait_l{$level}_ns = $&wait_ns"
  echo "bit9_settle_l{$level}_ns = $&settle_ns"
  echo "bit9_error_l{$level}_lsb = $&error_lsb"
  echo "span_l{$level}_v = $&span_start"
  echo "droop_l{$level}_mv = $&droop_mv"
  echo "replica_max_l{$level}_v = $&max_v"
  destroy all
end
.endc
.end

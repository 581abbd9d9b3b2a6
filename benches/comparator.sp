comparator decision time
.include $ROOT/design/spice/comparator_core.spice

.param vid=0
.param l0=1
.param l1=1
.param l2=0
.param l3=0

* supply and level code
vdd vdd 0 {vdd}
vl0 lvl0 0 {l0*vdd}
vl1 lvl1 0 {l1*vdd}
vl2 lvl2 0 {l2*vdd}
vl3 lvl3 0 {l3*vdd}

* trim at code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* inputs held on the C-DAC top plates
vinp srcp 0 {0.5+vid/2}
vinn srcn 0 {0.5-vid/2}
rinp srcp inp 100k
rinn srcn inn 100k
cdacp inp 0 7.8p
cdacn inn 0 7.8p

* clock with 100 ps edges through a standard-cell buffer
vck ck 0 pulse(0 {vdd} 0.3n 100p 100p 3n 6n)
xbuf clk ck vdd 0 sg13g2_buf_4

xdut inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd 0 comparator_core

* logic loads
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1

* Shunt every node with 10 Gohm: the trim capacitors behind open switches float at DC, and at ss,
* -40 C and 1.32 V the operating point otherwise fails
.options rshunt=1e10

.control
set num_threads=1
save clk outp outn vdd xdut.vddc xdut.vssc

foreach level 3 1 2 4 5
  let b0 = $level gt 1
  let b1 = $level gt 2
  let b2 = $level gt 3
  let b3 = $level gt 4
  alterparam l0 = $&b0
  alterparam l1 = $&b1
  alterparam l2 = $&b2
  alterparam l3 = $&b3

  * find the trip point by bisection, one comparison per step
  set lo = -0.06
  set hi = 0.06
  repeat 14
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam vid = $midv
    reset
    tran 10p 2.6n
    let last = length(v(outp)) - 1
    let d = v(outp)[last] - v(outn)[last]
    if d gt 0
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let trip = ($lo + $hi) / 2
  set tripv = "$&trip"

  * time the decision 1 mV above and below the trip point
  let vp = trip + 1m
  alterparam vid = $&vp
  reset
  tran 10p 2.6n
  let vhalf = v(vdd)[0] / 2
  let dec_pos = 2.3n
  meas tran dec_pos trig v(clk) val=$&vhalf rise=1 targ v(outp) val=$&vhalf rise=1
  set tpos = "$&dec_pos"
  * average span of the banked rails over the second half of a fast decision
  meas tran tclk when v(clk)=$&vhalf rise=1
  let span_from = tclk + 0.5n
  let span_to = tclk + 0.9n
  let span = v(xdut.vddc) - v(xdut.vssc)
  meas tran span_avg avg span from=$&span_from to=$&span_to
  set spannow = "$&span_avg"
  set halfsupply = "$&vhalf"
  destroy all
  let vn = $tripv - 1m
  alterparam vid = $&vn
  reset
  tran 10p 2.6n
  let vhalf = v(vdd)[0] / 2
  let dec_neg = 2.3n
  meas tran dec_neg trig v(clk) val=$&vhalf rise=1 targ v(outn) val=$&vhalf rise=1
  let decision = 1e9 * max(dec_neg, $tpos)
  if $level eq 1
    set level1 = "$&decision"
    set span1 = "$spannow"
  end
  if $level eq 2
    set level2 = "$&decision"
    set span2 = "$spannow"
  end
  if $level eq 3
    set level3 = "$&decision"
    set span3 = "$spannow"
    let trip_mv = 1e3 * $tripv
    echo "trip_l3_mv = $&trip_mv"
  end
  if $level eq 4
    set level4 = "$&decision"
    set span4 = "$spannow"
  end
  if $level eq 5
    set level5 = "$&decision"
    set span5 = "$spannow"
  end
  destroy all
end

echo "decision_l1_ns = $level1"
echo "decision_l2_ns = $level2"
echo "decision_l3_ns = $level3"
echo "decision_l4_ns = $level4"
echo "decision_l5_ns = $level5"
echo "decision_ns = $level3"
* Level 1 over level 5: the share of the loop's speed-up that the comparator banks give
let boost = $level1 / $level5
echo "boost_ratio = $&boost"
* Widening of the comparator's span from level 1 to level 5, in % of vdd
let widening = 50 * ($span5 - $span1) / $halfsupply
echo "span_widening_pct = $&widening"
.endc
.end

Bootstrapped switch on-resistance, turn-off and hv stress
.param vdd=1.2

* supply and sampling clock, 30 ns track in 100 ns
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 50n 100p 100p 29.9n 100n)

* switch with 50 ohm source, the 7.8 pF top plate and the hold detector on its sense output; 50 uA is pulled through the switch late in the sixth track
.subckt switch_load vs ck vdd
rs vs vi 50
xs vi top ck sense vdd 0 bootstrap_switch
xhold sense ck held vdd 0 hold_detector
ct top 0 7.8p
itest top 0 pwl(0 0 560n 0 560.5n -50u 578.5n -50u 579n 0)
.ends

* input levels over the range, and a full-scale sine
v0 v0 0 0
v5 v5 0 0.5
v1 v1 0 1.0
vfs vfs 0 sin(0.5 0.5 4.98meg)
xdc0 v0 ck vdd switch_load
xdc5 v5 ck vdd switch_load
xdc1 v1 ck vdd switch_load
xfs vfs ck vdd switch_load

.control
set num_threads=1
save all
* start from rest, because the pump nodes leave no clean operating point
tran 20p 690n uic

* on-resistance from the 50 uA drop at the end of the sixth track
let drop0 = (v(xdc0.top)-v(xdc0.vi))/50u
meas tran r0 find drop0 at=578n
let drop5 = (v(xdc5.top)-v(xdc5.vi))/50u
meas tran r5 find drop5 at=578n
let drop1 = (v(xdc1.top)-v(xdc1.vi))/50u
meas tran r1 find drop1 at=578n
let ron_max_ohm = r0
if r5 > ron_max_ohm
  let ron_max_ohm = r5
end
if r1 > ron_max_ohm
  let ron_max_ohm = r1
end
echo "ron_max_ohm = $&ron_max_ohm"

* turn-off: from ck falling to the gate within 0.4 V of the input, worse of 0 V and 1 V input
let vhalf = 0.5*vecmax(v(vdd))
meas tran toff0 trig v(ck) val=$&vhalf td=675n fall=1 targ v(xdc0.xs.g) val=0.4 td=675n fall=1
meas tran toff1 trig v(ck) val=$&vhalf td=675n fall=1 targ v(xdc1.xs.g) val=1.4 td=675n fall=1
let turnoff_ns = 1e9*toff0
if toff1 > toff0
  let turnoff_ns = 1e9*toff1
end
echo "turnoff_ns = $&turnoff_ns"

* largest voltage between two terminals of any hv device, 1 V input and full-scale sine
let hv_max_v = 0
let pair = vecmax(abs(v(xdc1.xs.cbot)-v(xdc1.xs.g)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.cbot)-v(xdc1.xs.n1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.cbot)-v(xdc1.xs.n2)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.cbot)-v(xdc1.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.cbot)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.cbot)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.ctop)-v(xdc1.xs.g)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.ctop)-v(xdc1.xs.p1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.ctop)-v(xdc1.xs.tp)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.ctop)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(xdc1.xs.mid)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(xdc1.xs.p1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(xdc1.top)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(xdc1.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.g)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.mid)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.mid)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.n1)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.n2)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.n2)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p1)-v(xdc1.xs.p2)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p1)-v(xdc1.xs.tp)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p1)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p1)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p1)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p2)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.p2)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.top)-v(xdc1.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.top)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.xs.tp)-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(vdd)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xdc1.vi)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(0-v(xdc1.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-v(xfs.xs.g)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-v(xfs.xs.n1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-v(xfs.xs.n2)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-v(xfs.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.cbot)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.ctop)-v(xfs.xs.g)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.ctop)-v(xfs.xs.p1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.ctop)-v(xfs.xs.tp)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.ctop)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(xfs.xs.mid)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(xfs.xs.p1)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(xfs.top)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(xfs.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.g)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.mid)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.mid)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.n1)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.n2)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.n2)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p1)-v(xfs.xs.p2)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p1)-v(xfs.xs.tp)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p1)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p1)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p1)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p2)-v(vdd)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.p2)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.top)-v(xfs.vi)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.top)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.xs.tp)-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(vdd)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(v(xfs.vi)-0))
if pair > hv_max_v
  let hv_max_v = pair
end
let pair = vecmax(abs(0-v(xfs.xs.x)))
if pair > hv_max_v
  let hv_max_v = pair
end
echo "hv_max_v = $&hv_max_v"
.endc
.end

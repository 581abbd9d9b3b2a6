C-DAC side top-plate parasitic, gain error and MSB settling
.include ../design/spice/cdac_side.spice
.include $ROOT/design/spice/comparator_core.spice

.param vdd=1.2 vref=1.0

* supplies, reference behind 1 ohm
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vssb vssb 0 0
vrefx vrefx 0 {vref}
rref vrefx vref 1

* bit commands: hi9 falls at 5 ns, lo9 rises at 15 ns, the other bits at 25 ns and 35 ns
vhi9 cmd_hi9 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vlo9 cmd_lo9 0 pwl(0 0 15n 0 15.1n {vdd})
vhi cmd_hi 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vlo cmd_lo 0 pwl(0 0 35n 0 35.1n {vdd})

* comparator in reset at trim code 16 and level 1, its other input held at the common mode
vcm cm 0 0.5
vclk clk_low 0 0
vhigh high 0 {vdd}

* side under test, switch held off, the comparator input and the macro's top-plate route
xside top cmd_hi9 cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi cmd_hi
+ cmd_lo9 cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo cmd_lo vddb vssb vref 0 cdac_side
xsw vin top off sense vdd 0 bootstrap_switch
xhold sense off held vdd 0 hold_detector
voff off 0 0
vin vin 0 0.5
xcmp top cm clk_low outp outn high 0 0 0 0 0 0 0 0 vdd 0 comparator_core
cwire top 0 6f

* capacitance probes: the same side with its top driven, and a bare array
vtopac topac 0 dc 0.5 ac 1
xsideac topac vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 vddb vssb vref 0 cdac_side
xswac vin topac off senseac vdd 0 bootstrap_switch
xholdac senseac off heldac vdd 0 hold_detector
xcmpac topac cm clk_low outpac outnac high 0 0 0 0 0 0 0 0 vdd 0 comparator_core
cwireac topac 0 6f
varray toparr 0 dc 0.5 ac 1
xarray toparr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* Shunt every node with 10 Gohm: the switch pumps and the top plates float at DC, and at ss,
* -40 C and 1.32 V the operating point otherwise fails
.options rshunt=1e10

.control
set num_threads=1

* measure capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_all = -imag(i(vtopac))/(2*pi*1e6)
let c_array = -imag(i(varray))/(2*pi*1e6)
let unit = c_array/511
let cpar = c_all - c_array
let cpar_ff = cpar*1e15
let unit_ff = unit*1e15
* Top-plate sampling gives a code of vin*(511u + C_par)/(vref*u) LSB against the ideal 512*vin/vref,
* so at 15/16 of full scale the error is (15/16)*(C_par - u)/u LSB.
let gain_error_lsb = (15/16)*(cpar - unit)/unit
echo "cpar_ff = $&cpar_ff"
echo "unit_ff = $&unit_ff"
echo "gain_error_lsb = $&gain_error_lsb"

* settle the MSB halves and the other bits
* start from rest, because the switch pump nodes leave no clean operating point
tran 10p 45n uic
let vr = v(vrefx)[0]
let lvl_10 = 0.1*vr
let lvl_2 = 0.02*vr
let lvl_90 = 0.9*vr
let lvl_98 = 0.98*vr
* Tau is taken from the exponential tail, between 10% and 2% of the step left,
* so the driver delay and slew do not count: tau = dt/ln(5).
meas tran t_hi_a when v(xside.hi9)=$&lvl_10 fall=1
meas tran t_hi_b when v(xside.hi9)=$&lvl_2 fall=1
meas tran t_lo_a when v(xside.lo9)=$&lvl_90 rise=1
meas tran t_lo_b when v(xside.lo9)=$&lvl_98 rise=1
let tau_fall = (t_hi_b - t_hi_a)/ln(5)
let tau_rise = (t_lo_b - t_lo_a)/ln(5)
let msb_tau_ns = 1e9*tau_fall
if tau_rise > tau_fall
  let msb_tau_ns = 1e9*tau_rise
end
echo "msb_tau_ns = $&msb_tau_ns"

* charge per conversion, both sides: every bit moves one hi half and one lo half
meas tran q_vddb integ i(vddb) from=4n to=45n
meas tran q_vssb integ i(vssb) from=4n to=45n
let q_vddb_pc = -q_vddb*1e12
let q_vssb_pc = q_vssb*1e12
echo "q_vddb_pc = $&q_vddb_pc"
echo "q_vssb_pc = $&q_vssb_pc"
.endc
.end

end-of-conversion delay
* eoc from a standard-cell gate with real edges, deoc into a register input
vdd vdd 0 {vdd}
veoc source 0 pulse(0 {vdd} 2n 100p 100p 40n 100n)
xdriver eoc source vdd 0 sg13g2_buf_1
xdut eoc deoc vdd 0 delay_line
xload loadq vdd deoc vdd vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1
tran 20p 100n
let vhalf = v(vdd)[0] / 2
meas tran rise_s trig v(eoc) val=$&vhalf rise=1 targ v(deoc) val=$&vhalf rise=1
meas tran fall_s trig v(eoc) val=$&vhalf fall=1 targ v(deoc) val=$&vhalf fall=1
let td = 1e9 * rise_s
let td_fall = 1e9 * fall_s
echo "td_ns = $&td"
echo "td_fall_ns = $&td_fall"
.endc
.end

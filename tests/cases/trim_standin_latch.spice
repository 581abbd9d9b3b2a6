* stand-in comparator latch
* Node x integrates the input and regenerates with time constant tau while clk is high, and is cleared
* while clk is low. The trim code lowers the offset by one step a code above 16.
.subckt standin_latch inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss
bcode code vss v = 16 * (v(trim4) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2)
+ + 2 * (v(trim1) > v(vdd) / 2) + (v(trim0) > v(vdd) / 2)
cx x vss 1p
bx vss x i = 1p / tau * (v(clk) > v(vdd) / 2 ? 2 * tanh(v(x)) - v(x)
+ + gain * (v(inp) - v(inn) + offset - step * (v(code) - 16)) : -10 * v(x))
boutp outp vss v = v(vdd) * 0.5 * (1 + tanh(20 * (v(x) - 1)))
boutn outn vss v = v(vdd) * 0.5 * (1 + tanh(20 * (-v(x) - 1)))
.ends standin_latch

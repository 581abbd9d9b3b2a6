* stand-in comparator core with the pins of comparator_core
.subckt comparator_core inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd vss
xlatch inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss standin_latch
.ends comparator_core

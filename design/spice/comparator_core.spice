* comparator core

.subckt comparator_core inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd vss

* comparator
xcomp inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vddc vssc vdd vss comparator

* One slice of about 5 pF per rail, so every 10 fC that a comparison draws moves the floating
* rail by 2 mV.
xboost vddc clk lvl3 lvl2 lvl1 lvl0 vdd vss booster
xsink vssc clk lvl3 lvl2 lvl1 lvl0 vdd vss sinker

* Rail make-up
* The slices are sized for a DAC rail, which carries about 180 fF of driver gates a slice. These
* capacitors give the comparator rails the same load, so both pairs reach the same span at each level.
xmakeup_vddc vddc vss cap_cmim w=10.2e-6 l=10.2e-6 m=1
xmakeup_vssc vssc vss cap_cmim w=11.2e-6 l=11.2e-6 m=1

.ends

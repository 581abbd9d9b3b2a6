* comparator core

.subckt comparator_core inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 lvl3 lvl2 lvl1 lvl0 vdd vss

* comparator
xcomp inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vddc vssc vdd vss comparator

* One slice per rail. Each slice holds 5 pF, so the charge that a comparison draws
* (about 60 fC from vssc, less from vddc) moves the floating rail by about 12 mV.
xboost vddc clk lvl3 lvl2 lvl1 lvl0 vdd vss booster
xsink vssc clk lvl3 lvl2 lvl1 lvl0 vdd vss sinker

.ends

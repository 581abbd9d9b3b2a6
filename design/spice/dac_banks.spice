* DAC driver banks

.subckt dac_banks vddb vssb fire lvl3 lvl2 lvl1 lvl0 vdd vss

* Three slices per rail (15 pF each rail). The 18 S-inverters that switch in one conversion
* draw about 0.33 pC from each rail at tt and level 1 and 0.40 pC at level 5, which droops a
* floating rail by 23 to 25 mV over the 70 ns window.
xboost1 vddb fire lvl3 lvl2 lvl1 lvl0 vdd vss booster
xboost2 vddb fire lvl3 lvl2 lvl1 lvl0 vdd vss booster
xboost3 vddb fire lvl3 lvl2 lvl1 lvl0 vdd vss booster
xsink1 vssb fire lvl3 lvl2 lvl1 lvl0 vdd vss sinker
xsink2 vssb fire lvl3 lvl2 lvl1 lvl0 vdd vss sinker
xsink3 vssb fire lvl3 lvl2 lvl1 lvl0 vdd vss sinker

.ends

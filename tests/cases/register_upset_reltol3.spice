* level-loop registers of the first-cut logic, for the recorded reltol 1e-3 upset
* The excerpt beside this file is the typical-corner adc run at reltol 1e-3 from 860 to 960 ns,
* thinned to the points where a column moved by more than 5 mV. That run did not save en, so its
* v(en) column is the deck's enable source, high from 450.2 ns.
xadc ck_sam en deoc vdd 0 converter

.subckt converter ck_sam en deoc vdd vss
xcontrol ck_sam en deoc vdd vss sar_control
.ends converter

.subckt sar_control ck_sam en deoc vdd vss
X28 count0 ck_sam net97 en vdd vss sg13g2_dfrbpq_1
X29 count1 ck_sam net99 en vdd vss sg13g2_dfrbpq_1
X30 flag ck_sam net84 en vdd vss sg13g2_dfrbpq_1
X47 deoc_sampled ck_sam deoc en vdd vss sg13g2_dfrbpq_1
X48 counted ck_sam enabled en vdd vss sg13g2_dfrbpq_1
.ends sar_control

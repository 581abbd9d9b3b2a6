Design notes
============

Each note records a failure met while building the first cut, its cause, and the fix or the reason that
it is still open.

Operating point of the whole converter
--------------------------------------

The first whole-converter run stopped at time zero with every node at NaN. The top plates of the C-DAC
and the charge-pump nodes of the bootstrapped switches connect only to capacitors and gates while the
switches are off, so the DC matrix is singular and gmin stepping, source stepping and the transient
operating point all fail. The adc deck now sets ``rshunt=1e12``, which gives every node 1 pA per volt to
ground. With it the operating point converges by source stepping.

Run time of the transistor netlist
----------------------------------

The first timing runs gave 80 to 120 s of CPU for each 100 ns conversion of the logic alone. Most of that
came from the bench, not the circuit: ngspice limits every step to the print step of ``tran``, so a
50 ps print step forced 2,000 steps a conversion. The adc deck uses a 0.5 ns print step and reads the
waveforms at the simulator's own time points. Model evaluation still takes about 90% of the CPU time,
so the transistor count of the logic and of the DAC banks sets the cost of every adc run.

Turn-off of the bootstrapped switch
-----------------------------------

The first switch took 5 ns to turn off, because the boost capacitor stayed connected to the switch gate
through its PMOS while the discharge path pulled the gate down. A weak PMOS from the pumped node now lifts
the gate of that PMOS at the hold edge, which gives 0.86 ns at tt, 1.13 ns at ss_cold and 1.47 ns at
ss_hot. The first cut started the first comparison two delay cells after the switch clock fell
(1.08 ns at tt), which is earlier than the switch turns off at both slow corners. Each switch now has an
hv sense device on its gate, and the two share one open-drain sense net into the hold detector, whose
output held starts the first comparison once both gates are off. The fast-ramp run that shows the first
decision taken on the held sample at ss_cold and ss_hot is not made yet.

Settling of the MSB half
------------------------

The rising MSB half settles with a time constant of 0.227 ns at tt against a budget of 0.2 ns. Its
current returns to vref through the other drivers, so a wider L-inverter PMOS gives little (0.33 to
0.27 ns for twice the width). The whole-converter run shows whether the DAC-settle delay covers it, and
the budget stays open.

Raw offset of the comparator
----------------------------

Forty mismatch seeds at tt gave a raw offset sigma of 7.1 mV at code 16 in the first cut, against a
budget of 4 mV. Shifting the threshold, mobility and length of each device one at a time and summing
the kit's draws predicted every seed within about 0.3 mV, and gave these shares:

.. list-table::
   :header-rows: 1

   * - Devices
     - First cut (mV)
     - Now (mV)
   * - latch reset pair on the integration nodes (MRP, MRN)
     - 3.41
     - 0.98
   * - latch PMOS pair (MLP, MLN)
     - 2.96
     - 0.50
   * - input pair (MINP, MINN)
     - 2.66
     - 2.66
   * - precharge devices
     - 0.1
     - 0.1

The reset pair went from 0.5 um to 2.4 um wide, so the latch releases at an integrator gain of about 8
instead of 5, and the latch PMOS went from 1.0/0.13 um to 4.2/0.18 um, because half of its share was the
kit's length mismatch. The input pair alone gives 3.76 mV once its length mismatch is counted, which
leaves 1.4 mV of the budget for every other device. Forty seeds now give 4.29 mV (3.03 mV over the
bench's eight samples), so the budget is still missed. The decision time at level 3 rose from 0.99 to
1.18 ns at ss_hot, and each further 0.1 mV would cost about 100 ps. The comparator now draws 675 fC a
decision from the supply at level 1 (387 fC before), and its booster rail vddc droops 81 mV during a
decision against 21 mV before.

Operating point of the trim deck
--------------------------------

At ss_cold and ss_hot seven of the eight trim samples failed with unresolved comparisons and NaN node
voltages. The trim capacitors behind open switches float at DC, so the operating point never converged
directly and ngspice fell back to a transient start, which sometimes diverged. The trim deck now shunts
every node with 10 Gohm, as the adc deck does with 1 Tohm. Every operating point then converges, and the
typical figures did not change.

First conversion after power-up
-------------------------------

With en rising 50 ns after the clock started, conversion 1 made only five decisions, the first one
29 ns after the sampling edge. The bootstrap pumps need about five clock periods to reach their level,
so the top plates had not tracked the input and the comparator saw a common mode far below 0.5 V. The
late first conversion then stepped the loop up once before it could step down. The adc bench now runs
the clock for four periods before en rises, as a user of the macro would. A pump that reaches its level
within one track phase is not built yet.

Device stress at the top code
-----------------------------

The stress bench at ff_cold (1.32 V, level 5) measured 1.528 V between the output of the S-inverter of
the smallest DAC driver and the sinker rail vssb, against the 1.5 V limit. The DAC booster rail peaks at
1.399 V and the sinker rail at -0.080 V, so the static span is already 12% of VDD, and the edge of the
S-inverter output overshoots the rails. The first bench wired the standard-cell drivers of the bench
with their pins swapped, which left the banks unfired and showed a false 1.36 V. The fix is in the note
on the overshoot of the DAC S-inverters below.

Level loop on transistors
-------------------------

In the first clean CI run the level loop on transistors stepped the wrong way. At tt every conversion
ended about 30 ns into the 70 ns window, yet the level went 3, 4, 3, 4, 5, 4, 3 (settle_conv 26), and at
ss_hot the loop fell to levels 1 and 2 while conversions were late. Two causes were found. The simulator
upset the deoc register (see the note on the flip-flop upset), and the loop counted one conversion of the
old level in each new block, because deoc reached the flag one edge after it was registered. The loop now
updates its block state and level on a copy of ck_sam three delay cells late, from registered signals
only, and holds a pair of levels after two reversals between them. In a typical transistor run to
1,759 ns with these fixes the level stepped 3, 2, 1 with every conversion in time, as it should.

Timestep failures at reltol 1e-3
--------------------------------

The adc runs at ss_cold and ff_cold stopped with "timestep too small" near the node ck_sam, about
24 to 30 ns into a conversion window, and so did a tt run with twice the DAC bank slices. With the step
limited to 0.1 ns, 1,250 ns copies of the first-cut deck at ss_cold and ff_cold ran through. The whole
converter with the replica and the hold detector then stopped at tt with "timestep too small" near node
vref, 29 ns into conversion 13 (code 1022, level 1) after eight decisions, as a run of the first cut at
reltol 1e-4 had done in the same conversion. The run averaged 7.4 Newton iterations a time point, against
3.1 in a short run of its first three conversions. A 1 nF decoupling capacitor on vref made no difference
in that short run. The same deck ran past the failure to 1,850 ns at reltol 1e-4 (3,617 CPU seconds), and
also at reltol 1e-3 with the replica's L-inverter fed from a separate ideal 1.0 V source, so the
replica's pull on vref in that conversion is the likely trigger. The fix is not built yet.

Replica settle stage and hold detector
--------------------------------------

The replica is a slow copy of the bit-9 driver: an S-inverter on the DAC bank rails, a two-high
L-inverter stack from vref, three c0 units and two inverters on vdd that make settle_done. Each added
unit lengthens the rising edge by about 0.52 ns at ss_cold and level 1. A stage fed from the bank rails
followed the level better (1.37 times from level 1 to 5) but sped up 3.4 times from ss_cold to ff_cold
against 2.5 times for bit 9, which left bit 9 2.2 LSB off at ff_cold, so the timed stage is fed from
vref and only its gate drive comes from the bank rails. Bit 9 then reaches a quarter LSB before the next
decision at every corner and level. The decision cycle is 3.9 ns at tt and 6.3 ns at ss_cold in a short
converter run, of which 70% runs on the comparator and the replica against the 80% planned. The rest is
the sequencer's gates: 0.70 ns on the falling edge of ready through the NOR2 that drives ten loads and
the buffer, and 0.47 ns through the OR4 and NOR2B to cmp_clk.

The hold detector sees an hv sense device on each switch gate through one shared open-drain net with a
weak pull-up. held rises 0.24 to 0.67 ns after the later switch is off (1.70 ns after track falls at
ss_cold, 2.15 ns at ss_hot) and falls 0.12 to 0.31 ns after track rises. The static trip of the sense
path is about 1.0 V, above the 0.7 V hv threshold, so held is late enough only because the pull-up is
slow. The sense device raises the worst on-resistance at ss_hot from 412.6 to 423.4 ohm.

Flip-flop upset at reltol 1e-3
------------------------------

In the typical adc run at reltol 1e-3 the deoc register of the level loop (an sg13g2_dfrbpq_1) fell at
904.4 ns, 4.3 ns after the rising ck_sam edge, while its clock held it. A 1,250 ns copy of the deck
showed the same upset. The step control of ngspice judges the truncation error on device charge with an
absolute floor of chgtol (1e-14 C), and a standard-cell node holds only about 1 fC, so that check never
limits the step on logic nodes and steps of up to 0.44 ns were taken across the edges of deoc. Three
settings were run on the same 1,250 ns deck at tt, each beside four other runs:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time (s)
     - Time points
     - Registers
   * - reltol 1e-3, step limit 0.5 ns
     - 565
     - 9,532
     - deoc register upset at 904.4 ns
   * - reltol 1e-3, step limit 0.1 ns
     - 757
     - 17,159
     - every register held
   * - reltol 1e-4, step limit 0.5 ns
     - 1,411
     - 28,311
     - every register held

Lowering chgtol to 1e-16 or 1e-17 at reltol 1e-3 took longer than the 0.1 ns step limit before it had
finished, and those runs were stopped. The adc bench therefore runs at reltol 1e-3 with a 0.1 ns step
limit, and its register check fails any run in which a register output changes more than 2 ns after
its clock edge. The recorded upset is kept as a test case of that check.

Overshoot of the DAC S-inverters
--------------------------------

At the top code the off device of each S-inverter sat across both DAC bank rails (1.478 V at 12% of
1.32 V), and the command edge pushed its output 14 to 80 mV past the rails, which gave 1.555 V at
ss_cold. The worst was bit 1, whose S-inverter was larger than the L-inverter that it drives. The
S-inverter is now cascoded (a PMOS cascode with its gate on vss and an NMOS cascode with its gate on
vref), so no device sees the whole bank span, and no L-inverter is narrower than that of bit 5. The
cascodes add 72 transistors to the adc run. The stress bench at 1.32 V and level 5 then gave 1.429 to
1.448 V over the five corners, with the worst device a driver cascode.

The first stress bench switched the hi halves of a side down while its lo halves went up, with a skew
between them, which drove the floating top plates to -0.7 V, outside the 0 to 1 V that the converter
ever makes. It then switched every half of side p up and every half of side n down, still all 36
drivers at once. With the first-cut cells that pattern gave 1.642 V at ss_cold against 1.555 V for the
old one. Both patterns have since given way to real conversions (Device stress over real conversions).

Bank weights and ratio
----------------------

The levels are weighted 0, 1, 2, 6 and 12% of VDD, so that the speed step from level 3 to level 5 is as
large as the 13% ceiling allows. Both sides of each bank ratio are cap_cmim (the boost units and the
reservoir), and the comparator rails carry a make-up capacitor so that they load like a DAC slice. The
top code measured 11.92 to 12.02% at the bcs, typical and wcs capacitor corners (tt devices, 1.32 V),
and the DAC rails droop 18 to 31 mV over the 70 ns window.

The comparator's booster rail lags its decision
-----------------------------------------------

A transient of the comparator bench at ss_cold, level 5, 1 mV input (run folder of the comparator
bench, rails vddc and vssc probed) shows the sinker rail at -43 mV half a nanosecond after the clock
edge and at -60 mV by the decision, while the booster rail first droops to 1.051 V under the first
stage's current and reaches 1.105 V only after the decision (the 67 mV that its 6% bank gives is
partly eaten by the same current). Over 0.5 to 0.9 ns after the clock edge the span widens by 7.5%
of VDD at ss_cold and 7.0% at ss_hot from level 1 to level 5, against the 12% static widening of the
weights, and decision time falls only from 1.25 to 0.96 ns (ss_cold) and 1.24 to 1.06 ns (ss_hot).
This is one cause of the missed T(1)/T(5) ratio in the timing sweep. The cure is a reservoir that holds
the first stage's charge with less droop, or a bank that fires ahead of the comparator clock; neither is
made yet. The comparator bench now prints this widening (span_widening_pct) and the project's row
comparator_span holds it at no less than 6%, half the static figure, which also catches a booster bank
driven from the wrong phase (4.8% at ss_hot with the planted fault).

CPU time of the whole-converter run
-----------------------------------

In the clean CI run of commit 0e66dfb each adc corner took 3,270 to 3,633 CPU seconds with eight runs
sharing the machine, against the 28 CPU-minutes a corner of the architecture's Simulation cost section.
Three settings were tried on a 910 ns copy of that run at typical (pump start-up and four conversions),
each beside four to six other simulations on this machine, so the times compare with one another and not
with the budget:

===================================  ==========  ====================================================
Setting                              CPU s       Outcome
===================================  ==========  ====================================================
Gear, reltol 1e-3, 0.1 ns steps      663         reference: codes 596, 427, 987, 36, registers held
Gear, reltol 1e-3, 0.2 ns steps      (stopped)   "timestep too small" at node vref at 848.7 ns
Trapezoidal, reltol 1e-3, 0.1 ns     558         same codes, registers held
Trapezoidal, reltol 2e-3, 0.1 ns     436         same codes, registers held
Trapezoidal, reltol 1e-3, 0.2 ns     378         same codes, registers held
===================================  ==========  ====================================================

The fastest setting did not hold on whole runs. With the trapezoidal rule and 0.2 ns steps the adc
bench stopped with "timestep too small" at node vref at 944 ns at tt and at 1,735 ns at ff_hot, and with
100 pF added on the vref pin it still stopped at 941 ns at ff_hot (signoff sim of the adc bench, all five
corners, 2026-12-24; the runs at the other corners were ended before they finished). The stop always
names vref, where the 1 ohm source meets the bottom plates that the L-inverters switch onto it. The adc
bench therefore keeps Gear with 0.1 ns steps, the setting under which the clean CI runs completed at every
corner, and the budget stays missed after these three attempts. CI took 59 minutes on this eight-core
machine with that setting, inside the 90 minutes that then apply.

Every MOS is evaluated at every time step, so the cost follows the device count. Of the 1,470 MOS of the
synthesised logic, 768 were its 24 flip-flops, which act once a conversion. The registers clocked by
ck_sam now run as their RTL in d_cosim behind bridges with the Liberty's delays, and the asynchronous
sequencer stays transistors (548 MOS, no flip-flop), so the converter holds 1,150 MOS. With Gear and 0.1
ns steps the five adc corners then took these CPU seconds in ngspice (signoff sim of the adc bench,
2026-12-25, five corners and two moving-input runs sharing this eight-core machine, tree of 46ea906 with
the one-device replica): tt 1,796, ss_cold 1,645, ss_hot 1,732, ff_cold 1,981 and ff_hot 1,897, against
3,270 to 3,633 s in the CI run of 0e66dfb, at 3.7 to 4.0 Newton iterations a point and about 50,000
points. The limit of 0.1 ns sets most of the points, but it is not what costs: on the moving input, 0.2
ns steps cut the points by a quarter and raised the iterations a point from 3.6 to 4.3, so the Newton
iterations fell only 8% (Runs outside CI, Moving input), and the adc run at ff_hot stopped with "timestep
too small" at 1,444 ns (signoff sim, 2026-12-25). The trapezoidal rule at 0.1 ns took 19 to 30% fewer Newton
iterations than Gear at every corner and on the moving input, with every latch held and the same levels,
and the adc bench now uses it. Its CPU seconds in ngspice at the five corners were tt 1,471, ss_cold
1,511, ss_hot 1,442, ff_cold 1,604 and ff_hot 1,497 (signoff sim of the adc bench, 2026-12-25, with the
two-high replica, beside seven other simulations). Against the Gear runs, made with the one-device
replica, a few codes moved by 1 LSB; at ff_cold conversion 30 (ideal 986, 0.37 LSB above its lower
transition) read 988 against 987 and the DC error rose from 1.08 to 1.92 LSB: with the gain error of about 1.2 LSB at the top of the range (pending, gain_error), that
input sits 0.4 LSB below the next transition, so the row there has little margin under either rule.

The rest of CI repeated work. The trim bench took 740 CPU seconds at ss_hot for its nine dies, because the
10 ps print step of each comparison also limited its step; with a 40 ps limit the nominal die's trip
points at ss_hot came out identical at 60% of the CPU time, and 100 ps moved two of them. The model's
characterisation ran at each corner in the adc bench's model step, in the model bench and in the noise
fault's model bench, and its sequencer deck simulated the whole synthesised logic with its flip-flops (93
s of the model bench's 175 CPU seconds at tt). That deck now simulates the asynchronous sequencer alone,
with the level that the loop's reset sets, the output registers' pins as the Liberty's capacitances and
the code read from the high outputs before the rising ck_sam edge; its delays at tt agree within 2 ps with
the earlier deck's, and eoc within 4 ps (0.265 against 0.269 ns), and the model bench at tt took 118 CPU seconds
(signoff sim of the model bench, 2026-12-25). The adc and model benches characterise the same netlists at
the same corner, so the first of them keeps the parameters in build/characterise under a digest of the
header, the netlist, the subcircuits that the decks include, the corner, the trim code and the
characterisation's own code, and the second takes them; a fault's copy of the project has its own.

The clean CI run of commit 89d8188, made under ``taskset -c 0,1`` on this machine as a two-core machine,
took 5,670 s wall and 10,836 CPU seconds, against 120 minutes and 12,000 s, and each adc corner 1,167 to
1,308 CPU seconds in ngspice (tt 1,258, ss_cold 1,308, ss_hot 1,167, ff_cold 1,307, ff_hot 1,238) against
25 CPU-minutes. The trapezoidal figures above, made beside seven other simulations, are 16 to 24% higher
than these, which ran two at a time.

Two ports on one net in the sequencer netlist
---------------------------------------------

The first whole-converter run with the registers in d_cosim converted every input to code 0 or 1 (DC
error 474 LSB at tt, signoff sim of the adc bench). The sequencer drove its high outputs and the
negative side's lo commands from the same latch outputs (``cmd_n_lo = high[9:1]``), so Yosys gave the
two ports one net. A SPICE subcircuit cannot join two of its ports inside, and the converter wrote the
net under the first port's name and left high9 to high1 unconnected, so the output register saw only
high0. The sequencer now has no cmd_n_lo port: the macro wires the negative side's lo commands to the
high outputs, and sar_control, whose high outputs are internal, drives its cmd_n_lo ports from them.
scripts/json_to_spice.py now fails on two ports of one net, with a test.

d_cosim that cannot load
------------------------

With the compiled registers missing, ngspice printed "Unable to open input file", went on to the
transient and then waited for the simulator thread for ever instead of exiting, so a unit test of that
case hung for 13 minutes until it was stopped. The runner of the whole-converter decks now watches the
log while ngspice runs and stops it on the first line that shows d_cosim did not load, and the bench
fails with that line. Tests cover a missing compiled file and a missing simulator library.

Constraints of the split sequencer
----------------------------------

After the logic was split into sar_sequencer and sar_registers, the flow bench stopped in synthesis:
OpenROAD crashed (signal 11) in set_clock_sense, because ``get_pins reset_gate/Y`` found nothing once the
gate's name became ``sequencer.reset_gate``. The constraints and the flow's kept-cell lists now name the
sequencer's cells by their full names. The flow then ran with no violation, setup slack 0.80 ns and hold
slack 0.18 ns (signoff sim of the flow bench, 2026-12-24).

Floating stack node of the replica
----------------------------------

Cascoding the replica's S-inverter was not enough: with the replica in the stress bench and its input
toggling, the ff_cold run (1.32 V, level 5) measured 1.503 V across xreplica.xmpb, the upper of the two
PMOS in series that made the slow pull-up, between ramp and the node between the two devices. With both
devices off that node floats, and the gate edge of up to 1.48 V couples it above vref.

The first fix made each series pair one device of the pair's length (PMOS 0.3/0.315 um, NMOS 0.15/0.29
um), matched in delay at tt and ss_hot only. At ss_cold that device waited much less than the pair, so the
whole converter there ran each conversion about 2.7 ns shorter, level 3 came in time and the loop locked
on levels 2 and 3 instead of 4 and 5, which left a level gap of 1 against 2 (signoff sim of the adc bench
at ss_cold, 2026-12-25: eoc 58.5 to 59.6 ns after the sampling edge at level 3, against 61.2 to 62.6 ns
in the timing sweep). A long device is slowed less at -40 C than two short ones in series. The pull-up
and pull-down are now two high again (PMOS 0.33/0.13 um, NMOS 0.15/0.13 um), and a keeper on each stack
node (0.15/0.5 um, gate on ramp) ties the node to its rail while that side is off, so it cannot float.

The replica's rise and fall at level 3 and 5 in the characterisation's settle deck (bench rails from the
DAC banks, three c0 units; ngspice on the decks of the adc runs, 2026-12-25), in ns:

=================================  =============  =============  =============  =============
Stage                              ss_cold L3     ss_hot L3      ss_cold L5     ss_hot L5
=================================  =============  =============  =============  =============
two high, no cascode (first cut)   1.937 / 0.996  1.701 / 0.973  1.609 / 0.872  1.467 / 0.876
one long device, cascoded          1.599 / 0.998  1.713 / 1.047  1.381 / 0.911  1.511 / 0.971
two high with keepers, cascoded    1.837 / 1.090  1.646 / 1.072  1.539 / 0.961  1.430 / 0.971
=================================  =============  =============  =============  =============

The sum of rise and fall, which the loop waits on each step, is within 0.06 ns of the first cut's at both
slow corners and both levels. The stress run at ff_cold then gave 1.480 V, on the replica's PMOS cascode
xreplica.xmcp (signoff sim of the stress bench, 2026-12-25). In the CI run of 89d8188 the worst was
1.4994 V at ss_cold, on the replica's S-inverter NMOS xreplica.xmsn between its input settle_go and the
sinker rail, less than 1 mV inside the limit.

Operating point of the sequencer characterisation
-------------------------------------------------

In the adc run at ss_cold the model step stopped: the characterisation's sequencer deck (the synthesised
sar_control with the comparator, the DAC banks and the replica) found no operating point, with dynamic and
true gmin stepping and source stepping all failing, so every row of that corner went unmeasured (signoff
sim of the adc bench, 2026-12-25). With every node shunted by 1 Gohm instead of 1 Tohm the same deck
converges, and 1 nA per volt is far below the current of any gate in it.

Metastability of the deoc register
----------------------------------

At lock the deoc register samples deoc within a fraction of a nanosecond of its clock edge by design
(in a CI run at ss_hot eoc of the level-4 conversions came 58.3 to 58.7 ns after the sampling edge, which
with Td of 11.55 ns puts deoc within about 0.3 ns of the edge). In d_cosim the register resolves at once,
so its resolution time is estimated on transistors: ``make flop_resolution`` bisects the data edge of an
sg13g2_dfrbpq_1 against its clock to femtoseconds, fits clock-to-Q against the logarithm of the distance
from the balance point, and compares the time left until ck_update with the time constant tau.

With three delay cells between ck_sam and ck_update, the time to resolve was 1,283 ps at ss_hot, 10.9
tau. The worst case, an input at the balance point on every edge, then fails once in e^10.9 edges, about
every 5 ms at 10 MHz. ck_update now comes after eight delay cells (run of make flop_resolution,
2026-12-24):

=========================  =============  =============
Figure                     tt             ss_hot
=========================  =============  =============
tau                        56.7 ps        117.1 ps
window T0                  28.1 ps        39.5 ps
clock-to-Q                 181.6 ps       297.9 ps
setup (10% push-out)       142.6 ps       233.6 ps
ck_sam to ck_update        2,887 ps       4,445 ps
time to resolve            2,563 ps       3,914 ps
margin                     45.2 tau       33.4 tau
MTBF, input at balance     4.2e12 s       3.2e7 s
=========================  =============  =============

Even if every edge fell at the balance point, the register would stay unresolved at ck_update once a
year at ss_hot; with deoc spread over the observed 0.3 ns, only about T0/0.3 ns, an eighth of the edges,
come near enough to the balance point to enter, so the estimate is about eight years. A ninth cell would
meet ten years in the worst case as well. The update still ends more than 25 ns before the next sampling
edge. The model and the logic bench carry the eight cells.

Device stress over real conversions
-----------------------------------

The stress bench drove the comparator, the DAC drivers, the banks and the replica with a made-up pattern
and left out the sampling switches, so neither the switches nor the DAC reset that ends a conversion
were measured. It now runs bresar_analog with the sequencer on transistors through two full-scale
conversions (+0.9 V, then -0.9 V) at the top code and 1.32 V, each ended by the DAC reset at the next
rising ck_sam edge, and measures every sg13_lv device of the analog part. On the earlier cells it gave
1.517 V at tt, 1.538 V at ss_cold, 1.524 V at ss_hot, 1.516 V at ff_cold and 1.501 V at ff_hot (signoff
sim of the stress bench at 1.32 V, 2026-12-25), in three places:

- At the DAC reset the lo halves that were up fall in about 0.3 ns while the hi halves rise in about
  1.5 ns, so the top plate falls by 0.6 V, from 0.5 V to -0.09 V. Through its 16 c0 this kicked the
  resting lo5 plate to -0.27 V against 1.27 V on the gate of its L-inverter (1.538 V at ss_cold). Of the
  halves that rest at ground while bits 6 to 9 fall, bit 5 has the largest time constant, because the
  smaller bits carry the L-inverter of bit 5 on fewer units.
- The pump clock tp of both switches reached 1.530 V at ss_cold at the first hold edge after power-up.
  The jump of p1 couples through the gate of Mp1 into p2 and through Cp2 into tp while the small tp
  inverter (0.6 and 0.3 um) is still switching. In a deck of the switch alone the same edge gave about
  1.47 V once the pumps were up.
- The fast n2 edge lifted d1, the output of the first slow inverter (l = 0.5 um) of the switch's delay
  chain, 0.2 V above vdd through its gate-drain capacitance, to 1.528 V at ss_cold at every track edge.

The L-inverter NMOS of both bit-5 halves is now 1 um instead of 0.63 um, the tp inverter 2 and 1 um, and
a 2 um square cap_cmim (about 6 fF) loads d1. At ss_cold the kick on lo5 is then -0.19 V, tp peaks at
1.469 V and d1 at 1.393 V, and the delay of the switch's delay chain grows from 0.84 to 1.06 ns, which
only moves the pump's recharge at the start of tracking. The largest lv voltage is then 1.4895 V at tt,
1.4990 V at ss_cold, 1.4706 V at ss_hot, 1.4989 V at ff_cold and 1.4783 V at ff_hot (signoff sim of the
stress bench, 2026-12-25). At every corner but ff_hot it lies on the comparator's input pair, between an
integration node and the tail, which this change leaves as it was; at ff_hot it lies on the L-inverter
of bit 6. The switch's on-resistance is then at most 418.6 ohm (ss_hot) and its largest hv voltage 2.893
V (ff_cold), and the whole converter at ff_cold gives a DC error of 1.17 LSB (signoff sim of the switch
and adc benches, 2026-12-25).

A NAND of the pump clock with its inputs swapped, to keep its stack node from floating below ground
(1.498 V between hp and that node at ss_cold), was tried and dropped: the gate of the upper device then
takes hp's rising edge, and d4 rose to 2.0 V.

The peaks of the switch's clock edges last less than 0.1 ns. At reltol 1e-3 the trapezoidal rule and Gear
missed them by 30 to 50 mV, and at reltol 1e-4 the trapezoidal rule came within 3 mV of Gear with 50 ps
steps, above it, at about 80% of the CPU time of Gear with the same steps. The bench runs at reltol 1e-4
with the trapezoidal rule, checks every latch of the sequencer, and fails a run whose two codes are not
within 4 LSB of the ideal ones (973 and 50 against 972 and 51 at ss_cold).

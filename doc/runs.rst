Runs outside CI
===============

These runs take too long for CI or answer a question once. Each is a make target, and each result below
names the commit of the tree it ran on and the day.

First comparison on a fast ramp
-------------------------------

``make first_compare`` runs conversion 1 of the whole converter (transistors, the synthesised logic, the
settings of the adc bench) with a differential ramp of 0.1 V/ns through mid-scale at 531.5 ns, inside the
sampling switches' turn-off after the falling ck_sam edge at 530 ns. A top plate that still tracked while
the comparator decides would move about 50 LSB a nanosecond. The bench reports when the comparator clock
first rises after the sampling edge, how far the top-plate difference moves from then until an output
rises, whether the decision agrees with the sign of the held difference, and the code against the held
sample.

Run on commit 85f92f8, 2026-12-24:

=======  ==============  ================  ===========  =====  =======  =============
Corner   Clock after     Decision          Held         Drift  Agrees   Code, held
         sampling (ns)   (ns)              (mV)         (LSB)           code
=======  ==============  ================  ===========  =====  =======  =============
ss_cold  2.30            0.71              -215.9       0.43   yes      401, 401
ss_hot   2.68            0.85              -230.6       0.43   yes      393, 393
=======  ==============  ================  ===========  =====  =======  =============

The first decision is taken on the held sample at both slow corners. The held difference lies 0.2 V
below the ramp's zero because the plates lag the ramp by the tracking time constant (about 2 ns there).
The 0.43 LSB that the difference moves during the decision is the comparator's kickback on the held
plates.

Crossings of the ranges
-----------------------

``make crossings`` runs each block bench at four corners that the signed-off five do not hold:
slow and cold at 1.32 V (ss_cold_hv), fast and hot at 1.08 V (ff_hot_lv), slow and cold MOS with the
best-case resistors and capacitors (ss_cold_bcs), and fast and hot MOS with the worst-case ones
(ff_hot_wcs). Configuration benches/crossings.toml, run on commit 85f92f8 with the comparator and C-DAC
decks as in e563eb1, 2026-12-24.

=========================================  ==========  =========  ===========  ==========
Figure (limit)                             ss_cold_hv  ff_hot_lv  ss_cold_bcs  ff_hot_wcs
=========================================  ==========  =========  ===========  ==========
Decision time, level 3 (2 ns)              1.18        0.83       1.20         0.79
Span widening, level 1 to 5 (6%)           11.8        11.9       7.4          12.5
Switch on-resistance (450 ohm)             144         312        362          213
Largest hv device voltage (3.3 V)          3.01        2.55       2.41         2.98
Largest lv device voltage (1.5 V)          1.448       1.195      1.210        1.432
Gain error, 15 fF stand-in (1 LSB)         0.56        0.87       0.88         0.56
Held margin after switch off (ns)          0.31        0.36       0.55         0.25
Trimmed offset, level 1 and 5 (3 LSB)      0.20        0.52       0.27         0.48
Trim range (30 mV)                         41.5        63.5       34.9         72.8
Td (ns)                                    6.32        5.78       8.41         5.34
=========================================  ==========  =========  ===========  ==========

Every figure holds its limit at the crossings. Two decks did not run at first: the comparator and the
C-DAC benches stopped at ss_cold_hv with "timestep too small" in the operating point, because the trim
capacitors behind open switches and the switch pumps float at DC. Both decks now shunt every node with
10 Gohm, as the trim deck already did, and both then ran at ss_cold_hv (the figures above). The gain
error in this table still comes from the C-DAC bench's 15 fF comparator stand-in, which is now replaced
(see below).

Top-plate parasitic against the unit
------------------------------------

The C-DAC bench first loaded the top plate with a 15 fF stand-in for the comparator input. With the real
comparator (in reset, trim code 16, level 1) and the macro's 6 fF top-plate route, the parasitic is
31.5 fF at tt and 30.9 fF at ff_hot, and the gain error at 15/16 of full scale is 1.00 and 1.17 LSB,
against the 1 LSB budget of the architecture's C-DAC section (run of the C-DAC bench on commit e563eb1
with the deck of this commit, 2026-12-24). The characterisation of the model, which drives both plates
in opposite phase, gives 33.7 fF at tt. The cure is a larger unit (c0 about 15% larger, which moves the
switch's tracking time constant, the DAC settle and the bank sizing with it) or a smaller input pair;
neither is made, and the row stands in the pending list.

Moving input
------------

``make moving_input`` runs the adc bench's deck, with its step setting, on a near-Nyquist sine (31/64 of
the sampling rate, -0.5 dBFS, so the input moves by up to 15 LSB/ns through every edge) for twelve
conversions at typical and ss_hot, including the pump start-up. Each run fails on a simulator error, on a
latch of the sequencer that changes without its set or reset, and on d_cosim that does not load. It fits
the instant at which the held sample is taken and prints the largest code error at that instant. Runs of
2026-12-25, each beside six to nine other simulations on this eight-core machine, so their CPU times
compare only roughly:

==========================================  ======  =======  ===========  ==========  ========  ======
Setting and tree                            Corner  CPU (s)  Time points  Iterations  Delay     Error
                                                                          a point     (ns)      (LSB)
==========================================  ======  =======  ===========  ==========  ========  ======
Gear, 0.1 ns, 46ea906 (one-device replica)  tt      748      25,264       3.60        -1.6      1
Gear, 0.1 ns, 46ea906 (one-device replica)  ss_hot  708      22,093       3.69        -3.0      6
Gear, 0.2 ns, two-high replica              tt      774      19,404       4.31        -1.6      1
Gear, 0.2 ns, two-high replica              ss_hot  741      17,619       4.34        -3.05     6
Trapezoidal, 0.1 ns, two-high replica       tt      656      18,838       3.56        -1.6      1
Trapezoidal, 0.1 ns, two-high replica       ss_hot  669      18,206       3.63        -3.0      6
==========================================  ======  =======  ===========  ==========  ========  ======

Every run completed with every latch held and ten decisions in each conversion. A run at typical on an
earlier all-transistor netlist, with Gear and 0.1 ns steps, had stopped with "timestep too small" on the
rising ck_sam edge at 901 ns; with the registers in d_cosim the same setting carries the moving input
through every edge. At ss_hot the code error at the fitted instant alternates in sign from one conversion
to the next (-5 to +6 LSB) as the slope of the input does, and at typical it stays within 1 LSB; the run
checks the step setting, and comparing the transistors with the model on the same sampling instants is
not part of it.

Mismatch run
------------

``make mismatch_adc`` runs the whole converter at typical on two mismatch samples (seed 4) at trim code
16, searches the first sample's code on the model from the converter's offset, and runs both samples
again at that code. The trim bench's samples come from a different netlist, so a trim sample and a
whole-converter sample with the same seed need not be the same draw, and the code is found from the
converter's own run.

Run on commit 85f92f8 with seed 4, 2026-12-24 (samples 40001 and 40002 of signoff's draw, Gear with
0.1 ns steps as in that commit's adc bench):

========================================  =============  =============
Figure (conversions 21 to 32)             Sample 40001   Sample 40002
========================================  =============  =============
Offset at trim code 16 (LSB)              1.58           -0.42
DC error, offset removed (LSB)            0.58           1.42
Bits late                                 0              0
Level after lock                          1              1
Conversion from which the level holds     9              9
Supply current (uA)                       135.0          134.9
========================================  =============  =============

For sample 40001 the model search on an offset of -3.09 mV at code 16 with 3.47 mV steps keeps code 16,
because the offset is less than one step, so the run at code 16 is already the trimmed run and the
second pass of the target repeats it. Both samples lock at level 1 from conversion 9 with every bit in
time and a DC error within the 2 LSB of the specification. The model step of the bench did not run in
these runs (its scratch folder was not made, since mended).

bresar datasheet
================

bresar is a 10-bit, 10 MS/s asynchronous SAR ADC hard macro in IHP SG13G2 for the analog front end of a
microcontroller. The input is sampled on the top plates of a differential split-capacitor C-DAC by two
bootstrapped switches, and ten self-timed decisions of an integrator-based dynamic comparator steer the
bottom plates between the reference and ground. A loop holds the conversion just fast enough. It compares
a delayed end-of-conversion with the next sampling edge and steps a 5-level thermometer code every four
conversions. The code switches capacitor banks that lift a local VDD and pull a local VSS for the
comparator and the C-DAC switch drivers, so slow silicon gets a wider supply span and fast silicon runs
unboosted at level 1.

Block diagram
-------------

::

   vinp --[bootstrap_switch]--+-- topp --+            +--[booster]--[sinker]--+ comparator rails
                              | cdac P   |            |                       |
   vinn --[bootstrap_switch]--+-- topn --+--[comparator, 5-bit trim]-- cmp_p, cmp_n --+
                              | cdac N                                               |
     vref -- L-inverters -- dac_driver x36 <-- S-inverters on the DAC bank rails    |
                                     ^ DAC commands                                  v
   ck_sam, en ----------> sar_control (sequencer, level loop) --> dout[9:0], eoc, late, level[3:0]
                                     | eoc --[delay_line]-- deoc --> phase detector  |
                                     +-- level code --> comparator and DAC banks

Ports
-----

========================  =========  ==============================================================
Pin                       Direction  Description
========================  =========  ==============================================================
vinp, vinn                analog in  0 to 1.0 V each, 2 Vpp differential at 0.5 V common mode
vref                      supply     1.0 V reference for the C-DAC bottom plates
vdd, vss                  supply     1.08 to 1.32 V
ck_sam                    in         10 MHz sampling clock, high for 30 ns
en                        in         low holds the sequencer in reset and the level at 3
trim4 to trim0            in         comparator offset trim, offset binary, code 16 in the middle
dout9 to dout0            out        result, offset binary, registered at the rising ck_sam edge
eoc                       out        end of conversion
late                      out        high when the last conversion missed its deadline
level3 to level0          out        thermometer level code, 0000 for level 1 and 1111 for level 5
========================  =========  ==============================================================

Operating conditions
--------------------

=====================================  =======  =======  =======  ====
Parameter                              Minimum  Typical  Maximum  Unit
=====================================  =======  =======  =======  ====
Supply vdd                             1.08     1.2      1.32     V
Junction temperature                   -40      27       105      C
Reference vref                                  1.0               V
Input common mode                               0.5               V
Differential input                     -1.0              1.0      V
Sampling rate                                   10                MS/s
ck_sam high time                                30                ns
Source impedance of each input                  50                ohm
=====================================  =======  =======  =======  ====

Timing
------

ck_sam is high for 30 ns to track. Its falling edge samples the input, and the conversion window W is the
70 ns while ck_sam is low. The first comparison starts when a hold detector sees both sampling switches
off, and each following decision starts when a replica of the DAC driver on the bank rails has settled.
After the tenth decision eoc rises. The next rising ck_sam edge ends the conversion: it registers dout and
late, resets the DAC and aborts a conversion that is not finished, in which case late is high.

The delay line delays eoc by Td to make deoc, which the phase detector registers at each rising ck_sam
edge. A conversion whose deoc has not risen by the edge counts as slow. After four conversions at one
level the level steps up if any of them was slow and down if none was, saturating at levels 1 and 5, and
the new level applies from the next sampling edge. Once the loop has reversed twice between the same two
adjacent levels it holds that pair and alternates between them every four conversions, and it moves the
pair by one level when two blocks at one of its levels contradict it.

en low holds the sequencer in reset and the level at 3. The first falling ck_sam edge after en rises starts
conversion 1, whether en rose while ck_sam was high or low. The bootstrap pumps need about twelve ck_sam
periods to reach their level at the slow corners (Design review, finding 35), so start ck_sam at least
1.2 us before en rises. A conversion taken sooner samples a fast-moving input late.

Trim procedure
--------------

The comparator's offset is trimmed once a die at 1.2 V and 27 C, level 1, with trim code 16 in the middle
of its range. A trim step moves the offset by about 3.5 mV at typical.

1. Measure the comparator's trip point on transistors at codes 16, 0 and 31, which gives the raw offset and
   the mean step.
2. Binary-search the code on the model's comparator (benches/trim_search_tb.sv), from the top bit down,
   keeping each bit while the model's offset stays on the side on which it started.
3. Measure the trip point on transistors at the chosen code and one code on each side of it, and keep the
   code whose trip point lies closest to zero.

The trim bench then measures the offset at the corner's supply and temperature at levels 1 and 5.

The whole-converter bench drives vref from 1.0 V through 1 ohm.

Electrical characteristics
--------------------------

Figures of the clean CI run of commit 37b3ded, 2026-12-25, over the five corners (tt; ss at 1.08 V,
-40 C and 105 C; ff at 1.32 V, -40 C and 105 C), the run that the README's results come from.
Transistor figures come from the schematic with the booster and sinker extracted, except the extracted
decision time of the core configuration. Rows whose source is "schematic core" are whole-converter
figures with the comparator and delay line from their schematics; with both drawn the slow corners
behave otherwise (Limitations).

======================================================================  =======  =======  =======  ======  ==============
Parameter                                                               Minimum  Typical  Maximum  Unit    Source
======================================================================  =======  =======  =======  ======  ==============
DC error after lock, offset removed                                     0.75     1.00     1.17     LSB     schematic core
Bits late after lock                                                    0        0        0                schematic core
Conversion from which the level holds                                   5        9        9                schematic core
Locked level, fast corners                                              1        1        1                schematic core
Locked level, slow corners, depends on the codes converted                                5                schematic core
Supply current, 10 MS/s                                                          133      206      uA      schematic core
Comparator decision, 1 mV, level 3, slow, one inverter on each output   1.18              1.20     ns      schematic
Comparator decision, 1 mV, level 3, slow, one inverter on each output   1.66              1.72     ns      extracted
Offset after trim, levels 1 and 5                                       0.11              2.23     LSB     schematic
Trim range, smaller side                                                37.6              67.6     mV      schematic
Largest lv device voltage, 1.32 V, level 5                                                1.499    V       schematic
Switch on-resistance                                                    128               419      ohm     schematic
Gain error at 15/16 of full scale                                       0.82              1.21     LSB     schematic
Near-Nyquist SNDR, -0.5 dBFS                                            60.4     60.8     61.1     dB      model
Model against transistor codes                                          0                 1        LSB     model
======================================================================  =======  =======  =======  ======  ==============

At the slow corners the locked level depends on the codes converted. At ss_hot, deoc at level 3 rises
70.42 ns after sampling for the fastest code (T(3) + Td, Timing sweep), inside the 1 ns margin past the
70 ns window that the timing plan asks for, so whether level 3 counts as slow depends on the codes, and
the loop can hold levels 3 and 4 instead of 4 and 5. In this run both slow corners held levels 4 and 5.

The decision rows load each comparator output with one inverter, as the comparator bench does. In the
macro the sequencer's gates load each output more, so the decision there is slower.

The largest lv device voltage is taken over every sg13_lv device of the analog part during a full-scale
conversion of each sign at the top code and the DAC reset that ends it, with the sequencer on
transistors. It lies on the comparator's input pair.

The offset before trim is shown in the trim curve below; its sigma was 4.29 mV over 40 seeds at tt.

Curves
------

Each curve is drawn by ``scripts/datasheet_plots.py`` from the run named under it.

.. figure:: figures/timing_levels.png

   Conversion time plus delay-line delay with the level held, for the fastest and the slowest code, at
   both slow corners and at level 1 at typical and fast, against the 70 ns window (schematic, timing
   sweep of the Timing sweep notes).

.. figure:: figures/locked_level.png

   Level against conversion number from wake-up at each corner (schematic, CI run of commit 0e66dfb).

.. figure:: figures/trim_offset.png

   Comparator offset of each mismatch sample before trim (code 16, 1.2 V, 27 C) and after trim at the
   corner's supply and temperature, levels 1 and 5 (schematic, CI run of commit 0e66dfb).

The model's spectrum and its DNL and INL are not drawn yet: run ``make linearity`` and ``make
datasheet_plots`` on a run folder that holds the model bench.

.. figure:: figures/core_layout.png

   The drawn core: comparator, booster, sinker and delay line.

Limitations
-----------

These figures are not met or not yet shown, and stand in the project's pending list:

- The gain error at 15/16 of full scale is up to 1.21 LSB (ff_cold), against the 1 LSB budget, because
  the top-plate parasitic with the real comparator is 31 to 34 fF against a unit of 14 to 15 fF.
- The level moves the conversion time less than planned: T(1)/T(5) is 1.11 at ss_cold and 1.08 at
  ss_hot, and at ss_hot level 3 is late by less than 1 ns for the fastest code. The slow corners still
  lock two or more levels above the fast ones.
- The raw offset sigma of the comparator is 4.29 mV over 40 seeds at typical, against 4 mV. The trimmed
  offset meets its limit over the eight samples of every corner.
- With the drawn comparator and delay line the slow corners are late at every level, so the loop stays at
  level 5 and the level-settling row fails at ss_cold and ss_hot. Every bit still resolves before the next
  sample. Drawn, the comparator adds about 5 ns to a slow-corner conversion and Td grows 10 to 12%, which
  puts T(5) + Td of 66.4 to 68.1 ns (Timing sweep) past the 70 ns window, while T(5) stays under 63 ns.
  The whole-converter bench runs these two blocks from their schematics, with the booster and sinker
  extracted, so its rows marked schematic core do not show this.
- The model's conversion time at level 5 is 1.8 to 2.7 ns shorter than on transistors, so the model's
  loop settles one level lower at the slow corners. Its codes, which the model agreement row compares,
  do not depend on the level while every conversion is in time.
- The noise figures are estimates from .noise at the integration operating point. ngspice has no noise
  in transient analysis.
